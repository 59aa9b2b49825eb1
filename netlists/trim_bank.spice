* Trim bank at VARG

* Three binary-weighted MIM arrays of 50 fF units, each to VSS through
* an NMOS switch of 20 um a unit.
.subckt trim_bank VARG TRIM0 TRIM1 TRIM2 VSS
XC0 VARG S0 cap_cmim w=5.72u l=5.72u
XM0 S0 TRIM0 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8
XC1A VARG S1 cap_cmim w=5.72u l=5.72u
XC1B VARG S1 cap_cmim w=5.72u l=5.72u
XM1 S1 TRIM1 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=16
XC2A VARG S2 cap_cmim w=5.72u l=5.72u
XC2B VARG S2 cap_cmim w=5.72u l=5.72u
XC2C VARG S2 cap_cmim w=5.72u l=5.72u
XC2D VARG S2 cap_cmim w=5.72u l=5.72u
XM2 S2 TRIM2 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=32
.ends trim_bank
