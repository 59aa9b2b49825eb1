# Strap of Z3 from CORE to L3

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build strap_z3_core strap ranger::strap::draw
quit -noprompt
