# Gate bias resistor Rbias of M3

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build res_rbias res ranger::res::draw
quit -noprompt
