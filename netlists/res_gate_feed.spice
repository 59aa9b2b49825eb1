* Gate bias feed resistor of M3

.subckt res_gate_feed PLUS MINUS VSS
XR1 PLUS N1 VSS rppd w=0.5u l=58.145u b=0
XR2 N1 N2 VSS rppd w=0.5u l=58.145u b=0
XR3 N2 N3 VSS rppd w=0.5u l=58.145u b=0
XR4 N3 N4 VSS rppd w=0.5u l=58.145u b=0
XR5 N4 N5 VSS rppd w=0.5u l=58.145u b=0
XR6 N5 MINUS VSS rppd w=0.5u l=58.145u b=0
.ends res_gate_feed
