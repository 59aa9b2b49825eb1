* Trim sweep at corner tt, written by sizing/budgets.tcl
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
.include /work/main/netlists/pfd.spice

* Hold the pump low and drive the core with AC current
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
.param cdc1_side = 29.235
.csparam cdc1_farads = {cap_carea * cdc1_side * cdc1_side + 40e-18 * 4 * cdc1_side}
.csparam sheet_ratio = {rsh_rppd < 250 ? 0.755 : (rsh_rppd > 270 ? 1.24 : 1)}

.control
op
let rscale = sheet_ratio * (1 + 3.6e-3 * (@cload[temp] - 27))
alterparam spiral_l1 rscale = $&rscale
alterparam spiral_l2 rscale = $&rscale
alterparam spiral_l3 rscale = $&rscale
alterparam spiral_lout rscale = $&rscale
reset
echo "trim: spiral resistance scale $&rscale"
echo "rscale = $&rscale"
destroy all
setplot const
let supply = @vdd[dc]
let code = 0
while code < 8
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4)
  let trim0_volts = bit0 * supply
  let trim1_volts = bit1 * supply
  let trim2_volts = bit2 * supply
  alter vtrim0 dc = $&trim0_volts
  alter vtrim1 dc = $&trim1_volts
  alter vtrim2 dc = $&trim2_volts
  alter icore ac = 1
  alter idrv ac = 0
  ac lin 2001 1.5g 3.5g
  meas ac out_peak max_at vm(xdut.core) from=1.5g to=3.5g
  echo "f_out_code$&code = $&out_peak"
  destroy all
  alter icore ac = 0
  alter idrv ac = 1
  ac lin 1001 3.5g 6.5g
  let through = j(2 * pi * frequency * cdc1_farads) * (v(xdut.drv) - v(xdut.cin))
  let path = mag(v(xdut.drv) / through)
  meas ac in_dip min_at path from=3.5g to=6.5g
  echo "dip_code$&code = $&in_dip"
  destroy all
  let code = code + 1
end
.endc
.end
