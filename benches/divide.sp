* Division at the trim code that the controller chooses

* The trim controller (controller/trim_controller.v) runs through
* d_cosim from the Verilator library that make builds. It scans the
* codes, applies its choice and raises DONE. The bench then measures a
* window of a fixed count of pump cycles from DONE. The bridges, the
* reset source and OUT's coupling network are the bench's only ideal
* parts, and all lie outside the tile.

* Supplies and pump
Vdd vdd 0 {vdd}
Vdcin vdcin 0 {vdd}
Vddo vddo 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 20p 20p 84.17p 208.33p)
Xdut clk vdd vdcin vddo 0 trim0 trim1 trim2 out pfd
Cload out 0 50f

* Seed the core with white noise of 4.5 pA/sqrt(Hz) up to 50 GHz. The
* density is 2 * (1 uA)^2 * 10 ps, near the thermal noise of the tanks.
Iseed 0 xdut.core dc 0 trnoise(1u 10p 0 0)

* Hold the controller in reset for its first four pump cycles
Vreset reset 0 pwl(0 {vdd} 0.83n {vdd} 0.85n 0)

* Couple OUT to its bridge
*
* OUT sits at VDDO and may swing only 30 mV, so its bridge sees OUT
* through 100 fF and 100 kOhm to ground, a corner of 16 MHz, and judges
* it by thresholds of 0.2 mV about zero. The network loads OUT by about
* 100 kOhm at 2.4 GHz.
Ccouple out sense 100f
Rsense sense 0 100k

* Bridge the pump, OUT and reset to the controller
Apump [clk reset] [pump_logic reset_logic] logic_in
Aout [sense] [out_logic] sense_in
.model logic_in adc_bridge in_low=0.5 in_high=0.7
.model sense_in adc_bridge in_low=-0.2m in_high=0.2m

* Run the controller
Acontroller [pump_logic out_logic reset_logic] [trim0_logic trim1_logic trim2_logic done_logic fail_logic] controller
.model controller d_cosim simulation="$ROOT/build/controller/trim_controller.so" delay=10p

* Drive the trim inputs at the tile's logic levels, and DONE and FAIL
Atrim [trim0_logic trim1_logic trim2_logic done_logic fail_logic] [trim0 trim1 trim2 done fail] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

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
*
* settle and window are the controller's SETTLE and WINDOW, which
* tests/controller.test holds equal. The transient's length is a bound, the
* reset, eight scanned codes and at most eight final counts, each with
* a full settle and a window, and the measurement.
setplot const
let period = 1 / 4.8e9
let settle = 192
let window = 96
let measure = 96
let longest = 4 + 16 * (settle + window) + measure + 2
let tran_stop = longest * period
let level_dbv = -60
let supply = @vdd[dc]
let logic_threshold = supply / 2

* Keep the waveforms that the figures read
save v(out) v(clk) v(vdd) v(vdcin) v(trim0) v(trim1) v(trim2) v(done) v(fail)
save i(vdd) i(vdcin)
save v(xdut.xbuffer.n1) v(xdut.xbuffer.n2) v(xdut.xbuffer.n3) v(xdut.vg)
save v(xdut.drv) v(xdut.cin) v(xdut.varg) v(xdut.vvar)
save v(xdut.xcore.xtrim.s0) v(xdut.xcore.xtrim.s1) v(xdut.xcore.xtrim.s2)
save v(xdut.xoutput.g3) v(xdut.xoutput.vbg)

* Run until DONE rises
stop when v(done) > $&logic_threshold
tran 4p $&tran_stop 0 4p
let points = length(time)
let done_time = time[points - 1]
let done_seen = v(done)[points - 1] gt logic_threshold
let done_cycles = done_time / period
echo "divide: DONE at $&done_cycles pump cycles, seen $&done_seen"

* Run the measurement window after DONE
*
* Where DONE never rose, the transient has ended, and the window is its
* last measure pump cycles, so that division reads 0.
delete all
let window_start = done_time
let window_stop = done_time + measure * period
if done_seen
  stop when time > $&window_stop
  resume
else
  let window_start = done_time - measure * period
  let window_stop = done_time
end
let points = length(time)
let trim_code = (v(trim0)[points - 1] gt logic_threshold) + 2 * (v(trim1)[points - 1] gt logic_threshold) + 4 * (v(trim2)[points - 1] gt logic_threshold)
let controller_fail = v(fail)[points - 1] gt logic_threshold
echo "divide: code $&trim_code, fail $&controller_fail"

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
let amplitude = 2 * sqrt(cos_integral^2 + sin_integral^2) / (measure * period)
let residue_amplitude = 2 * sqrt(cos2_integral^2 + sin2_integral^2) / (measure * period)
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
let varg_2g4_v = 2 * sqrt(varg_cos_integral^2 + varg_sin_integral^2) / (measure * period)
let varg_4g8_v = 2 * sqrt(varg_cos2_integral^2 + varg_sin2_integral^2) / (measure * period)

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
let division = (abs(edges - measure / 2) le 1) and (vout_dbv ge level_dbv) and done_seen and (controller_fail eq 0)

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
echo "trim_code = $&trim_code"
echo "controller_fail = $&controller_fail"
echo "done_cycles = $&done_cycles"
echo "pump_rms_ma = $&pump_rms_ma"
echo "edges = $&edges"
echo "varg_2g4_v = $&varg_2g4_v"
echo "varg_4g8_v = $&varg_4g8_v"
echo "varg_phase_deg = $&varg_phase_deg"
.endc
.end
