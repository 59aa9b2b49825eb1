* Guarded group of four PMOS

.subckt guard_pmos D1 D2 D3 D4 G1 G2 G3 G4 VDD
XM1 D1 G1 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8
XM2 D2 G2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8
XM3 D3 G3 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8
XM4 D4 G4 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8
.ends guard_pmos
