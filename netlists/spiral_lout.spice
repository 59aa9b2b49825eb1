* Spiral Lout of the output tank
*
* The kit's LVS deck reads the spiral back as one inductor2 with its
* trace width, spacing, inner diameter and turn count, which this
* instance gives as drawn.

.subckt spiral_lout LA LB VSS
XL1 LA LB VSS inductor2 w=20u s=2.5u d=139.1u nr_r=2
.ends spiral_lout
