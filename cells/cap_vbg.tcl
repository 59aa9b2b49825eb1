# Gate bias bypass capacitor of M3, one MIM unit

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build cap_vbg cap ranger::cap::draw
quit -noprompt
