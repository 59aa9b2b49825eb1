* Guard rule netlist with every body right
.subckt guarded D G VSS VDD VW
XN1 D G VSS VSS sg13_lv_nmos w=2u l=0.13u
XN2 D G
+ VSS vss sg13_hv_nmos w=2u l=0.45u
XP1 D G VDD VDD sg13_lv_pmos w=2u l=0.13u
XP2 VW G VW VW
+ sg13_hv_pmos
+ w=2u l=0.45u
C1 D VSS 1f
R1 D VW 10k
.ends guarded
