* C-V sweep of the core varactor

* Drive the gate at 0 V DC, where VARG sits in the core, with 1 V AC
Vgate varg 0 dc 0 ac 1
Vbias vvar 0 dc 0
Vwell vdd 0 dc {vdd}
Xdut varg vvar vdd varactor_c3

.control
* Sweep the bias on VVAR from 0 to 1.2 V in 10 mV steps
let points = 121
let bias = vector(points) * 0.01
let farads = bias * 0
let step = 0
while step < points
  alter vbias dc = bias[step]
  ac lin 1 2.4e9 2.4e9
  let farads[step] = -imag(i(vgate)) / (2 * pi * 2.4e9)
  let step = step + 1
end

* Write the curve for benches/cv.tcl
setplot const
setscale bias
set wr_singlescale
set wr_vecnames
wrdata cv.txt farads
.endc
.end
