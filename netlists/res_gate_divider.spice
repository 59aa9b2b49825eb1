* Gate bias divider of M3

* VBG sits just below M3's threshold, so that M3 conducts on one
* half-cycle of the signal only.
.subckt res_gate_divider VDD VBG VSS
XR1 VDD VBG VSS rppd w=0.5u l=76.6u b=0
XR2 VBG VSS VSS rppd w=0.5u l=41.2u b=0
.ends res_gate_divider
