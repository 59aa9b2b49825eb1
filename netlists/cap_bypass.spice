* VVAR bypass capacitor

* Four equal plates hold at least ten times the varactor's largest
* capacitance at the low cap corner (sizing/out/sizes.spice). The cell
* draws them as a 2 by 2 array with common plates.
.subckt cap_bypass PLUS MINUS
XC1 PLUS MINUS cap_cmim w=71.16u l=71.16u
XC2 PLUS MINUS cap_cmim w=71.16u l=71.16u
XC3 PLUS MINUS cap_cmim w=71.16u l=71.16u
XC4 PLUS MINUS cap_cmim w=71.16u l=71.16u
.ends cap_bypass
