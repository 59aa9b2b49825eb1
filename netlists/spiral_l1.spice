* Spiral L1 of Z1
*
* The kit's LVS deck reads the spiral back as one inductor2 with its
* trace width, spacing, inner diameter and turn count, which this
* instance gives as drawn.

.subckt spiral_l1 LA LB VSS
XL1 LA LB VSS inductor2 w=12u s=2.5u d=283.7u nr_r=2
.ends spiral_l1
