# Guarded group of four NMOS

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build guard_nmos guard ranger::guard::draw
quit -noprompt
