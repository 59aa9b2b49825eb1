* Spiral model with a garbled L0 value, for tests/sizing.test
.subckt spiral_l1 LA LB VSS rscale=1 cox=2.683147e-13
L0 LA series 2,634642e-09
R0 series LB {2.964705e+00*rscale}
R1 series ladder {2.097653e+00*rscale}
L1 ladder LB 3.753861e-10
Cfeed LA LB 2.505673e-14
CLA LA shield_la {cox/2}
RLA shield_la VSS 2.914666e+00
CLB LB shield_lb {cox/2}
RLB shield_lb VSS 2.914666e+00
.ends spiral_l1
