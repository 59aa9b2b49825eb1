# Cell export to GDS and LEF

source [file join [file dirname [file normalize [info script]]] ranger.tcl]

ranger::step {
    set name $env(RANGER_CELL)
    set build [ranger::build_folder]

    # Load the drawn cell
    set view [file join $build mag $name.mag]
    if {![file isfile $view]} {
        error "$view: no drawn cell"
    }
    load [file rootname $view] -silent
    select top cell

    # Fix the seed so that a rebuild writes the same GDS
    random seed 1

    # Write the GDS
    file mkdir [file join $build gds] [file join $build lef]
    gds write [file join $build gds $name.gds]
    puts "cell $name: GDS written"

    # Write the LEF, with only the labelled areas as pins
    #
    # Without -pinonly Magic writes one pin for a net, which leaves a
    # spiral's LB, joined to LA through the turns, with no pin. With -hide
    # each layer's obstruction covers the cell less the room round its
    # pins, in a few rectangles, where it would otherwise list every shield
    # finger and fill square. A filled tile gets no LEF, since it is no
    # block to place and the export step adds its fill after Magic.
    set lef [file join $build lef $name.lef]
    file delete $lef
    if {![file exists [file join $build mag $name.fill]]} {
        lef write $lef -hide -pinonly
        puts "cell $name: LEF written"
    }
}
quit -noprompt
