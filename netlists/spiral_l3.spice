* Spiral L3 of Z3
*
* A spiral's schematic is its lumped model, which sizing/inductor.tcl
* writes from the same geometry file as the layout.

.include ../models/spiral_l3.spice
