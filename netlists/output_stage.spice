* Class-B output stage

* Parts, each a netlist of its own
.include cap_cdc2.spice
.include res_rbias.spice
.include res_gate_feed.spice
.include cap_vbg.spice
.include spiral_lout.spice
.include cap_cout.spice

* M3's gate is AC-coupled from VARG and biased through Rbias from VBG.
* The tank Lout and Cout sits between OUT and VDDO. Lout's outer end LA
* is on VDDO, an AC ground, and its inner end LB on M3's drain, as the
* cell tank_lout draws it.
*
* VBG comes from M4, a diode-connected copy of one of M3's fingers fed
* from VDD, so that M3 idles near the same current at every corner and
* conducts mainly on one half-cycle. A fixed divider gave 0.6 uA at
* ss_cold and 1.14 V against 180 uA at ff_hot, and so little gain at
* the slow corner that OUT rose slowly above the core's onset.
*
* Cvbg holds VBG at DC. Without it the signal current through Rbias
* reaches M4, whose diode rectifies it and pulls VBG down by some tens
* of millivolts at full output.
.subckt output_stage VARG OUT VDD VDDO VSS
Xcdc2 VARG G3 cap_cdc2
Xrbias VBG G3 VSS res_rbias
Xfeed VDD VBG VSS res_gate_feed
XM4 VBG VBG VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xcvbg VBG VSS cap_vbg
XM3 OUT G3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
Xlout VDDO OUT VSS spiral_lout
Xcout OUT VDDO cap_cout
.ends output_stage
