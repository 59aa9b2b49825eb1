# Threshold with twice the settle count

source [file join [file dirname [file normalize [info script]]] study.tcl]

# Run the threshold bench at tt with its settle count and with twice it
set figures [dict create]
foreach settle {384 768} {
    set run [study::folder settle_$settle]
    set output [study::run $run benches/threshold.sp tt {ith_rms_ma vdcin_th} 1.2 \
        [list ".csparam search_settle = 384" ".csparam search_settle = $settle"]]
    dict set figures $settle [dict get $output ith_rms_ma]
    puts [format "settle %d pump cycles: ith_rms_ma = %.4g, vdcin_th = %.4g" \
        $settle [dict get $figures $settle] [dict get $output vdcin_th]]
}

# Hold the move within the search's resolution
set move [expr {[dict get $figures 768] - [dict get $figures 384]}]
puts [format "move = %.4g mA, within 0.25 mA: %s" $move [expr {abs($move) < 0.25 ? "yes" : "no"}]]
