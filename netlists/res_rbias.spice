* Gate bias resistor Rbias of M3

.subckt res_rbias PLUS MINUS VSS
XR1 PLUS MINUS VSS rppd w=0.5u l=19.415u b=0
.ends res_rbias
