* Output tank capacitor Cout

.subckt cap_cout PLUS MINUS
XC1 PLUS MINUS cap_cmim w=49.53u l=49.53u
.ends cap_cout
