* Output coupling capacitor Cdc2

.subckt cap_cdc2 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=8.11u l=8.11u
.ends cap_cdc2
