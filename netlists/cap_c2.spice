* Tank capacitor C2 of Z2

.subckt cap_c2 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=23.06u l=23.06u
.ends cap_c2
