# Tank capacitor C1 of Z1, one MIM unit

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build cap_c1 cap ranger::cap::draw
quit -noprompt
