* Unit inverter

.subckt inv_2x1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
.ends inv_2x1
