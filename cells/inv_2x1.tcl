# Unit inverter

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build inv_2x1 inverter ranger::mos::draw_inverter
quit -noprompt
