* Threshold pump current

* The bench first chooses the trim code at VDCIN = vdd by a scan of its
* own. It runs each code from the seed with the trim controller's settle
* and window counts, keeps the codes that divide and takes the middle
* code of their longest run by the controller's rule. The search holds
* that code through runs in which the core does not divide, where the
* controller would raise FAIL and hold code 4, so the controller is not
* in this bench's loop.
*
* The search then moves VDCIN, which sets the pump current, at that
* code. At each step it waits a settle count, then judges division by
* OUT's rising edges and by the 2.4 GHz component of OUT averaged as a
* vector over K windows, its phase referred to the pump. Amplified noise
* takes a random sign from window to window and averages away, a divided
* tone keeps its phase.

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

* Settle and window counts of the search, in pump cycles, which the
* studies in runs/ double
.csparam search_settle = 384
.csparam search_windows = 8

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
echo "threshold: spiral resistance scale $&rscale"
destroy all

* Count in pump cycles of 4.8 GHz
setplot const
let supply = @vdd[dc]
let period = 1 / 4.8e9
let level_dbv = -60

* Scan the codes with the controller's counts
let settle = 192
let window = 96
let scan_stop = (settle + window) * period
let window_start = settle * period
let window_stop = scan_stop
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

* Hold the chosen code for the search
let bit0 = chosen - 2 * floor(chosen / 2)
let bit1 = floor(chosen / 2) - 2 * floor(chosen / 4)
let bit2 = floor(chosen / 4)
let trim0_volts = bit0 * supply
let trim1_volts = bit1 * supply
let trim2_volts = bit2 * supply
alter vtrim0 dc = $&trim0_volts
alter vtrim1 dc = $&trim1_volts
alter vtrim2 dc = $&trim2_volts
echo "trim_code = $&chosen"
echo "dividing_codes = $&dividing_codes"

* Count the search in windows of 32 pump cycles after its settle
let search_window = 32
let search_start = search_settle * period
let search_stop = (search_settle + search_window * search_windows) * period
let first_to = search_start + search_window * period
let last_from = search_stop - search_window * period

* Close the bracket to 0.25 mA or 2 % of its upper current, the less
*
* The relative bound keeps the current at 0.9 times the threshold below
* the core's onset. With 0.25 mA alone, a threshold near 0.6 mA was
* found 40 % above the onset, and the run at 0.9 times it divided.
let resolution_ma = 0.25
let resolution_fraction = 0.02

* Keep each step's VDCIN, pump current, averaged OUT and verdict
let step_ma = vector(2)
let step_first = vector(2)
let step_last = vector(2)
let step_dbv = vector(2)
let step_divides = vector(2)

