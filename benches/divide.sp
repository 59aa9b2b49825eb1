* Division at the trim code chosen by a sweep

* The trim controller is not built yet, so the control script below
* stands in for it. It runs each code from the seed, keeps the codes that
* divide, and takes the middle code of their longest run by the
* controller's rule. benches/threshold.sp repeats the scan and the
* choice word for word, from the comment "Run each code from the seed"
* to the echo of the chosen code, and tests/divide.test holds the two
* copies equal.

* Supplies, pump and trim inputs
Vdd vdd 0 {vdd}
Vdcin vdcin 0 {vdd}
Vddo vddo 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 20p 20p 84.17p 208.33p)
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Xdut clk vdd vdcin vddo 0 trim0 trim1 trim2 out pfd
Cload out 0 50f

* Seed the core with white noise of 4.5 pA/sqrt(Hz) up to 50 GHz. The
* density is 2 * (1 uA)^2 * 10 ps, near the thermal noise of the tanks.
Iseed 0 xdut.core dc 0 trnoise(1u 10p 0 0)

* Cdc1's side in netlists/cap_cdc1.spice and its value from the kit's model
.param cdc1_side = 28.66
.csparam cdc1_farads = {cap_carea * cdc1_side * cdc1_side + 40e-18 * 4 * cdc1_side}

* Spiral metal at the corner, from the kit's rppd sheet, which tells the
* resistance corner. The ratios and the temperature coefficient are
* those of the spirals' TopMetal1 and TopMetal2 in sizing/inductor.tcl.
.csparam sheet_ratio = {rsh_rppd < 250 ? 0.755 : (rsh_rppd > 270 ? 1.24 : 1)}

.control
* Scale the spirals' metal to the corner
*
* Run the operating point first, since a device's temperature reads
* -273.15 C before any analysis.
op
let rscale = sheet_ratio * (1 + 3.6e-3 * (@cload[temp] - 27))
alterparam inductor2 rscale = $&rscale
reset
echo "divide: spiral resistance scale $&rscale"
destroy all

* Count in pump cycles of 4.8 GHz
setplot const
let period = 1 / 4.8e9
let settle = 192
let window = 96
let scan_stop = (settle + window) * period
let window_start = settle * period
let window_stop = scan_stop
let level_dbv = -60
let supply = @vdd[dc]
compose order values 4 3 5 2 6 1 7 0
let divides = vector(8) * 0
let scan_dbv = vector(8) * 0

* Run each code from the seed and judge it over the window
let step = 0
while step < 8
  let code = order[step]
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4)
  let trim0_volts = bit0 * supply
  let trim1_volts = bit1 * supply
  let trim2_volts = bit2 * supply
  alter vtrim0 dc = $&trim0_volts
  alter vtrim1 dc = $&trim1_volts
  alter vtrim2 dc = $&trim2_volts
  tran 4p $&scan_stop 0 4p

  * Take the 2.4 GHz component of OUT over whole output cycles
  let phase = 2 * pi * 2.4e9 * time
  meas tran out_mean avg v(out) from=$&window_start to=$&window_stop
  let out_cos = (v(out) - out_mean) * cos(phase)
  let out_sin = (v(out) - out_mean) * sin(phase)
  meas tran cos_integral integ out_cos from=$&window_start to=$&window_stop
  meas tran sin_integral integ out_sin from=$&window_start to=$&window_stop
  let amplitude = 2 * sqrt(cos_integral^2 + sin_integral^2) / (window * period)
  let dbv = 20 * log10(amplitude + 1e-30)

  * Count OUT's rising crossings of its mean inside the window
  let points = length(time)
  let above = v(out) gt out_mean
  let inside = (time ge window_start) and (time le window_stop)
  let rising = (above[1,points-1] gt above[0,points-2]) * inside[1,points-1]
  let edges = mean(rising) * length(rising)
  let edges_ok = abs(edges - window / 2) le 1
  let divides[code] = edges_ok and (dbv ge level_dbv)
  let scan_dbv[code] = dbv
  echo "scan: code $&code edges $&edges out $&dbv dBV"
  destroy all
  let step = step + 1
