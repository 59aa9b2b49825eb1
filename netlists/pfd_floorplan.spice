* Floorplan of the four spirals
*
* Each spiral is one inductor2 with the drawn values of its cell, its
* leads brought out as ports after its net name. Every shield's tie is
* a piece of VSS.

.subckt pfd_floorplan L1_LA L1_LB L2_LA L2_LB L3_LA L3_LB LOUT_LA LOUT_LB VSS
XL1 L1_LA L1_LB VSS inductor2 w=12u s=2.5u d=283.7u nr_r=2
XL2 L2_LA L2_LB VSS inductor2 w=18u s=2.5u d=117.6u nr_r=2
XL3 L3_LA L3_LB VSS inductor2 w=12u s=2.5u d=276.4u nr_r=2
XLOUT LOUT_LA LOUT_LB VSS inductor2 w=20u s=2.5u d=139.1u nr_r=2
.ends pfd_floorplan
