* Strap of Z3 from CORE to L3, a wire with no element

.subckt strap_z3_core A B
.ends strap_z3_core
