# Pump current check

source [file join [file dirname [file normalize [info script]]] study.tcl]

# Put a 0 V source in series with Cdc1 in the study's netlist
set run [study::folder pump_current]
study::edit $run cap_cdc1.spice \
    "XC1 PLUS MINUS cap_cmim" \
    "Vsense PLUS SENSE 0\nXC1 SENSE MINUS cap_cmim"

# Run the tile at tt and compare the two currents
set names {from_voltage_ma from_source_ma difference_pct}
set figures [study::run $run runs/pump_current.sp tt $names]
foreach name $names {
    puts [format "%s = %.4g" $name [dict get $figures $name]]
}
