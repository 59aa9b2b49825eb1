# Spiral Lout of the output tank, near 1.1 nH

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build spiral_lout spiral ranger::spiral::draw
quit -noprompt
