# Tank capacitor C2 of Z2, one MIM unit

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build cap_c2 cap ranger::cap::draw
quit -noprompt
