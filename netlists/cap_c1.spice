* Tank capacitor C1 of Z1

.subckt cap_c1 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=32.645u l=32.645u
.ends cap_c1