* Search from the lowest VDCIN, in coarse steps, then halve the bracket,
* in at most 16 runs
let low_vdcin = 0.3
let low_ma = 0
let high_vdcin = -1
let high_ma = -1
let high_dbv = 0
let coarse = 0.15
let drive_volts = low_vdcin
let searching = 1
let runs = 0
while searching
  alter vdcin dc = $&drive_volts
  tran 4p $&search_stop 0 4p
  let runs = runs + 1

  * Take the pump current through Cdc1 over all windows
  let pump_current = cdc1_farads * deriv(v(xdut.drv) - v(xdut.cin))
  meas tran pump_rms rms pump_current from=$&search_start to=$&search_stop
  let step_ma[0] = pump_rms * 1e3

  * Average the 2.4 GHz component over the windows as a vector
  meas tran out_mean avg v(out) from=$&search_start to=$&search_stop
  let phase = 2 * pi * 2.4e9 * time
  let out_cos = (v(out) - out_mean) * cos(phase)
  let out_sin = (v(out) - out_mean) * sin(phase)
  meas tran cos_integral integ out_cos from=$&search_start to=$&search_stop
  meas tran sin_integral integ out_sin from=$&search_start to=$&search_stop
  let amplitude = 2 * sqrt(cos_integral^2 + sin_integral^2) / (search_window * search_windows * period)
  let step_dbv[0] = 20 * log10(amplitude + 1e-30)

  * Take the first and the last window alone
  *
  * A subharmonic that still grows at the end of the settle reads
  * higher in the last window than in the first.
  meas tran first_cos integ out_cos from=$&search_start to=$&first_to
  meas tran first_sin integ out_sin from=$&search_start to=$&first_to
  meas tran last_cos integ out_cos from=$&last_from to=$&search_stop
  meas tran last_sin integ out_sin from=$&last_from to=$&search_stop
  let step_first[0] = 20 * log10(2 * sqrt(first_cos^2 + first_sin^2) / (search_window * period) + 1e-30)
  let step_last[0] = 20 * log10(2 * sqrt(last_cos^2 + last_sin^2) / (search_window * period) + 1e-30)

  * Count OUT's rising edges in each window
  let points = length(time)
  let above = v(out) gt out_mean
  let rising = above[1,points-1] gt above[0,points-2]
  let later = time[1,points-1]
  let edges_ok = 1
  let index = 0
  while index < search_windows
    let window_from = search_start + index * search_window * period
    let window_to = window_from + search_window * period
    let inside = (later gt window_from) and (later le window_to)
    let edges = mean(rising * inside) * length(rising)
    let edges_ok = edges_ok and (abs(edges - search_window / 2) le 1)
    let index = index + 1
  end
  let step_divides[0] = edges_ok and (step_dbv[0] ge level_dbv)
  let shown_ma = step_ma[0]
  let shown_dbv = step_dbv[0]
  let shown_divides = step_divides[0]
  let first_dbv = step_first[0]
  let last_dbv = step_last[0]
  echo "threshold: VDCIN $&drive_volts V, pump $&shown_ma mA, OUT $&shown_dbv dBV, first window $&first_dbv dBV, last window $&last_dbv dBV, divides $&shown_divides"
  destroy all

  * Move the bracket
  if step_divides[0]
    let high_vdcin = drive_volts
    let high_ma = step_ma[0]
    let high_dbv = step_dbv[0]
  else
    let low_vdcin = drive_volts
    let low_ma = step_ma[0]
  end
  if high_vdcin lt 0
    let tested = drive_volts
    let drive_volts = drive_volts + coarse
    if drive_volts gt supply + 1e-9
      let drive_volts = supply
      if tested ge supply - 1e-9
        let searching = 0
      end
    end
  else
    if (high_ma - low_ma) le min(resolution_ma, resolution_fraction * high_ma)
      let searching = 0
    else
      let drive_volts = (low_vdcin + high_vdcin) / 2
    end
    if searching and (runs ge 16)
      echo "threshold: 16 runs left the bracket wider than the resolution"
      let searching = 0
    end
  end
end

* Report no threshold when nothing up to VDCIN = vdd divides
if high_vdcin lt 0
  echo "threshold: no division up to VDCIN = vdd"
  echo "ith_rms_ma = 1000"
  echo "vdcin_th = $&supply"
