* Trim bank capacitance and Q at VARG for every code

* Hold VARG at 0 V DC, as in the core, with 1 V AC. Each TRIM input is
* vdd or 0 by its code bit.
.param bit0=0 bit1=0 bit2=0
Vvarg varg 0 dc 0 ac 1
Vtrim0 trim0 0 dc {bit0 * vdd}
Vtrim1 trim1 0 dc {bit1 * vdd}
Vtrim2 trim2 0 dc {bit2 * vdd}
Xbank varg trim0 trim1 trim2 0 trim_bank

.control
* Keep the results in the const plot, which every later plot can read
setplot const
let farads = vector(8) * 0
let quality = vector(8) * 0

* Run each code at 2.4 GHz
let code = 0
while code < 8
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  ac lin 1 2.4e9 2.4e9
  let admittance = -i(vvarg)
  let const.farads[const.code] = imag(admittance) / (2 * pi * 2.4e9)
  let const.quality[const.code] = imag(admittance) / real(admittance)
  let const.code = const.code + 1
  setplot const
end

* Print each code's capacitance in pF and its Q
setplot const
foreach code 0 1 2 3 4 5 6 7
  let pf = farads[$code] * 1e12
  let q = quality[$code]
  echo c{$code}_pf = $&pf
  echo q{$code} = $&q
end

* Print the largest and smallest step in fF and whether every step rises
let steps = vector(7) * 0
foreach code 0 1 2 3 4 5 6
  let steps[$code] = farads[$code + 1] - farads[$code]
end
let largest = vecmax(steps) * 1e15
let smallest = vecmin(steps) * 1e15
let monotonic = 1
if smallest <= 0
  let monotonic = 0
end
echo step_largest_ff = $&largest
echo step_smallest_ff = $&smallest
echo steps_monotonic = $&monotonic
.endc
.end
