* Strap rule netlist with capacitance only, as a c extraction gives
.subckt strap_hand A B
Cw0 A B 1.2e-15
Cw1 A untied_substrate 3e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends strap_hand
