# Threshold at the cold crossing with twice the settle and windows

source [file join [file dirname [file normalize [info script]]] study.tcl]

# Hold code 4, the code of the run that found the miss, in place of the scan's choice
set hold_code [list "* Hold the chosen code for the search\n" "* Hold the chosen code for the search\nlet chosen = 4\n"]

# Run the threshold bench at ss_cold and 1.14 V with its counts and with twice them
set figures [dict create]
foreach {settle windows} {384 8 768 16} {
    set run [study::folder cold_crossing_$settle]
    set edits [list ".csparam search_settle = 384" ".csparam search_settle = $settle" \
        ".csparam search_windows = 8" ".csparam search_windows = $windows" {*}$hold_code]
    set output [study::run $run benches/threshold.sp ss_cold {ith_rms_ma below_dbv below_ratio} 1.14 $edits]

    # Print each search step, with its first and last window
    foreach line [budgets::read_lines [file join $run deck.log]] {
        if {[string match "threshold: *" $line]} {
            puts "settle $settle, $windows windows: [string range $line 11 end]"
        }
    }
    dict set figures $settle $output
    puts [format "settle %d pump cycles, %d windows: ith_rms_ma = %.4g, below_dbv = %.4g, below_ratio = %.4g" \
        $settle $windows [dict get $output ith_rms_ma] [dict get $output below_dbv] [dict get $output below_ratio]]
}

# Print the moves that tell a growing subharmonic from a soft onset
set threshold_move [expr {[dict get $figures 768 ith_rms_ma] - [dict get $figures 384 ith_rms_ma]}]
set below_move [expr {[dict get $figures 768 below_dbv] - [dict get $figures 384 below_dbv]}]
puts [format "threshold move = %.4g mA, below_dbv move = %.4g dB" $threshold_move $below_move]
