# Planted shield case: the shield cut off from VSS

source [file join [file dirname [file normalize [info script]]] plant.tcl]

# Take the VSS pins off the tie strip and put VSS on a pad of its own left of IND
plant::spiral floating_shield small.geom {
    box values {*}[ranger::place [expr {$x0 - 1.0}] [expr {$y0 - 1.0}] [expr {$x1 + 1.0}] [expr {$y1 + 1.0}]]
    erase labels
    ranger::pin LA metal7 {*}[ranger::spiral::lead_pin [dict get $places la]] 1
    ranger::pin LB metal7 {*}[ranger::spiral::lead_pin [dict get $places lb]] 2
    ranger::rect metal1 [expr {$x0 - 12.0}] -5.0 [expr {$x0 - 2.0}] 5.0
    ranger::pin VSS metal1 [expr {$x0 - 12.0}] -5.0 [expr {$x0 - 2.0}] 5.0 3 ground
}
quit -noprompt
