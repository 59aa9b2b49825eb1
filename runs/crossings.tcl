# Crossings of the divider tile outside CI

source [file join [file dirname [file normalize [info script]]] study.tcl]

set root [ranger::root]
set config signoff/crossings.toml
set crossings {ss_cold_1v14 ss_hot_1v14 ff_hot_1v14 ff_cold_1v26 ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_wcs sf fs}

# Run one bench at some crossings and return its figures by crossing
#
# signoff sim prints one line a corner, "BENCH CORNER: name=value, ...".
# Every crossing asked for must have its line, or the study stops.
proc crossings_run {bench corners} {
    global config root
    puts "crossings: signoff sim $config $bench --corner [join $corners ,]"
    set here [pwd]
    cd $root
    set failed [catch {exec signoff sim $config $bench --corner [join $corners ,] 2>@1} output]
    cd $here
    puts $output
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp "^$bench (\\S+): (.*)$" $line -> corner fields]} {
            continue
        }
        set values [dict create]
        foreach field [split $fields ,] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$} $field -> name value]} {
                dict set values $name $value
            }
        }
        dict set figures $corner $values
    }
    foreach corner $corners {
        if {![dict exists $figures $corner]} {
            error "signoff sim printed no line for $bench at $corner"
        }
    }
    return $figures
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
# That is the crossing with the lowest output and every crossing with
# the fewest dividing codes.
set weakest {}
set lowest ""
set fewest ""
foreach corner $crossings {
    set output [dict get $divide $corner vout_dbv]
    set count [dict get $divide $corner dividing_codes]
    if {$lowest eq "" || $output < [dict get $divide $lowest vout_dbv]} {
        set lowest $corner
    }
    if {$fewest eq "" || $count < $fewest} {
        set fewest $count
    }
}
lappend weakest $lowest
foreach corner $crossings {
    if {[dict get $divide $corner dividing_codes] == $fewest && $corner ni $weakest} {
        lappend weakest $corner
    }
}
set threshold [crossings_run threshold $weakest]

# Print one line a crossing, with the rows' limits
puts "crossings: summary"
puts [format "%-13s %5s %8s %8s %9s %9s %8s %8s %9s %9s %9s %9s" crossing code dividing division \
    vout_dbv residue_db power_mw oxide_v out_ghz in_ghz ith_ma below_dbv]
foreach corner $crossings {
    puts [format "%-13s %5s %8s %8s %9s %9s %8s %8s %9s %9s %9s %9s" $corner \
        [figure $divide $corner trim_code] [figure $divide $corner dividing_codes] \
        [figure $divide $corner division] [figure $divide $corner vout_dbv] \
        [figure $divide $corner residue_db] [figure $divide $corner power_mw] \
        [figure $divide $corner oxide_v] [figure $core $corner out_peak_ghz] \
        [figure $core $corner in_dip_ghz] [figure $threshold $corner ith_rms_ma] \
        [figure $threshold $corner below_dbv]]
}
