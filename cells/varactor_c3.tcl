# Core varactor

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build varactor_c3 varactor ranger::varactor::draw
quit -noprompt
