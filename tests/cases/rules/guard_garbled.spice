* Guard rule netlist with an NMOS short of its body node
.subckt guarded D G VSS VDD VW
XN1 D G VSS sg13_lv_nmos w=2u l=0.13u
.ends guarded
