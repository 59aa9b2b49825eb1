# Spiral L3 of Z3, near 2.59 nH

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build spiral_l3 spiral ranger::spiral::draw
quit -noprompt
