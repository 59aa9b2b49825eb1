* Device on-resistance

* Bias each device fully on with 50 mV across it
Vsupply vdd 0 dc {vdd}
Vnd nd 0 dc 0.05
Xn nd vdd 0 nmos_8x2
Vpd pd 0 dc {vdd - 0.05}
Xp pd 0 vdd pmos_8x4

.control
op
let ron_n_ohm = 0.05 / abs(i(vnd))
let ron_p_ohm = 0.05 / abs(i(vpd))
echo "ron_n_ohm = $&ron_n_ohm"
echo "ron_p_ohm = $&ron_p_ohm"
.endc
.end
