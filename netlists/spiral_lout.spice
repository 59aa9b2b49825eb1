* Spiral Lout of the output tank
*
* A spiral's schematic is its lumped model, which sizing/inductor.tcl
* writes from the same geometry file as the layout.

.include ../models/spiral_lout.spice
