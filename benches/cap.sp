* Capacitance and Q of the divider's capacitor cells

* Drive each top plate with 1 V AC, bottom plate at VSS
Vc1 p_c1 0 dc 0 ac 1
Vc2 p_c2 0 dc 0 ac 1
Vcdc1 p_cdc1 0 dc 0 ac 1
Vcdc2 p_cdc2 0 dc 0 ac 1
Vcout p_cout 0 dc 0 ac 1
Vbypass p_bypass 0 dc 0 ac 1
Vvbg p_vbg 0 dc 0 ac 1
Xc1 p_c1 0 cap_c1
Xc2 p_c2 0 cap_c2
Xcdc1 p_cdc1 0 cap_cdc1
Xcdc2 p_cdc2 0 cap_cdc2
Xcout p_cout 0 cap_cout
Xbypass p_bypass 0 cap_bypass
Xvbg p_vbg 0 cap_vbg

.control
ac lin 1 2.4e9 2.4e9

* Print each cell's capacitance in pF and its Q at 2.4 GHz
* The current into the cell is minus the source's current.
foreach name c1 c2 cdc1 cdc2 cout bypass vbg
  let admittance = -i(v$name)
  let pf = imag(admittance) / (2 * pi * 2.4e9) * 1e12
  let quality = imag(admittance) / real(admittance)
  echo {$name}_pf = $&pf
  echo {$name}_q = $&quality
end
.endc
.end
