* Output without the pump

* Hold the pump low with the supplies on and the same seed as divide,
* and measure OUT at 2.4 GHz over the same counts.
Vdd vdd 0 {vdd}
Vdcin vdcin 0 {vdd}
Vddo vddo 0 {vdd}
Vclk clk 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 {vdd}
Xdut clk vdd vdcin vddo 0 trim0 trim1 trim2 out pfd
Cload out 0 50f

* Seed the core with white noise of 4.5 pA/sqrt(Hz) up to 50 GHz. The
* density is 2 * (1 uA)^2 * 10 ps, near the thermal noise of the tanks.
Iseed 0 xdut.core dc 0 trnoise(1u 10p 0 0)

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
echo "nopump: spiral resistance scale $&rscale"
destroy all

* Count in pump cycles of 4.8 GHz, as divide does
let period = 1 / 4.8e9
let settle = 192
let window = 96
let window_start = settle * period
let window_stop = (settle + window) * period
tran 4p $&window_stop 0 4p

* Take the 2.4 GHz component of OUT over whole output cycles
let phase = 2 * pi * 2.4e9 * time
meas tran out_mean avg v(out) from=$&window_start to=$&window_stop
let out_cos = (v(out) - out_mean) * cos(phase)
let out_sin = (v(out) - out_mean) * sin(phase)
meas tran cos_integral integ out_cos from=$&window_start to=$&window_stop
meas tran sin_integral integ out_sin from=$&window_start to=$&window_stop
let amplitude = 2 * sqrt(cos_integral^2 + sin_integral^2) / (window * period)
let vout_dbv = 20 * log10(amplitude + 1e-30)
echo "vout_dbv = $&vout_dbv"
.endc
.end
