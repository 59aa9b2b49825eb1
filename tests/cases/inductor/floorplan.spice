* Extracted floorplan for tests/inductor.test, written by hand in the form of lib/assemble.tcl's output
*
* Each spiral has two lead nets. L1 and L2 have their capacitance split
* over several lines and other nets and couple to each other by C4, and
* C6 lies between L1's own leads, which counts for neither.

.subckt pfd_floorplan L1_LA L1_LB L2_LA L2_LB L3_LA L3_LB LOUT_LA LOUT_LB VSS
XL1 L1_LA L1_LB VSS inductor2 w=12u s=2.5u d=283.7u nr_r=2 cturns=0
CL1A L1_LA VSS 0.147555p
CL1B L1_LB VSS 0.147555p
Cw0 L1_LA untied_substrate 3e-14
C1 L2_LA VSS
+ 0.19647p $ **FLOATING
Cw1 L2_LB untied_substrate 2e-14
C2 VSS L3_LA 0.31826p $ **FLOATING
C3 LOUT_LB VSS 0.26398p
C4 L1_LB L2_LA 1.5f
C5 VSS untied_substrate 12.5p
C6 L1_LA L1_LB 7f
.ends
