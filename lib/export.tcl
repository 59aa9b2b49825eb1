# Cell export to GDS and LEF

source [file join [file dirname [file normalize [info script]]] ranger.tcl]

ranger::step {
    set name $env(RANGER_CELL)
    set build [file join [ranger::root] build]

    # Load the drawn cell
    set view [file join $build mag $name.mag]
    if {![file isfile $view]} {
        error "$view: no drawn cell"
    }
    load [file rootname $view] -silent
    select top cell

    # Fix the seed so that a rebuild writes the same GDS
    random seed 1

    # Write GDS and LEF
    file mkdir [file join $build gds] [file join $build lef]
    gds write [file join $build gds $name.gds]
    lef write [file join $build lef $name.lef]
    puts "cell $name: GDS and LEF written"
}
quit -noprompt
