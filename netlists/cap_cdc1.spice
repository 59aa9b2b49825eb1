* Pump coupling capacitor Cdc1

.subckt cap_cdc1 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=28.66u l=28.66u
.ends cap_cdc1
