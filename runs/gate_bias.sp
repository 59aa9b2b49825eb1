* M3's gate bias at one corner

* Hold VARG at 0 V with the supplies on and take VBG and M3's idle
* current. Copies of M4 and of M3, each with its drain at a copy of VBG
* as M4's own drain is, show the replica's current and whether the
* mirror gives eight times it. M3 itself sits at VDDO, so its idle
* current departs from eight times by the effect of its drain voltage.
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
Vvarg varg 0 0
Xstage varg out vdd vddo 0 output_stage
Ecopy copy 0 xstage.vbg 0 1
Vreplica copy replica_drain 0
XMreplica replica_drain xstage.vbg 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Vmirror copy mirror_drain 0
XMmirror mirror_drain xstage.vbg 0 0 sg13_lv_nmos w=16u l=0.13u ng=8

.control
op
let vbg_v = v(xstage.vbg)
let m3_idle_ua = -i(vddo) * 1e6
let replica_ua = i(vreplica) * 1e6
let mirror_ua = i(vmirror) * 1e6
let mirror_ratio = mirror_ua / replica_ua
let idle_ratio = m3_idle_ua / replica_ua
echo "vbg_v = $&vbg_v"
echo "m3_idle_ua = $&m3_idle_ua"
echo "replica_ua = $&replica_ua"
echo "mirror_ratio = $&mirror_ratio"
echo "idle_ratio = $&idle_ratio"
.endc
.end
