* Spiral L1 of Z1
*
* The kit's LVS deck extracts the drawn spiral as inductor2 with its w,
* s, d and nr_r, and signoff gives the model models/inductor2.spice
* through its spice include.
.subckt spiral_l1 LA LB VSS
XL1 LA LB VSS inductor2 w=12u s=2.5u d=283.7u nr_r=2
.ends spiral_l1
