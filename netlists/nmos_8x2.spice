* NMOS, eight fingers of 2 um

.subckt nmos_8x2 D G S
XM1 D G S S sg13_lv_nmos w=16u l=0.13u ng=8
.ends nmos_8x2
