* Spiral L1 of Z1
*
* A spiral's schematic is its lumped model, which sizing/inductor.tcl
* writes from the same geometry file as the layout.

.include ../models/spiral_l1.spice
