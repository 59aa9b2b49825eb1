# Spiral L2 of Z2, near 0.954 nH

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build spiral_l2 spiral ranger::spiral::draw
quit -noprompt
