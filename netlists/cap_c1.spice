* Tank capacitor C1 of Z1

.subckt cap_c1 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=32.58u l=32.58u
.ends cap_c1
