* Guard rule netlist with one PMOS body on an inner node
.subckt guarded D G VSS VDD VW
XN1 D G VSS VSS sg13_lv_nmos w=2u l=0.13u
XN2 D G VSS VSS sg13_hv_nmos w=2u l=0.45u
XP1 D G VDD well_1 sg13_lv_pmos w=2u l=0.13u
XP2 VW G VW VW sg13_hv_pmos w=2u l=0.45u
.ends guarded
