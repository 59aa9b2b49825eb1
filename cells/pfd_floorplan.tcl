# Floorplan of the four spirals

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
ranger::build pfd_floorplan floorplan ranger::floorplan::draw
quit -noprompt
