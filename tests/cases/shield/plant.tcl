# Planted shield cases

source [file join [file dirname [file normalize [info script]]] .. .. .. lib ranger.tcl]

namespace eval plant {
    variable folder [file dirname [file normalize [info script]]]
}

# Draw a spiral cell from a geometry file of this folder, then plant a fault in it
#
# The body runs after the library has drawn the spiral and its shield,
# with places, the spiral's frame, and x0, y0, x1 and y1, its IND box,
# set. The cell goes to the build folder that RANGER_BUILD names.
proc plant::spiral {name file body} {
    variable folder
    ranger::step {
        set geometry [ranger::geometry::read [file join $folder $file]]
        file delete [file join [ranger::build_folder] mag $name.mag]
        puts "cell $name: drawing the spiral of $file with a planted fault"
        load $name -silent
        ranger::spiral::draw $geometry
        dict with geometry {}
        set places [ranger::spiral::frame $outer $width $spacing $turns]
        lassign [dict get $places ind] x0 y0 x1 y1
        eval $body
        ranger::save_cell $name
    }
}
