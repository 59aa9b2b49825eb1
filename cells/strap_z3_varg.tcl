# Strap of Z3 from L3 to VARG

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build strap_z3_varg strap ranger::strap::draw
quit -noprompt
