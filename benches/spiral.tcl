# Spiral L and Q at a corner

source [file join [file dirname [file normalize [info script]]] .. sizing inductor.tcl]

# Run inductor2 at each spiral's drawn values at the corner and print L and Q
#
# rscale sets both TopMetal sheets to the specification's maximum for
# wcs, its minimum for bcs and its typical value for typ, each moved by
# its temperature coefficient from 27 C to SIGNOFF_TEMP. The turns'
# capacitance is the one that the extraction puts on the spiral's leads in
# the floorplan, with the model's own switched off. The header defines
# inductor2 through signoff's spice include, so the deck does not
# include it again.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [ranger::root]
    if {[catch {
        foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_RES SIGNOFF_TEMP} {
            if {![info exists env($name)]} {
                error "$name is not set"
            }
        }
        if {![string is double -strict $env(SIGNOFF_TEMP)]} {
            error "SIGNOFF_TEMP '$env(SIGNOFF_TEMP)' is not a temperature"
        }
        puts "spiral: reading $env(SIGNOFF_NETLIST)"
        set nets [inductor::floorplan_nets]
        set extracted [inductor::extracted_capacitance $env(SIGNOFF_NETLIST) $nets]
        set results [dict create]
        dict for {cell leads} $nets {
            set parameters [inductor::drawn [inductor::load [file join $root tests cases $cell.geom]]]
            set rscale [inductor::rscale $parameters $env(SIGNOFF_RES) $env(SIGNOFF_TEMP)]
            set shunt [dict get $extracted $cell]
            puts [format "spiral: running %s with rscale %.4f and %.4g pF from the extraction" $cell $rscale [expr {$shunt * 1e12}]]
            dict set results $cell [inductor::ac_run $env(SIGNOFF_DIR) $cell \
                [list $env(SIGNOFF_HEADER)] $parameters [dict create rscale $rscale cturns 0] $shunt]
        }
    } message]} {
        puts stderr "spiral: $message"
        exit 1
    }

    # Print the figures
    set q [dict create]
    dict for {cell result} $results {
        puts [format "l_2g4_nh_%s = %.4g" $cell [expr {[dict get $result l_2g4] * 1e9}]]
        puts [format "q_2g4_%s = %.4g" $cell [dict get $result q_2g4]]
        puts [format "l_4g8_nh_%s = %.4g" $cell [expr {[dict get $result l_4g8] * 1e9}]]
        puts [format "q_4g8_%s = %.4g" $cell [dict get $result q_4g8]]
        dict set q $cell [dict get $result q_2g4]
    }
    set least [inductor::least $q]
    puts "spiral: $least has the lowest Q at 2.4 GHz"
    puts [format "q_2g4_min = %.4g" [dict get $q $least]]
}
