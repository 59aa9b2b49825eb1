# VVAR bypass capacitor, a 2 by 2 array of MIM units

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build cap_bypass cap ranger::cap::draw
quit -noprompt
