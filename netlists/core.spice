* Parametric core

* Parts, each a netlist of its own
.include spiral_l1.spice
.include spiral_l2.spice
.include spiral_l3.spice
.include cap_c1.spice
.include cap_c2.spice
.include varactor_c3.spice
.include trim_bank.spice

* Z1 runs from CIN to CORE, Z2 from CORE to VSS, and Z3 from CORE
* through L3 to the varactor gates at VARG. The trim bank sits at VARG.
.subckt core CIN CORE VARG VVAR TRIM0 TRIM1 TRIM2 VSS
Xl1 CIN CORE VSS spiral_l1
Xc1 CIN CORE cap_c1
Xl2 CORE VSS VSS spiral_l2
Xc2 CORE VSS cap_c2
Xl3 CORE VARG VSS spiral_l3
Xvaractor VARG VVAR VVAR VSS varactor_c3
Xtrim VARG TRIM0 TRIM1 TRIM2 VSS trim_bank
.ends core
