# Planted shield case: none, the fine shield as drawn

source [file join [file dirname [file normalize [info script]]] plant.tcl]
plant::spiral fine_clean fine.geom {}
quit -noprompt