else
  echo "ith_rms_ma = $&high_ma"
  echo "vdcin_th = $&high_vdcin"
  echo "threshold_dbv = $&high_dbv"
  echo "search_runs = $&runs"

  * Measure OUT at 0.9 times the threshold current
  *
  * The pump current is not proportional to VDCIN, since M1's drive
  * falls with it, so a secant search sets VDCIN for the current to
  * within 1 % of 0.9 times the threshold, in at most four runs.
  let target_ma = 0.9 * high_ma
  let known_vdcin = high_vdcin
  let known_ma = high_ma
  let drive_volts = 0.9 * high_vdcin
  let below_runs = 0
  let below_ratio = 0
  while below_runs < 4
    alter vdcin dc = $&drive_volts
    tran 4p $&search_stop 0 4p
    let below_runs = below_runs + 1
    let pump_current = cdc1_farads * deriv(v(xdut.drv) - v(xdut.cin))
    meas tran pump_rms rms pump_current from=$&search_start to=$&search_stop
    meas tran out_mean avg v(out) from=$&search_start to=$&search_stop
    let phase = 2 * pi * 2.4e9 * time
    let out_cos = (v(out) - out_mean) * cos(phase)
    let out_sin = (v(out) - out_mean) * sin(phase)
    meas tran cos_integral integ out_cos from=$&search_start to=$&search_stop
    meas tran sin_integral integ out_sin from=$&search_start to=$&search_stop
    let amplitude = 2 * sqrt(cos_integral^2 + sin_integral^2) / (search_window * search_windows * period)
    let step_dbv[0] = 20 * log10(amplitude + 1e-30)
    let step_ma[0] = pump_rms * 1e3
    meas tran first_cos integ out_cos from=$&search_start to=$&first_to
    meas tran first_sin integ out_sin from=$&search_start to=$&first_to
    meas tran last_cos integ out_cos from=$&last_from to=$&search_stop
    meas tran last_sin integ out_sin from=$&last_from to=$&search_stop
    let step_first[0] = 20 * log10(2 * sqrt(first_cos^2 + first_sin^2) / (search_window * period) + 1e-30)
    let step_last[0] = 20 * log10(2 * sqrt(last_cos^2 + last_sin^2) / (search_window * period) + 1e-30)
    destroy all
    let below_dbv = step_dbv[0]
    let below_ma = step_ma[0]
    let below_ratio = below_ma / high_ma
    let first_dbv = step_first[0]
    let last_dbv = step_last[0]
    echo "threshold: below at VDCIN $&drive_volts V, pump $&below_ma mA, ratio $&below_ratio, OUT $&below_dbv dBV, first window $&first_dbv dBV, last window $&last_dbv dBV"
    if abs(below_ma - target_ma) le 0.01 * target_ma
      break
    end
    let slope = (known_ma - below_ma) / (known_vdcin - drive_volts)
    let known_vdcin = drive_volts
    let known_ma = below_ma
    let drive_volts = drive_volts + (target_ma - below_ma) / slope
  end
  if abs(below_ma - target_ma) gt 0.01 * target_ma
    echo "threshold: the current did not reach 0.9 times the threshold within 1 %"
    let below_dbv = 0
  end
  echo "below_dbv = $&below_dbv"
  echo "below_ratio = $&below_ratio"

  * Measure the pump current that the driver delivers at VDCIN = vdd
  *
  * Once the core divides, the oscillation draws on the pump and the
  * core's input impedance rises, so the current then says little of the
  * driver. The bench takes the current over pump cycles 8 to 24, after
  * the pump loop has settled and before the subharmonic has grown from
  * the seed. It holds OUT's 2.4 GHz component there under -40 dBV, a
  * tenth of the output when dividing, where the subharmonic carries
  * about 1 % of its final energy. If it is not, drive_ratio reads 0.
  let early_start = 8 * period
  let early_stop = 24 * period
  let early_dbv_limit = -40
  alter vdcin dc = $&supply
  tran 4p $&early_stop 0 4p
  let pump_current = cdc1_farads * deriv(v(xdut.drv) - v(xdut.cin))
  meas tran pump_rms rms pump_current from=$&early_start to=$&early_stop
  meas tran out_mean avg v(out) from=$&early_start to=$&early_stop
  let phase = 2 * pi * 2.4e9 * time
  let out_cos = (v(out) - out_mean) * cos(phase)
  let out_sin = (v(out) - out_mean) * sin(phase)
  meas tran cos_integral integ out_cos from=$&early_start to=$&early_stop
  meas tran sin_integral integ out_sin from=$&early_start to=$&early_stop
  let early_dbv = 20 * log10(2 * sqrt(cos_integral^2 + sin_integral^2) / (early_stop - early_start) + 1e-30)
  let drive_ma = pump_rms * 1e3
  let drive_ratio = drive_ma / high_ma
  echo "threshold: at VDCIN = vdd, pump $&drive_ma mA, OUT $&early_dbv dBV over cycles 8 to 24"
  if early_dbv ge early_dbv_limit
    echo "threshold: the subharmonic had grown before cycle 24, so the current is not the driver's alone"
    let drive_ratio = 0
  end
  echo "drive_ma = $&drive_ma"
  echo "drive_ratio = $&drive_ratio"
end
.endc
.end
