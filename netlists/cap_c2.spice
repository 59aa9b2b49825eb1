* Tank capacitor C2 of Z2

.subckt cap_c2 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=21.67u l=21.67u
.ends cap_c2
