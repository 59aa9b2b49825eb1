* Gate bias bypass capacitor of M3

.subckt cap_vbg PLUS MINUS
XC1 PLUS MINUS cap_cmim w=25.765u l=25.765u
.ends cap_vbg
