# Agreement figures of the spiral models

source [file join [file dirname [file normalize [info script]]] .. sizing inductor.tcl]

# Print each spiral's formula agreement and the worst model-to-extraction capacitance difference
#
# The agreement is that of the modified Wheeler and current-sheet
# formulas. The capacitance difference compares the committed model's
# cox with all the capacitance on the spiral's net in the extracted
# floorplan, in percent of the extracted value.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [ranger::root]
    if {[catch {
        if {![info exists env(SIGNOFF_NETLIST)]} {
            error "SIGNOFF_NETLIST is not set"
        }
        puts "inductors: reading $env(SIGNOFF_NETLIST)"
        set nets [inductor::floorplan_nets]
        set extracted [inductor::extracted_capacitance $env(SIGNOFF_NETLIST) [dict values $nets]]
        set agreement [dict create]
        set difference [dict create]
        dict for {cell net} $nets {
            set geometry [inductor::load [file join $root tests cases $cell.geom]]
            dict with geometry {}
            set wheeler [inductor::wheeler $outer $width $spacing $turns]
            set sheet [inductor::current_sheet $outer $width $spacing $turns]
            dict set agreement $cell [inductor::agreement $wheeler $sheet]

            # Compare the model's cox with the net's extracted capacitance
            set cox [inductor::model_cox [file join $root models $cell.spice]]
            set total [dict get $extracted $net]
            dict set difference $cell [expr {100.0 * abs($cox - $total) / $total}]
            puts [format "inductors: %s on net %s, model cox %.4g pF, extracted %.4g pF" \
                $cell $net [expr {$cox * 1e12}] [expr {$total * 1e12}]]
        }
    } message]} {
        puts stderr "inductors: $message"
        exit 1
    }

    # Print the figures
    dict for {cell value} $agreement {
        puts [format "agreement_pct_%s = %.4g" $cell $value]
    }
    set worst [inductor::worst $agreement]
    puts "inductors: $worst agrees least"
    puts [format "agreement_pct = %.4g" [dict get $agreement $worst]]
    set worst [inductor::worst $difference]
    puts "inductors: $worst differs most in capacitance"
    puts [format "cap_agreement_pct = %.4g" [dict get $difference $worst]]
}
