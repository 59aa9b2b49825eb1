* Pump coupling capacitor Cdc1

.subckt cap_cdc1 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=29.235u l=29.235u
.ends cap_cdc1
