# Output tank, spiral_lout on M3's drain

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build tank_lout tank ranger::tank::draw
quit -noprompt
