# Pump coupling capacitor Cdc1, one MIM unit

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build cap_cdc1 cap ranger::cap::draw
quit -noprompt
