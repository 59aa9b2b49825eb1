* Output tank, spiral_lout on M3's drain
*
* LA carries VDDO and LB joins the drain, as in the output stage. The
* device is M3's size, the schematic's eight fingers of 2 um.

.subckt tank_lout VDDO D G VSS
XL1 VDDO D VSS inductor2 w=20u s=2.5u d=139.1u nr_r=2
XM1 D G VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
.ends tank_lout
