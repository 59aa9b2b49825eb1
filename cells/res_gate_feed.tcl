# Gate bias feed resistor of M3

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build res_gate_feed res ranger::res::draw
quit -noprompt
