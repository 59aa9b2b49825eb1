* Strap resistance that stops division

* The strap between L3 and the varactor is a wire in the schematic, and
* the bench may not add a resistor inside the tile. It raises L3's own
* series resistance instead, at trim code 4, the design centre, until
* division stops. The figure is the added resistance at 2.4 GHz, from
* the model's ladder R0 parallel to R1 and L1, which is where the
* divider paper's strap study reads it.
*
* Every spiral is an instance of inductor2, so altering the model's
* rscale would scale all four. The bench alters R0 and R1 of L3's
* instance instead.

* Supplies, pump and trim inputs
Vdd vdd 0 {vdd}
Vdcin vdcin 0 {vdd}
Vddo vddo 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 20p 20p 84.17p 208.33p)
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 {vdd}
Xdut clk vdd vdcin vddo 0 trim0 trim1 trim2 out pfd
Cload out 0 50f

* Seed the core with white noise of 4.5 pA/sqrt(Hz) up to 50 GHz. The
* density is 2 * (1 uA)^2 * 10 ps, near the thermal noise of the tanks.
Iseed 0 xdut.core dc 0 trnoise(1u 10p 0 0)

.control
* Count in pump cycles of 4.8 GHz, as divide does
setplot const
let period = 1 / 4.8e9
let settle = 192
let window = 96
let window_start = settle * period
let stop = (settle + window) * period
let level_dbv = -60
let verdict = vector(2)

* Read L3's ladder at its typical resistance
let omega = 2 * pi * 2.4e9
let r0 = @r.xdut.xcore.xl3.xl1.r0[resistance]
let r1 = @r.xdut.xcore.xl3.xl1.r1[resistance]
let reactance = omega * @l.xdut.xcore.xl3.xl1.l1[inductance]
let base_ohm = r0 * (r1 * (r0 + r1) + reactance^2) / ((r0 + r1)^2 + reactance^2)

* Double the scale from 2 until division stops, then halve the bracket
* to 5 % of the added resistance, in at most 12 runs
let low_scale = 1
let low_ohm = 0
let high_scale = -1
let high_ohm = -1
let scale = 2
let runs = 0
let searching = 1
while searching
  let a = scale * r0
  let b = scale * r1
  let added_ohm = a * (b * (a + b) + reactance^2) / ((a + b)^2 + reactance^2) - base_ohm
  alter r.xdut.xcore.xl3.xl1.r0 = $&a
  alter r.xdut.xcore.xl3.xl1.r1 = $&b
  tran 4p $&stop 0 4p
  let runs = runs + 1
  * Judge division as divide does
  meas tran out_mean avg v(out) from=$&window_start to=$&stop
  let phase = 2 * pi * 2.4e9 * time
  let out_cos = (v(out) - out_mean) * cos(phase)
  let out_sin = (v(out) - out_mean) * sin(phase)
  meas tran cos_integral integ out_cos from=$&window_start to=$&stop
  meas tran sin_integral integ out_sin from=$&window_start to=$&stop
  let amplitude = 2 * sqrt(cos_integral^2 + sin_integral^2) / (window * period)
  let dbv = 20 * log10(amplitude + 1e-30)
  let points = length(time)
  let above = v(out) gt out_mean
  let inside = (time ge window_start) and (time le stop)
  let rising = (above[1,points-1] gt above[0,points-2]) * inside[1,points-1]
  let edges = mean(rising) * length(rising)
  let verdict[0] = (abs(edges - window / 2) le 1) and (dbv ge level_dbv)
  let divides = verdict[0]
  echo "strapsweep: scale $&scale, $&added_ohm ohm added, edges $&edges, OUT $&dbv dBV, divides $&divides"
  destroy all

  * Move the bracket
  if verdict[0]
    let low_scale = scale
    let low_ohm = added_ohm
  else
    let high_scale = scale
    let high_ohm = added_ohm
  end
  if high_scale lt 0
    let scale = 2 * scale
    if (scale gt 64) or (runs ge 12)
      let searching = 0
    end
  else
    if ((high_ohm - low_ohm) le 0.05 * high_ohm) or (runs ge 12)
      let searching = 0
    else
      let scale = (low_scale + high_scale) / 2
    end
  end
end

* Report the added resistance that stopped division
if high_scale lt 0
  echo "strapsweep: division did not stop up to 64 times L3's resistance"
  let high_ohm = low_ohm
end
echo "r_stop_ohm = $&high_ohm"
echo "search_runs = $&runs"
.endc
.end
