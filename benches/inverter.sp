* Unit inverter delay and switching point

* Drive the inverter at the 4.8 GHz pump rate with 20 ps edges
Vsupply vdd 0 dc {vdd}
Vin a 0 pulse(0 {vdd} 0 20p 20p 84.2p 208.3p)
Xdut a y vdd 0 inv_2x1

* Load it with four copies of itself
Xload1 y load1 vdd 0 inv_2x1
Xload2 y load2 vdd 0 inv_2x1
Xload3 y load3 vdd 0 inv_2x1
Xload4 y load4 vdd 0 inv_2x1

.control
* Measure the delays on the third cycle, at half the supply
tran 0.5p 1.25n
let top = v(vdd)[0]
let half = top / 2
meas tran fall trig v(a) val=$&half rise=3 targ v(y) val=$&half fall=3
meas tran rise trig v(a) val=$&half fall=3 targ v(y) val=$&half rise=3
let fall_ps = fall * 1e12
let rise_ps = rise * 1e12
echo "fall_ps = $&fall_ps"
echo "rise_ps = $&rise_ps"

* Find the switching point, where the output equals the input
dc vin 0 $&top 0.001
meas dc crossing when v(y)=v(a)
echo "switch_v = $&crossing"
.endc
.end
