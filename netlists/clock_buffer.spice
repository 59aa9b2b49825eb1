* Clock buffer

* Four inverters from the inverter family, each two to three times the
* last. The first is the unit inverter inv_2x1. The last is larger than
* the switches it drives, so that VG keeps its full swing at ss_hot.
.subckt clock_buffer CLK VG VDD VSS
XMN1 N1 CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMP1 N1 CLK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN2 N2 N1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4
XMP2 N2 N1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMN3 N3 N2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XMP3 N3 N2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8
XMN4 VG N3 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16
XMP4 VG N3 VDD VDD sg13_lv_pmos w=64u l=0.13u ng=16
.ends clock_buffer
