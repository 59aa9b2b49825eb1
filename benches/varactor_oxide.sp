* Oxide stress on the core varactor

* Drive VARG as in case 1 of the second review of the plan, 0.59 V peak
* at 4.8 GHz about 0 V, the share of 1 V of pump at CORE that reaches the
* varactor. VVAR sits at the 0.45 V bias of the plan's probe, and the
* well at VVAR, as the divider ties it, through a 0 V source so that
* the well's own net can be read.
Vgate varg 0 dc 0 sin(0 0.59 4.8e9)
Vbias vvar 0 dc 0.45
Vwell well vvar dc 0
Xdut varg vvar well 0 varactor_c3

.control
* Run five pump cycles
tran 1p 1.05n

* Take the largest gate-to-well and gate-to-channel voltage
let bulk = abs(v(well) - v(varg))
let channel = abs(v(vvar) - v(varg))
let oxide_v = vecmax(bulk)
if vecmax(channel) > oxide_v
  let oxide_v = vecmax(channel)
end
echo "oxide_v = $&oxide_v"
.endc
.end
