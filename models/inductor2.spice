* Parametric spiral model inductor2, written by sizing/inductor.tcl; do not edit
*
* w, s and d in metres and nr_r as the kit's LVS deck measures them.
* cturns = 1 puts the turns' capacitance to the shield in, 0 leaves it
* out. rscale scales the series resistance.
.subckt inductor2 LA LB VSS w=12u s=2.5u d=212u nr_r=2 cturns=1 rscale=1
.param mu0 = 1.256637061e-06
.param eps = 3.64e-11
.param wheeler_k1 = 2.25
.param wheeler_k2 = 3.55
.param sheet_tm1_dc = 0.018
.param sheet_tm2_dc = 0.011
.param thick_tm1 = 2e-06
.param thick_tm2 = 3e-06
.param thick_trace = 7.8e-06
.param height_tm1 = 4.97e-06
.param height_tm2 = 9.77e-06
.param omega1 = 1.507964474e+10
.param omega2 = 3.015928947e+10
.param topvia2 = 1.1
.param via_border = 5e-07
.param via_size = 9e-07
.param via_space = 1.06e-06
.param area_cap = 1.3e-05
.param margin = 6e-06
.param clearance = 1.64e-06
.param sheet_m1 = 0.11
.param finger = 2e-06
.param pitch = 4e-06
.param strip_width = 2.1e-06
.param strip_inset = 1.55e-06
.param tan8 = {sqrt(2.0) - 1.0}
.param outer = {d + 2.0*nr_r*w + 2.0*(nr_r - 1.0)*s}
.param davg = {0.5*(outer + d)}
.param fill = {(outer - d)/(outer + d)}
.param inductance = {wheeler_k1*mu0*nr_r*nr_r*davg/(1.0 + wheeler_k2*fill)}
.param length = {8.0*tan8*nr_r*davg}
.param cleared = {(nr_r - 1.0)*(w + 2.0*clearance)}
.param underpass = {(nr_r - 1.0)*(w + s) + clearance}
.param leads = {2.0*margin - clearance}
.param cuts = {pow((w - 2.0*via_border + via_space)/(via_size + via_space), 2.0)}
.param depth_tm1_f1 = {sqrt(2.0*sheet_tm1_dc*thick_tm1/(omega1*mu0))}
.param sheet_tm1_f1 = {sheet_tm1_dc*thick_tm1/depth_tm1_f1/(1.0 - exp(-thick_tm1/depth_tm1_f1))}
.param depth_tm2_f1 = {sqrt(2.0*sheet_tm2_dc*thick_tm2/(omega1*mu0))}
.param sheet_tm2_f1 = {sheet_tm2_dc*thick_tm2/depth_tm2_f1/(1.0 - exp(-thick_tm2/depth_tm2_f1))}
.param depth_tm1_f2 = {sqrt(2.0*sheet_tm1_dc*thick_tm1/(omega2*mu0))}
.param sheet_tm1_f2 = {sheet_tm1_dc*thick_tm1/depth_tm1_f2/(1.0 - exp(-thick_tm1/depth_tm1_f2))}
.param depth_tm2_f2 = {sqrt(2.0*sheet_tm2_dc*thick_tm2/(omega2*mu0))}
.param sheet_tm2_f2 = {sheet_tm2_dc*thick_tm2/depth_tm2_f2/(1.0 - exp(-thick_tm2/depth_tm2_f2))}
.param resistance_dc = {((length - cleared)*sheet_tm1_dc*sheet_tm2_dc/(sheet_tm1_dc + sheet_tm2_dc) + cleared*sheet_tm2_dc + underpass*sheet_tm1_dc + leads*sheet_tm2_dc)/w + 2.0*topvia2/cuts}
.param resistance_f1 = {((length - cleared)*sheet_tm1_f1*sheet_tm2_f1/(sheet_tm1_f1 + sheet_tm2_f1) + cleared*sheet_tm2_f1 + underpass*sheet_tm1_f1 + leads*sheet_tm2_f1)/w + 2.0*topvia2/cuts}
.param resistance_f2 = {((length - cleared)*sheet_tm1_f2*sheet_tm2_f2/(sheet_tm1_f2 + sheet_tm2_f2) + cleared*sheet_tm2_f2 + underpass*sheet_tm1_f2 + leads*sheet_tm2_f2)/w + 2.0*topvia2/cuts}
.param rise_f1 = {(resistance_f1 - resistance_dc)/(omega1*omega1)}
.param rise_f2 = {(resistance_f2 - resistance_dc)/(omega2*omega2)}
.param ladder_r0 = {(rise_f1*resistance_f2 - rise_f2*resistance_f1)/(rise_f1 - rise_f2)}
.param ladder_r1 = {ladder_r0*resistance_dc/(ladder_r0 - resistance_dc)}
.param ladder_l1 = {(ladder_r0 + ladder_r1)*sqrt((resistance_f1 - resistance_dc)/(ladder_r0 - resistance_f1))/omega1}
.param ladder_l0 = {inductance - ladder_r0*ladder_r0*ladder_l1/(pow(ladder_r0 + ladder_r1, 2.0) + pow(omega1*ladder_l1, 2.0))}
.param turn_capacitance = {eps*(1.15*2.0*tan8*(outer*outer - d*d)/height_tm1 + 1.40*pow(thick_trace/height_tm1, 0.222)*8.0*tan8*(outer + d))}
.param lead_capacitance = {eps*margin*((1.15*w/height_tm2 + 2.80*pow(thick_tm2/height_tm2, 0.222)) + (1.15*w/height_tm1 + 2.80*pow(thick_tm1/height_tm1, 0.222)))}
.param shield_capacitance = {turn_capacitance + lead_capacitance}
.param crossing_capacitance = {(nr_r - 1.0)*w*w*area_cap}
.param gap_capacitance = {eps*(0.03*w/height_tm1 + 0.83*thick_trace/height_tm1 - 0.07*pow(thick_trace/height_tm1, 0.222))*pow(s/height_tm1, -1.34)*(nr_r - 1.0)*8.0*tan8*(davg - w - s)/(nr_r*nr_r)}
.param feed_through = {crossing_capacitance + gap_capacitance}
.param apothem = {0.5*davg}
.param reach = {0.5*outer + margin - strip_inset}
.param finger_loss = {sheet_m1/finger*pitch*8.0*((reach - apothem)*tan8*apothem + 2.0*(reach - sqrt(2.0)*apothem)*(sqrt(0.5) - tan8)*apothem + (0.5 - tan8*tan8)*apothem*apothem)}
.param strip_loss = {sheet_m1/strip_width*(8.0*pow(tan8, 3.0)*(7.0 + sqrt(0.5))/3.0*pow(apothem, 3.0) + 2.0*reach*pow(2.0*tan8*apothem, 2.0))}
.param shield_resistance = {(finger_loss + strip_loss)/pow(16.0*tan8*apothem, 2.0)}
L0 LA series {ladder_l0}
R0 series LB {ladder_r0*rscale}
R1 series ladder {ladder_r1*rscale}
L1 ladder LB {ladder_l1}
Cfeed LA LB {feed_through}
CLA LA shield_la {cturns*shield_capacitance/2.0}
RLA shield_la VSS {2.0*shield_resistance}
CLB LB shield_lb {cturns*shield_capacitance/2.0}
RLB shield_lb VSS {2.0*shield_resistance}
.ends inductor2
