* Capacitance at VARG at trim code 4, written by sizing/budgets.tcl
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
.include /work/main/netlists/varactor_c3.spice
.include /work/main/netlists/trim_bank.spice
.include /work/main/netlists/output_stage.spice
.include /work/main/netlists/varactor_bias.spice

Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
Vgate varg 0 dc 0 ac 1
Vtrim2 trim2 0 {vdd}
Xvaractor varg vvar vvar 0 varactor_c3
Xtrim varg 0 0 trim2 0 trim_bank
Xoutput varg out vdd vddo 0 output_stage
Xbias vvar vdd 0 varactor_bias
Cload out 0 50f

.csparam sheet_ratio = {rsh_rppd < 250 ? 0.755 : (rsh_rppd > 270 ? 1.24 : 1)}

.control
op
let rscale = sheet_ratio * (1 + 3.6e-3 * (@cload[temp] - 27))
alterparam spiral_lout rscale = $&rscale
reset
echo "varg: spiral resistance scale $&rscale"
echo "rscale = $&rscale"
destroy all
ac lin 1 2.4g 2.4g
let c3_farads = -imag(i(vgate)) / (2 * pi * 2.4e9)
print v(vvar)
echo "c3_farads = $&c3_farads"
.endc
.end
