# Planted shield case: a missing finger in a fine shield

source [file join [file dirname [file normalize [info script]]] plant.tcl]

# Erase the right sector's finger on its axis, from the centre to the tie strip
#
# The strip's Metal1 lies 0.5 to 2.6 um inside the IND edge, so the
# erased box stops at its inner edge.
plant::spiral fine_missing_finger fine.geom {
    ranger::clear metal1 0.0 -0.5 [expr {$x1 - 2.6}] 0.5
}
quit -noprompt
