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