end

* Find the longest run of dividing codes, the lower on a tie
*
* A scan that gave other than eight verdicts leaves no run, so that
* division reads 0.
let run_start = -1
let run_length = 0
let start = 0
let verdicts = length(divides)
if verdicts ne 8
  echo "scan: the scan gave $&verdicts verdicts, not 8"
  let start = 8
end
while start < 8
  let length_here = 0
  while (start + length_here < 8)
    if divides[start + length_here] = 0
      break
    end
    let length_here = length_here + 1
  end
  if length_here gt run_length
    let run_start = start
    let run_length = length_here
  end
  let start = start + length_here + 1
end

* Take its middle code, on an even run the one nearer code 4, lower on a tie
let chosen = 4
if run_length gt 0
  let lower_middle = run_start + floor((run_length - 1) / 2)
  let upper_middle = run_start + floor(run_length / 2)
  let chosen = lower_middle
  if abs(upper_middle - 4) lt abs(lower_middle - 4)
    let chosen = upper_middle
  end
end
let dividing_codes = 0
if verdicts eq 8
  let dividing_codes = mean(divides) * 8
end
echo "scan: chosen code $&chosen from a run of $&run_length, $&dividing_codes codes divide"

* Run the chosen code from the seed, with the same counts
let bit0 = chosen - 2 * floor(chosen / 2)
let bit1 = floor(chosen / 2) - 2 * floor(chosen / 4)
let bit2 = floor(chosen / 4)
let trim0_volts = bit0 * supply
let trim1_volts = bit1 * supply
let trim2_volts = bit2 * supply
alter vtrim0 dc = $&trim0_volts
alter vtrim1 dc = $&trim1_volts
alter vtrim2 dc = $&trim2_volts
tran 4p $&scan_stop 0 4p

* Measure OUT at 2.4 and 4.8 GHz over the window
let phase = 2 * pi * 2.4e9 * time
meas tran out_mean avg v(out) from=$&window_start to=$&window_stop
let out_ac = v(out) - out_mean
let out_cos = out_ac * cos(phase)
let out_sin = out_ac * sin(phase)
let out_cos2 = out_ac * cos(2 * phase)
let out_sin2 = out_ac * sin(2 * phase)
meas tran cos_integral integ out_cos from=$&window_start to=$&window_stop
meas tran sin_integral integ out_sin from=$&window_start to=$&window_stop
meas tran cos2_integral integ out_cos2 from=$&window_start to=$&window_stop
meas tran sin2_integral integ out_sin2 from=$&window_start to=$&window_stop
let amplitude = 2 * sqrt(cos_integral^2 + sin_integral^2) / (window * period)
let residue_amplitude = 2 * sqrt(cos2_integral^2 + sin2_integral^2) / (window * period)
let vout_dbv = 20 * log10(amplitude + 1e-30)
let residue_db = 20 * log10((amplitude + 1e-30) / (residue_amplitude + 1e-30))

* Take VARG's components, which feed the output stage
let varg_cos = v(xdut.varg) * cos(phase)
let varg_sin = v(xdut.varg) * sin(phase)
let varg_cos2 = v(xdut.varg) * cos(2 * phase)
let varg_sin2 = v(xdut.varg) * sin(2 * phase)
meas tran varg_cos_integral integ varg_cos from=$&window_start to=$&window_stop
meas tran varg_sin_integral integ varg_sin from=$&window_start to=$&window_stop
meas tran varg_cos2_integral integ varg_cos2 from=$&window_start to=$&window_stop
meas tran varg_sin2_integral integ varg_sin2 from=$&window_start to=$&window_stop
let varg_2g4_v = 2 * sqrt(varg_cos_integral^2 + varg_sin_integral^2) / (window * period)
let varg_4g8_v = 2 * sqrt(varg_cos2_integral^2 + varg_sin2_integral^2) / (window * period)

