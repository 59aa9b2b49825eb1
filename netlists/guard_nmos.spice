* Guarded group of four NMOS

.subckt guard_nmos D1 D2 D3 D4 G1 G2 G3 G4 VSS
XM1 D1 G1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XM2 D2 G2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XM3 D3 G3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XM4 D4 G4 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
.ends guard_nmos
