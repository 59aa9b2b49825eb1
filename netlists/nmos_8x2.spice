* NMOS, eight fingers of 2 um

.subckt nmos_8x2 D G VSS
XM1 D G VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
.ends nmos_8x2
