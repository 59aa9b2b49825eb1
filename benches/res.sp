* DC resistance of the divider's resistor cells

* Put 0.1 V across each cell, its body at VSS
Vrbias p_rbias 0 dc 0.1
Vreplica p_replica 0 dc 0.1
Vgate_feed p_gate_feed 0 dc 0.1
Xrbias p_rbias 0 0 res_rbias
Xreplica p_replica 0 0 res_replica
Xgate_feed p_gate_feed 0 0 res_gate_feed

.control
op

* Print each cell's resistance in kilohm
foreach name rbias replica gate_feed
  let kilohm = 0.1 / (-i(v$name)) / 1e3
  echo {$name}_kohm = $&kilohm
end
.endc
.end
