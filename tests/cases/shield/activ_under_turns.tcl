# Planted shield case: Activ under the turn metal

source [file join [file dirname [file normalize [info script]]] plant.tcl]

# Add a 1 um square under the outer turn's right side
plant::spiral activ_under_turns small.geom {
    lassign [lindex [dict get $places rings] 0] ao bo ai bi
    ranger::extra_box 1 0 [expr {$ai + 1.0}] -0.5 [expr {$ai + 2.0}] 0.5
}
quit -noprompt
