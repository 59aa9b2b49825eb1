# PMOS, eight fingers of 4 um

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build pmos_8x4 mos ranger::mos::draw
quit -noprompt
