* Strap of Z3 from L3 to VARG, a wire with no element

.subckt strap_z3_varg A B
.ends strap_z3_varg
