* Strap rule netlist whose ports are one node
.subckt strap_hand A B
R1 A B 0
.ends strap_hand
