# NMOS, eight fingers of 2 um

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build nmos_8x2 mos ranger::mos::draw
quit -noprompt
