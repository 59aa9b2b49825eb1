# Gate bias of M3 over the corners and supplies

source [file join [file dirname [file normalize [info script]]] study.tcl]

# Feed resistance of netlists/res_gate_feed.spice by hand
#
# Six rppd segments of 0.5 um by 57.5 um, 115 squares each, at the 260
# ohm per square of the SG13G2 Process Specification, section 2.8, and 180
# kOhm in all with the heads left out.
set feed_ohm [expr {6 * 115 * 260.0}]

# Run the stage's operating point at each locked corner and supply
set names {vbg_v m3_idle_ua replica_ua mirror_ratio idle_ratio}
puts [format "%-8s %5s %7s %10s %10s %9s %12s %10s" corner vdd vbg_v m3_idle_ua replica_ua by_hand mirror_ratio idle_ratio]
foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
    foreach vdd {1.14 1.2 1.26} {
        set run [study::folder gate_bias_${corner}_$vdd]
        set figures [study::run $run runs/gate_bias.sp $corner $names $vdd]
        set by_hand [expr {($vdd - [dict get $figures vbg_v]) / $feed_ohm * 1e6}]
        puts [format "%-8s %5.2f %7.4f %10.2f %10.3f %9.3f %12.3f %10.2f" $corner $vdd \
            [dict get $figures vbg_v] [dict get $figures m3_idle_ua] [dict get $figures replica_ua] \
            $by_hand [dict get $figures mirror_ratio] [dict get $figures idle_ratio]]
    }
}
