# Guarded group of four PMOS

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build guard_pmos guard ranger::guard::draw
quit -noprompt
