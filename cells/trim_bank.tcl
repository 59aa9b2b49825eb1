# Trim bank at VARG, three binary-weighted MIM arrays with NMOS switches

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build trim_bank trim_bank ranger::trim::draw
quit -noprompt
