* Gate bias bypass capacitor of M3

.subckt cap_vbg PLUS MINUS
XC1 PLUS MINUS cap_cmim w=26u l=26u
.ends cap_vbg
