# Output tank capacitor Cout, one MIM unit

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build cap_cout cap ranger::cap::draw
quit -noprompt
