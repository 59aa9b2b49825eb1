# Planted shield case: none, the small spiral as drawn

source [file join [file dirname [file normalize [info script]]] plant.tcl]
plant::spiral clean small.geom {}
quit -noprompt
