# Ranger primitive library

namespace eval ranger {
    variable here [file dirname [file normalize [info script]]]
}

# Project root, one folder above lib
proc ranger::root {} {
    variable here
    return [file dirname $here]
}

# Build folder, build under the root unless RANGER_BUILD names another
#
# The tests draw their planted cells into folders of their own, apart
# from the library's cells.
proc ranger::build_folder {} {
    global env
    if {[info exists env(RANGER_BUILD)] && $env(RANGER_BUILD) ne ""} {
        return [file normalize $env(RANGER_BUILD)]
    }
    return [file join [root] build]
}

# Load the families
foreach part {paint geometry guard mos varactor cap trim res strap shield spiral floorplan tank} {
    source [file join $ranger::here $part.tcl]
}

# Text of a file, or an error that names it and what it should hold
proc ranger::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no $what"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read a SPICE number with an optional scale suffix, in SI units
#
# Letters after the scale are ignored, as SPICE does, so 0.3p and 0.3pF
# are both 0.3e-12.
proc ranger::spice_number {text} {
    if {![regexp -nocase {^([+-]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text \
            -> number mantissa exponent scale]} {
        error "'$text' is not a number"
    }
    set factors {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set factor 1.0
    if {$scale ne ""} {
        set factor [dict get $factors [string tolower $scale]]
    }
    return [expr {double($number) * $factor}]
}

# Run a build step and leave Magic with status 1 on any error
#
# Magic reports an error in a script it was started with and then
# exits with status 0, so each step catches its own errors.
proc ranger::step {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
}

# Draw one cell from its geometry file and save it
#
# The geometry file is tests/cases/NAME.geom. A stale view of the same
# name is deleted first, because Magic would otherwise load it.
proc ranger::build {name family draw} {
    step {
        set path [file join [root] tests cases $name.geom]
        set geometry [geometry::read $path]
        if {[dict get $geometry family] ne $family} {
            error "$path: family: '[dict get $geometry family]' where cell $name draws $family"
        }
        set view [file join [build_folder] mag $name.mag]
        file delete $view
        puts "cell $name: drawing the $family from [file join tests cases $name.geom]"
        load $name -silent
        $draw $geometry
        save_cell $name
    }
}
