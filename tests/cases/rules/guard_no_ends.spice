* Guard rule netlist whose subcircuit does not end
.subckt guarded D G VSS VDD VW
XN1 D G VSS VSS sg13_lv_nmos w=2u l=0.13u
