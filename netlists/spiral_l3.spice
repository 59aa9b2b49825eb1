* Spiral L3 of Z3
*
* The kit's LVS deck extracts the drawn spiral as inductor2 with its w,
* s, d and nr_r, and signoff gives the model models/inductor2.spice
* through its spice include.
.subckt spiral_l3 LA LB VSS
XL1 LA LB VSS inductor2 w=12u s=2.5u d=276.4u nr_r=2
.ends spiral_l3
