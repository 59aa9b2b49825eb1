* Class-B output stage

* Parts, each a netlist of its own
.include cap_cdc2.spice
.include res_rbias.spice
.include res_gate_divider.spice
.include spiral_lout.spice
.include cap_cout.spice

* M3's gate is AC-coupled from VARG and biased just below threshold
* through Rbias. The tank Lout and Cout sits between OUT and VDDO.
.subckt output_stage VARG OUT VDD VDDO VSS
Xcdc2 VARG G3 cap_cdc2
Xrbias VBG G3 VSS res_rbias
Xdivider VDD VBG VSS res_gate_divider
XM3 OUT G3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
Xlout OUT VDDO VSS spiral_lout
Xcout OUT VDDO cap_cout
.ends output_stage
