# Crossings of the divider tile outside CI

source [file join [file dirname [file normalize [info script]]] study.tcl]

set root [ranger::root]
set config signoff/crossings.toml
set crossings {ss_cold_1v14 ss_hot_1v14 ff_hot_1v14 ff_cold_1v26 ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_wcs sf fs}

# Rows that signoff sim did not find met, and the benches that it could not run
set misses {}
set failures {}

# Run one bench at some crossings and return its figures by crossing
proc crossings_run {bench corners} {
    global config root misses failures
    puts "crossings: signoff sim $config $bench --corner [join $corners ,]"
    set here [pwd]
    cd $root
    set failed [catch {exec signoff sim $config $bench --corner [join $corners ,] 2>@1} output]
    cd $here
    puts $output

    # Keep a failed run and every row line that is not met
    if {$failed} {
        lappend failures $bench
    }
    lappend misses {*}[study::sim_misses $output]
    return [study::sim_figures $bench $output $corners]
}

# Take a figure of a crossing, or a dash where it was not run
proc figure {figures corner name} {
    if {[dict exists $figures $corner $name]} {
        return [dict get $figures $corner $name]
    }
    return -
}

# Run divide and core at every crossing
set divide [crossings_run divide $crossings]
set core [crossings_run core $crossings]

# Run threshold where division is weakest
#
# That is the crossing with the lowest output and every crossing where
# the controller chose the code farthest from code 4.
set threshold [crossings_run threshold [study::weakest $divide $crossings]]

# Print one line a crossing
puts "crossings: summary"
puts [format "%-13s %5s %8s %9s %9s %8s %8s %9s %9s %9s %9s" crossing code division \
    vout_dbv residue_db power_mw oxide_v out_ghz in_ghz ith_ma below_dbv]
foreach corner $crossings {
    puts [format "%-13s %5s %8s %9s %9s %8s %8s %9s %9s %9s %9s" $corner \
        [figure $divide $corner trim_code] \
        [figure $divide $corner division] [figure $divide $corner vout_dbv] \
        [figure $divide $corner residue_db] [figure $divide $corner power_mw] \
        [figure $divide $corner oxide_v] [figure $core $corner out_peak_ghz] \
        [figure $core $corner in_dip_ghz] [figure $threshold $corner ith_rms_ma] \
        [figure $threshold $corner below_dbv]]
}

# Print the misses, and stop with an error after a failed run
puts "crossings: [llength $misses] rows missed"
foreach line $misses {
    puts "crossings: miss: $line"
}
if {[llength $failures] > 0} {
    puts "crossings: signoff sim exited with an error for [join $failures {, }]"
    exit 1
}
