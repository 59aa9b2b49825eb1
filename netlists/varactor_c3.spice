* Core varactor

.subckt varactor_c3 VARG VVAR VW VSS
XM1 VVAR VARG VVAR VW sg13_lv_pmos w=300u l=0.5u ng=150
.ends varactor_c3
