# Study runs of the divider outside sign-off

source [file join [file dirname [file normalize [info script]]] .. sizing budgets.tcl]

namespace eval study {}

# Copy the netlists and the spiral models into a run folder
#
# A study may then edit its copy of a netlist without touching the
# project's.
proc study::folder {name} {
    set run [file join [ranger::root] build study $name]
    file delete -force $run
    file mkdir $run
    foreach part {netlists models} {
        file copy [file join [ranger::root] $part] [file join $run $part]
    }
    return $run
}

# Edit one netlist of a run folder by an exact replacement
proc study::edit {run netlist old new} {
    set path [file join $run netlists $netlist]
    set text [join [budgets::read_lines $path] \n]
    if {[string first $old $text] < 0} {
        error "$netlist has no '$old'"
    }
    set handle [open $path w]
    puts -nonewline $handle [string map [list $old $new] $text]
    close $handle
}

# Run a bench deck at a locked corner on the run folder's netlists
#
# budgets::bench_deck puts the header in front of the deck, as signoff
# does, and budgets::run_deck runs it and returns its figures.
proc study::run {run deck corner expected {vdd 1.2} {edits {}}} {
    set found {}
    foreach each [budgets::read_corners [file join [ranger::root] signoff pfd.limits.toml]] {
        if {[dict get $each name] eq $corner} {
            set found $each
        }
    }
    if {$found eq ""} {
        error "no locked corner $corner"
    }
    puts "study: running $deck at $corner, vdd $vdd, in $run"
    set text [budgets::bench_deck $found $vdd $deck [file join $run netlists] $edits]
    return [budgets::run_deck $run deck $text $expected]
}

# Figures of a signoff sim output by corner
#
# signoff sim prints one line a corner, "BENCH CORNER: name=value, ...".
# Every corner asked for must have its line, or the study stops.
proc study::sim_figures {bench output corners} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp "^$bench (\\S+): (.*)$" $line -> corner fields]} {
            continue
        }
        set values [dict create]
        foreach field [split $fields ,] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$} $field -> name value]} {
                dict set values $name $value
            }
        }
        dict set figures $corner $values
    }
    foreach corner $corners {
        if {![dict exists $figures $corner]} {
            error "signoff sim printed no line for $bench at $corner"
        }
    }
    return $figures
}

# Row lines of a signoff sim output that are not met
#
# signoff sim prints one line a row, "row NAME, met on the schematic: ...".
proc study::sim_misses {output} {
    set misses {}
    foreach line [split $output \n] {
        if {[string match "row *" $line] && ![string match "row *, met on the schematic:*" $line]} {
            lappend misses $line
        }
    }
    return $misses
}

# A number of a corner's figures, or an error that names it
proc study::number {figures corner name} {
    if {![dict exists $figures $corner $name]} {
        error "no $name at $corner"
    }
    set value [dict get $figures $corner $name]

    # Take plain decimal numbers only, since Tcl reads "nan" and "inf" as doubles
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name at $corner is not a number: $value"
    }
    return $value
}

# Corners where division is weakest
#
# That is the corner of lowest vout_dbv, the first on a tie, and every
# corner where the controller chose the code farthest from code 4, in
# the order given. The controller does not report how many codes
# divided, so its choice stands for the trim range left.
proc study::weakest {divide corners} {
    set lowest ""
    set farthest ""
    foreach corner $corners {
        set output [study::number $divide $corner vout_dbv]
        set distance [expr {abs([study::number $divide $corner trim_code] - 4)}]
        if {$lowest eq "" || $output < [study::number $divide $lowest vout_dbv]} {
            set lowest $corner
        }
        if {$farthest eq "" || $distance > $farthest} {
            set farthest $distance
        }
    }
    set weakest [list $lowest]
    foreach corner $corners {
        set distance [expr {abs([study::number $divide $corner trim_code] - 4)}]
        if {$distance == $farthest && $corner ni $weakest} {
            lappend weakest $corner
        }
    }
    return $weakest
}
