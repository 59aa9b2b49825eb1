# Spiral model figures

source [file join [file dirname [file normalize [info script]]] .. sizing inductor.tcl]

# Print each spiral's formula agreement, L and Q, and the worst capacitance difference
#
# The agreement is that of the modified Wheeler and current-sheet
# formulas. L and Q come from inductor2 at the spiral's drawn w, s, d
# and nr_r, typical sheets, with the turns' capacitance in. The
# capacitance difference compares the model's capacitance to the shield
# with all the capacitance on the spiral's two lead nets in the extracted
# floorplan, in percent of the extracted value.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [ranger::root]
    if {[catch {
        if {![info exists env(SIGNOFF_NETLIST)]} {
            error "SIGNOFF_NETLIST is not set"
        }
        puts "inductors: reading $env(SIGNOFF_NETLIST)"
        set nets [inductor::floorplan_nets]
        set extracted [inductor::extracted_capacitance $env(SIGNOFF_NETLIST) $nets]
        set agreement [dict create]
        set difference [dict create]
        set figures {}
        dict for {cell leads} $nets {
            set parameters [inductor::drawn [inductor::load [file join $root tests cases $cell.geom]]]
            set values [inductor::evaluate $parameters]

            # Compare the two formulas
            set wheeler [dict get $values inductance]
            dict set agreement $cell [inductor::agreement $wheeler [inductor::current_sheet $parameters]]

            # Take L and Q at both frequencies
            foreach frequency $inductor::frequencies key {2g4 4g8} {
                lappend figures [format "l_%s_nh_%s = %.4g" $key $cell [expr {[inductor::inductance_at $values $frequency] * 1e9}]]
                lappend figures [format "q_%s_%s = %.4g" $key $cell [inductor::quality $values $frequency]]
            }

            # Compare the model's capacitance with the net's extracted capacitance
            set model [dict get $values shield_capacitance]
            set total [dict get $extracted $cell]
            dict set difference $cell [expr {100.0 * abs($model - $total) / $total}]
            lappend figures [format "cap_model_pf_%s = %.4g" $cell [expr {$model * 1e12}]]
            lappend figures [format "cap_magic_pf_%s = %.4g" $cell [expr {$total * 1e12}]]
            puts [format "inductors: %s on nets %s, model %.4g pF, extracted %.4g pF" \
                $cell [join $leads {, }] [expr {$model * 1e12}] [expr {$total * 1e12}]]
        }
    } message]} {
        puts stderr "inductors: $message"
        exit 1
    }

    # Print the figures
    dict for {cell value} $agreement {
        puts [format "agreement_pct_%s = %.4g" $cell $value]
    }
    puts [join $figures \n]
    set worst [inductor::worst $agreement]
    puts "inductors: $worst agrees least"
    puts [format "agreement_pct = %.4g" [dict get $agreement $worst]]
    set worst [inductor::worst $difference]
    puts "inductors: $worst differs most in capacitance"
    puts [format "cap_agreement_pct = %.4g" [dict get $difference $worst]]
}
