* Strap rule netlist of resistors in series and parallel
*
* A to n1 is 1 ohm. n1 to B is R3 and R4 in parallel, 2 ohm each through
* the zero-ohm R2, so 1 ohm, and the path through n1 is 2 ohm. The path
* through ground, R5 and R6, is 6 ohm. The two in parallel give 1.5 ohm.
* The substrate resistors, R7 and the capacitors reach neither A nor B.
.subckt strap_hand A B
R1 A n1 1
R2 n1 n2 0
R3 n2 B 2.0
R4 n1 B
+ 2000m
R5 A 0 3
R6 0 B 3
R7 n7 n8 5
Cw0 A B 1.2e-15
Cw1 A untied_substrate 3e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends strap_hand
