# Geometry file reader

namespace eval ranger::geometry {
    # Keys of each family, filled in by the family files
    variable families [dict create]

    # Manufacturing grid in micrometres (SG13G2 Layout Rules, section 3)
    variable grid 0.005
}

# Declare a family: its keys and an optional check across keys
#
# Each key takes a spec dict with kind (um, count, turns, choice or
# cell) and optional min, max and choices, each with the rule that sets
# it. A cell names another geometry file under tests/cases, of the
# family that the spec's family names.
proc ranger::geometry::family {name keys {check {}}} {
    variable families
    dict set families $name [dict create keys $keys check $check]
}

# Stop with the file, the key and the rule
proc ranger::geometry::fail {path key message {rule {}}} {
    set text "$path: $key: $message"
    if {$rule ne ""} {
        append text " ($rule)"
    }
    return -code error -errorcode {RANGER GEOMETRY} $text
}

# Check one value against its spec and return it as a number
proc ranger::geometry::value {path key spec text} {
    variable grid
    set kind [dict get $spec kind]

    # Check choices
    if {$kind eq "choice"} {
        lassign [dict get $spec choices] allowed rule
        if {$text ni $allowed} {
            fail $path $key "'$text' is not one of [join $allowed {, }]" $rule
        }
        return $text
    }

    # Check a named cell's geometry file
    if {$kind eq "cell"} {
        set family [dict get $spec family]
        if {![regexp {^[a-z][a-z0-9_]*$} $text]} {
            fail $path $key "'$text' is not a cell name"
        }
        set other [file join [file dirname $path] $text.geom]
        if {[catch {read $other} geometry]} {
            fail $path $key "cell $text does not read: $geometry"
        }
        if {[dict get $geometry family] ne $family} {
            fail $path $key "cell $text is a [dict get $geometry family], not a $family"
        }
        return $text
    }

    # Check the number's form
    if {$kind eq "count"} {
        if {![string is entier -strict $text]} {
            fail $path $key "'$text' is not a whole number"
        }
        set number [expr {wide($text)}]
    } elseif {$kind eq "um"} {
        if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
            fail $path $key "'$text' is not a length in micrometres"
        }
        set number [expr {double($text)}]
        set steps [expr {$number / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            fail $path $key "$text um is off the $grid um grid" "manufacturing grid"
        }
    } elseif {$kind eq "turns"} {
        if {![regexp {^[0-9]+(\.[05]0*)?$} $text]} {
            fail $path $key "'$text' is not a count of turns in steps of 0.5"
        }
        set number [expr {double($text)}]
    } else {
        error "geometry spec for $key has unknown kind $kind"
    }

    # Check bounds
    if {[dict exists $spec min]} {
        lassign [dict get $spec min] low rule
        if {$number < $low - 1e-9} {
            fail $path $key "$text is under the minimum $low" $rule
        }
    }
    if {[dict exists $spec max]} {
        lassign [dict get $spec max] high rule
        if {$number > $high + 1e-9} {
            fail $path $key "$text is over the maximum $high" $rule
        }
    }
    return $number
}

# Read a geometry file into a checked dict
proc ranger::geometry::read {path} {
    variable families

    # Read the text without evaluating it
    if {![file isfile $path] || ![file readable $path]} {
        fail $path file "cannot be read"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    # Drop whole-line comments
    set body {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} {
            continue
        }
        append body $line \n
    }

    # Parse the dict literal
    if {[catch {llength $body} count]} {
        fail $path file "garbled: not a Tcl dict literal ($count)"
    }
    if {$count == 0} {
        fail $path file "garbled: empty"
    }
    if {$count % 2} {
        fail $path file "garbled: $count words, not key and value pairs"
    }
    set raw [dict create]
    foreach {key text} $body {
        if {[dict exists $raw $key]} {
            fail $path $key "given twice"
        }
        if {[llength $text] != 1 || $text eq ""} {
            fail $path $key "garbled value '$text'"
        }
        dict set raw $key $text
    }

    # Look up the family
    if {![dict exists $raw family]} {
        fail $path family "missing"
    }
    set name [dict get $raw family]
    if {![dict exists $families $name]} {
        fail $path family "unknown family '$name'"
    }
    set keys [dict get $families $name keys]

    # Refuse unknown and missing keys
    foreach key [dict keys $raw] {
        if {$key ne "family" && ![dict exists $keys $key]} {
            fail $path $key "unknown key for family $name"
        }
    }
    foreach key [dict keys $keys] {
        if {![dict exists $raw $key]} {
            fail $path $key "missing"
        }
    }

    # Check every value
    set geometry [dict create family $name file $path]
    dict for {key spec} $keys {
        dict set geometry $key [value $path $key $spec [dict get $raw $key]]
    }

    # Check rules that join several keys
    set check [dict get $families $name check]
    if {$check ne ""} {
        $check $path $geometry
    }
    return $geometry
}
