* VVAR bypass capacitor

* Four units of 70 um square, each under the largest MIM area of one
* device (MIM.g), drawn as a 2 by 2 array with common plates. Three of
* them held at least ten times the varactor's largest capacitance at
* the low cap corner.
.subckt cap_bypass PLUS MINUS
XC1 PLUS MINUS cap_cmim w=70u l=70u
XC2 PLUS MINUS cap_cmim w=70u l=70u
XC3 PLUS MINUS cap_cmim w=70u l=70u
XC4 PLUS MINUS cap_cmim w=70u l=70u
.ends cap_bypass
