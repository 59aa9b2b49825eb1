# Cell extraction with capacitance

source [file join [file dirname [file normalize [info script]]] ranger.tcl]

ranger::step {
    set name $env(RANGER_CELL)
    set gds [file normalize $env(RANGER_GDS)]
    set netlist [file normalize $env(RANGER_NETLIST)]

    # Read the GDS and load its cell
    if {![file isfile $gds]} {
        error "$gds: no GDS"
    }
    gds read $gds
    if {[cellname list exists $name] eq "0"} {
        error "$gds: no cell $name"
    }
    load $name -silent
    select top cell
    expand

    # Write the .ext files beside the netlist
    #
    # Magic names them after the cell, so a cell's full and cut copies
    # are extracted into folders of their own.
    file mkdir [file dirname $netlist]
    cd [file dirname $netlist]

    # Extract the capacitance without the resistance
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    # Write one flat subcircuit with every capacitance
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    file delete $netlist
    ext2spice -o $netlist
    if {![file isfile $netlist]} {
        error "$netlist: ext2spice wrote no netlist"
    }
    puts "cell $name: extracted [file tail $gds] into $netlist"
}
quit -noprompt
