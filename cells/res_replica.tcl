# Replica feed resistor

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build res_replica res ranger::res::draw
quit -noprompt
