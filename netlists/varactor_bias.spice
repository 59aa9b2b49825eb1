* Varactor bias VVAR

* Parts, each a netlist of its own
.include res_replica.spice
.include cap_bypass.spice

* A diode-connected copy of the varactor's fingers, its well at its
* source as in the array, sets VVAR at a low current density. VVAR then
* follows the varactor's threshold over the corners.
.subckt varactor_bias VVAR VDD VSS
Xfeed VDD VVAR VSS res_replica
XM1 VVAR VSS VSS VVAR sg13_lv_pmos w=120u l=0.5u ng=60
Xbypass VVAR VSS cap_bypass
.ends varactor_bias
