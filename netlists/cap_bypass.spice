* VVAR bypass capacitor

* Three units of the largest MIM area hold at least ten times the
* varactor's largest capacitance at the low cap corner.
.subckt cap_bypass PLUS MINUS
XC1 PLUS MINUS cap_cmim w=70u l=70u
XC2 PLUS MINUS cap_cmim w=70u l=70u
XC3 PLUS MINUS cap_cmim w=70u l=70u
.ends cap_bypass
