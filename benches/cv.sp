* C-V sweeps of the core varactor

* Hold both gates at 0 V DC, where VARG sits in the core, with 1 V AC.
* The divider ties the well to VVAR, and the second copy keeps it at VDD
* for comparison.
Vgate varg 0 dc 0 ac 1
Vgate_vdd varg_vdd 0 dc 0 ac 1
Vbias vvar 0 dc 0
Vwell vdd 0 dc {vdd}
Xdut varg vvar vvar 0 varactor_c3
Xdut_vdd varg_vdd vvar vdd 0 varactor_c3

.control
* Sweep the bias on VVAR from 0 to 1.2 V in 10 mV steps
let points = 121
let bias = vector(points) * 0.01
let farads = bias * 0
let farads_vdd = bias * 0
let step = 0
while step < points
  alter vbias dc = bias[step]
  ac lin 1 2.4e9 2.4e9
  let farads[step] = -imag(i(vgate)) / (2 * pi * 2.4e9)
  let farads_vdd[step] = -imag(i(vgate_vdd)) / (2 * pi * 2.4e9)
  let step = step + 1
end

* Sweep the gate from 0.6 V below to 0.6 V above VVAR at 0.6 V, well at
* VVAR. The well stays above VSS and the gate within 0 to 1.2 V. Make
* the vectors in the const plot, which every later plot can read.
setplot const
let offset = vector(points) * 0.01 - 0.6
let farads_gate = offset * 0
let step = 0
alter vbias dc = 0.6
while step < points
  alter vgate dc = 0.6 + offset[step]
  ac lin 1 2.4e9 2.4e9
  let farads_gate[step] = -imag(i(vgate)) / (2 * pi * 2.4e9)
  let step = step + 1
end

* Write the curves for benches/cv.tcl
setplot const
set wr_singlescale
set wr_vecnames
setscale bias
wrdata cv.txt farads farads_vdd
setscale offset
wrdata cv_gate.txt farads_gate
.endc
.end
