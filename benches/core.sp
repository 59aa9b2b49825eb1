* Core resonances at every trim code

* Hold the pump low, so that M1 ties DRV to VDCIN as in half of each
* pump cycle, and drive the core with AC current.
Vdd vdd 0 {vdd}
Vdcin vdcin 0 {vdd}
Vddo vddo 0 {vdd}
Vclk clk 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Xdut clk vdd vdcin vddo 0 trim0 trim1 trim2 out pfd
Cload out 0 50f
Icore 0 xdut.core dc 0 ac 0
Idrv 0 xdut.drv dc 0 ac 0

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
echo "spiral_rscale = $&rscale"
destroy all

setplot const
let supply = @vdd[dc]
compose codes values 0 1 2 3 5 6 7 4
let peak_ghz = vector(1)
let dip_ghz = vector(1)

* Find both resonances at each code, code 4 last
*
* The sizing's trim budget reads every code, and the rows code 4. The
* f_out sweep has 1 MHz steps, since half a trim step is some tens of
* MHz.
let step = 0
while step < 8
  let code = codes[step]
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4)
  let trim0_volts = bit0 * supply
  let trim1_volts = bit1 * supply
  let trim2_volts = bit2 * supply
  alter vtrim0 dc = $&trim0_volts
  alter vtrim1 dc = $&trim1_volts
  alter vtrim2 dc = $&trim2_volts

  * Take the impedance at CORE, whose peak is the f_out resonance
  alter icore ac = 1
  alter idrv ac = 0
  ac lin 2001 1.5g 3.5g
  meas ac out_peak max_at vm(xdut.core) from=1.5g to=3.5g
  let peak_ghz[0] = out_peak / 1e9
  destroy all

  * Take the pump path's impedance through Cdc1, whose dip is the f_in resonance
  alter icore ac = 0
  alter idrv ac = 1
  ac lin 1001 3.5g 6.5g
  let through = j(2 * pi * frequency * cdc1_farads) * (v(xdut.drv) - v(xdut.cin))
  let path = mag(v(xdut.drv) / through)
  meas ac in_dip min_at path from=3.5g to=6.5g
  let dip_ghz[0] = in_dip / 1e9
  destroy all

  echo "out_peak_ghz_code$&code = $&peak_ghz"
  echo "in_dip_ghz_code$&code = $&dip_ghz"
  let step = step + 1
end
echo "out_peak_ghz = $&peak_ghz"
echo "in_dip_ghz = $&dip_ghz"
.endc
.end