* Take the phase of VARG's 4.8 GHz component against twice its 2.4 GHz
* one, each as A sin(w t + phase), which the residue budget replays. It
* does not depend on which of its two phases the subharmonic took.
let varg_phase = ph(varg_sin2_integral + j(varg_cos2_integral)) - 2 * ph(varg_sin_integral + j(varg_cos_integral))
let varg_phase_deg = varg_phase * 180 / pi
while varg_phase_deg gt 180
  let varg_phase_deg = varg_phase_deg - 360
end
while varg_phase_deg le -180
  let varg_phase_deg = varg_phase_deg + 360
end

* Count OUT's rising crossings
let points = length(time)
let above = v(out) gt out_mean
let inside = (time ge window_start) and (time le window_stop)
let rising = (above[1,points-1] gt above[0,points-2]) * inside[1,points-1]
let edges = mean(rising) * length(rising)
let division = (abs(edges - window / 2) le 1) and (vout_dbv ge level_dbv) and (run_length gt 0)

* Take the power from VDD and VDCIN, which feed the buffer, the driver and the bias
let supply_current = -(i(vdd) + i(vdcin))
meas tran supply_average avg supply_current from=$&window_start to=$&window_stop
let power_mw = supply_average * supply * 1e3

* Take the pump current through Cdc1 from the voltage across it
let pump_current = cdc1_farads * deriv(v(xdut.drv) - v(xdut.cin))
meas tran pump_rms rms pump_current from=$&window_start to=$&window_stop
let pump_rms_ma = pump_rms * 1e3

* Take the largest gate voltage to source, drain or bulk of every device
let g = v(clk)
let oxide = abs(g - v(xdut.xbuffer.n1))
let oxide = max(oxide, abs(g))
let oxide = max(oxide, abs(g - v(vdd)))
let g = v(xdut.xbuffer.n1)
let oxide = max(oxide, abs(g - v(xdut.xbuffer.n2)))
let oxide = max(oxide, abs(g))
let oxide = max(oxide, abs(g - v(vdd)))
let g = v(xdut.xbuffer.n2)
let oxide = max(oxide, abs(g - v(xdut.xbuffer.n3)))
let oxide = max(oxide, abs(g))
let oxide = max(oxide, abs(g - v(vdd)))
let g = v(xdut.xbuffer.n3)
let oxide = max(oxide, abs(g - v(xdut.vg)))
let oxide = max(oxide, abs(g))
let oxide = max(oxide, abs(g - v(vdd)))
let g = v(xdut.vg)
let oxide = max(oxide, abs(g - v(xdut.drv)))
let oxide = max(oxide, abs(g - v(vdcin)))
let oxide = max(oxide, abs(g))
let g = v(xdut.varg)
let oxide = max(oxide, abs(g - v(xdut.vvar)))
let oxide = max(oxide, abs(v(trim0) - v(xdut.xcore.xtrim.s0)))
let oxide = max(oxide, abs(v(trim0)))
let oxide = max(oxide, abs(v(trim1) - v(xdut.xcore.xtrim.s1)))
let oxide = max(oxide, abs(v(trim1)))
let oxide = max(oxide, abs(v(trim2) - v(xdut.xcore.xtrim.s2)))
let oxide = max(oxide, abs(v(trim2)))
let oxide = max(oxide, abs(v(xdut.vvar)))
let g = v(xdut.xoutput.g3)
let oxide = max(oxide, abs(g - v(out)))
let oxide = max(oxide, abs(g))
let oxide = max(oxide, abs(v(xdut.xoutput.vbg)))
let oxide_v = vecmax(oxide * inside)

echo "division = $&division"
echo "vout_dbv = $&vout_dbv"
echo "residue_db = $&residue_db"
echo "power_mw = $&power_mw"
echo "oxide_v = $&oxide_v"
echo "trim_code = $&chosen"
echo "dividing_codes = $&dividing_codes"
echo "pump_rms_ma = $&pump_rms_ma"
echo "edges = $&edges"
echo "varg_2g4_v = $&varg_2g4_v"
echo "varg_4g8_v = $&varg_4g8_v"
echo "varg_phase_deg = $&varg_phase_deg"
.endc
.end
