* Pump current from Cdc1's voltage against a series source

* The tile runs at trim code 3, which divide chose at tt, with a 0 V
* source in series with Cdc1 in this study's copy of its netlist.
Vdd vdd 0 {vdd}
Vdcin vdcin 0 {vdd}
Vddo vddo 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 20p 20p 84.17p 208.33p)
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim2 trim2 0 0
Xdut clk vdd vdcin vddo 0 trim0 trim1 trim2 out pfd
Cload out 0 50f
Iseed 0 xdut.core dc 0 trnoise(1u 10p 0 0)

* Cdc1's side in netlists/cap_cdc1.spice and its value from the kit's model
.param cdc1_side = 29.235
.csparam cdc1_farads = {cap_carea * cdc1_side * cdc1_side + 40e-18 * 4 * cdc1_side}

.control
* Count in pump cycles, as divide does
let period = 1 / 4.8e9
let window_start = 192 * period
let window_stop = 288 * period
tran 4p $&window_stop 0 4p

* Take the current both ways over the window
let pump_current = cdc1_farads * deriv(v(xdut.drv) - v(xdut.cin))
meas tran from_voltage rms pump_current from=$&window_start to=$&window_stop
meas tran from_source rms i(v.xdut.xcdc1.vsense) from=$&window_start to=$&window_stop
let from_voltage_ma = from_voltage * 1e3
let from_source_ma = from_source * 1e3
let difference_pct = 100 * (from_voltage - from_source) / from_source
echo "from_voltage_ma = $&from_voltage_ma"
echo "from_source_ma = $&from_source_ma"
echo "difference_pct = $&difference_pct"
.endc
.end
