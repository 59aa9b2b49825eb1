# Spiral L1 of Z1, near 2.65 nH

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build spiral_l1 spiral ranger::spiral::draw
quit -noprompt
