* Spiral Lout of the output tank
*
* The kit's LVS deck extracts the drawn spiral as inductor2 with its w,
* s, d and nr_r, and signoff gives the model models/inductor2.spice
* through its spice include.
.subckt spiral_lout LA LB VSS
XL1 LA LB VSS inductor2 w=20u s=2.5u d=139.1u nr_r=2
.ends spiral_lout
