# Output coupling capacitor Cdc2, one MIM unit

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build cap_cdc2 cap ranger::cap::draw
quit -noprompt
