* PMOS, eight fingers of 4 um

.subckt pmos_8x4 D G VDD
XM1 D G VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8
.ends pmos_8x4
