# Planted shield case: a closed Metal1 loop round the spiral

source [file join [file dirname [file normalize [info script]]] plant.tcl]

# Close the cut in the tie strip's left side, which lies half a pitch above the centre
plant::spiral closed_loop small.geom {
    set centre [expr {($shield_finger + $shield_slot) / 2.0}]
    ranger::rect metal1 [expr {$x0 + 0.5}] [expr {$centre - 1.0}] [expr {$x0 + 2.6}] [expr {$centre + 1.0}]
}
quit -noprompt
