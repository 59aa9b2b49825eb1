* Strap rule netlist with a resistor that has no value
.subckt strap_hand A B
R1 A n1 1
R2 n1 B
.ends strap_hand
