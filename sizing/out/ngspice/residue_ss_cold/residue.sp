* Output stage two-tone residue at corner ss_cold, written by sizing/budgets.tcl
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.temp -40
.include /work/main/netlists/output_stage.spice

Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
* Stage 0, relative phase -107.79 degrees
Vlow0 varg0 tone0 sin(0 0.33265 2.4g 0 0 0)
Vhigh0 tone0 0 sin(0 0.26331 4.8g 0 0 -107.79)
Xstage0 varg0 out0 vdd vddo 0 output_stage
Cload0 out0 0 50f

.csparam sheet_ratio = {rsh_rppd < 250 ? 0.755 : (rsh_rppd > 270 ? 1.24 : 1)}

.control
op
let rscale = sheet_ratio * (1 + 3.6e-3 * (@cload0[temp] - 27))
alterparam spiral_lout rscale = $&rscale
reset
echo "residue: spiral resistance scale $&rscale"
echo "rscale = $&rscale"
destroy all
tran 4p 3.0000000000000004e-8 0 4p
let phase = 2 * pi * 2.4e9 * time
meas tran mean0 avg v(out0) from=10e-9 to=3.0000000000000004e-8
let ac0 = v(out0) - mean0
let cos_0 = ac0 * cos(phase)
let sin_0 = ac0 * sin(phase)
let cos2_0 = ac0 * cos(2 * phase)
let sin2_0 = ac0 * sin(2 * phase)
meas tran c1_0 integ cos_0 from=10e-9 to=3.0000000000000004e-8
meas tran s1_0 integ sin_0 from=10e-9 to=3.0000000000000004e-8
meas tran c2_0 integ cos2_0 from=10e-9 to=3.0000000000000004e-8
meas tran s2_0 integ sin2_0 from=10e-9 to=3.0000000000000004e-8
let out_2g4_0 = 2 * sqrt(c1_0^2 + s1_0^2) / 20e-9
let out_4g8_0 = 2 * sqrt(c2_0^2 + s2_0^2) / 20e-9
echo "out_2g4_stage0 = $&out_2g4_0"
echo "out_4g8_stage0 = $&out_4g8_0"
.endc
.end
