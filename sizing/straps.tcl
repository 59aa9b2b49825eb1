# Strap sizing

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]

namespace eval sizing {
    # Resistance of one cut in ohm, typical and maximum
    # (SG13G2 Process Specification, section 2.14)
    variable strap_cut {
        via1    {9.0 20.0}
        via2    {9.0 20.0}
        via3    {9.0 20.0}
        via4    {9.0 20.0}
        topvia1 {2.2 4.0}
        topvia2 {1.1 2.2}
    }

    # TopMetal2 sheet resistance in ohm a square, typical and maximum
    # (SG13G2 Process Specification, section 2.13)
    variable strap_sheet {0.011 0.0145}

    # TopMetal2 run of each strap beyond its footprint, in um
    variable strap_run 20.0

    # The pair of straps in Z3 may take this fraction of the least r_stop
    variable strap_share 0.25

    # Straps of Z3 and their bottom metals
    variable straps {strap_z3_core metal1 strap_z3_varg metal3}

    # Most rows of TopVia2 that the height search tries
    variable strap_rows 100
}

# r_stop of each corner from strapsweep's recorded output, in ohm
#
# A record is a line "strapsweep CORNER: key=value, ..." that holds
# r_stop_ohm once. signoff sim's own lines, which begin "row " or
# "Not a sign-off", are passed over, and any other line is refused.
proc sizing::read_strapsweep {path} {
    set text [ranger::read_text $path "strapsweep record"]
    set stops [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]

        # Pass over comments, blank lines and signoff's own lines
        if {$line eq "" || [string match "#*" $line] || [string match "row *" $line]
                || [string match "Not a sign-off*" $line]} {
            continue
        }

        # Read one corner's record
        if {![regexp {^strapsweep ([a-z][a-z0-9_]*): (.+)$} $line -> corner fields]} {
            error "$path: line $number is garbled: '$line'"
        }
        set values [dict create]
        foreach field [split [string map {", " \x00} $fields] \x00] {
            if {![regexp {^\s*([a-z_]+)=(\S+)\s*$} $field -> key value] || [dict exists $values $key]} {
                error "$path: line $number is garbled at '[string trim $field]'"
            }
            dict set values $key $value
        }
        if {![dict exists $values r_stop_ohm]} {
            error "$path: line $number has no r_stop_ohm"
        }
        set stop [dict get $values r_stop_ohm]
        if {![string is double -strict $stop] || $stop <= 0} {
            error "$path: line $number: r_stop_ohm '$stop' is not a positive number"
        }
        if {[dict exists $stops $corner]} {
            error "$path: line $number: corner $corner is given twice"
        }
        dict set stops $corner $stop
    }
    if {[dict size $stops] == 0} {
        error "$path: no strapsweep record"
    }
    return $stops
}

# Resistance of a strap in ohm at typical or maximum values
#
# The sum over the via layers with cuts of one cut's resistance over
# the count, and TopMetal2's sheet over the run's squares. counts is a
# dict of via key to cuts, and level is typical or maximum.
proc sizing::strap_resistance {counts length width level} {
    variable strap_cut
    variable strap_sheet
    set index [dict get {typical 0 maximum 1} $level]
    set total 0.0
    dict for {key count} $counts {
        if {$count > 0} {
            set total [expr {$total + [lindex [dict get $strap_cut $key] $index] / double($count)}]
        }
    }
    return [expr {$total + [lindex $strap_sheet $index] * $length / $width}]
}

# Cuts of each via layer that fill a footprint above a bottom metal
proc sizing::strap_counts {bottom width height} {
    lassign [ranger::strap::layers $bottom] below above
    set counts [dict create]
    dict for {key via} $ranger::strap::vias {
        dict set counts $key [expr {$key in $above ? [ranger::strap::capacity $key $width $height] : 0}]
    }
    return $counts
}

# Size both straps of Z3 against the least r_stop
#
# The pair must stay at or under that fraction of the least r_stop at
# the maximum resistances. Every strap takes L3's trace width and the
# same height, the smallest that holds whole rows of TopVia2 and meets
# the limit with every via layer filled.
proc sizing::size_straps {stops width} {
    variable straps
    variable strap_run
    variable strap_share
    variable strap_rows
    set least [tcl::mathfunc::min {*}[dict values $stops]]
    set limit [expr {$strap_share * $least}]
    set via [dict get $ranger::strap::vias topvia2]
    set pitch [expr {[dict get $via cut] + [dict get $via space]}]
    for {set rows 1} {$rows <= $strap_rows} {incr rows} {
        set height [ranger::snap [expr {2 * [dict get $via enclosure] + [dict get $via cut] + ($rows - 1) * $pitch}]]
        set result [dict create stops $stops least $least limit $limit width $width \
            height $height length $strap_run rows $rows cells {}]
        set pair 0.0
        set usual 0.0
        foreach {name bottom} $straps {
            set counts [strap_counts $bottom $width $height]
            set typical [strap_resistance $counts $strap_run $width typical]
            set maximum [strap_resistance $counts $strap_run $width maximum]
            dict set result cells $name [dict create bottom $bottom counts $counts typical $typical maximum $maximum]
            set pair [expr {$pair + $maximum}]
            set usual [expr {$usual + $typical}]
        }
        if {$pair <= $limit} {
            dict set result maximum $pair
            dict set result typical $usual
            return $result
        }
    }
    error "no strap pair of $width um with up to $strap_rows rows of TopVia2 meets [format %.4f $limit] ohm"
}

# Size the straps from the recorded sweep and L3's geometry file
proc sizing::straps {record spiral} {
    set stops [read_strapsweep $record]
    set width [dict get [ranger::geometry::read $spiral] width]
    return [size_straps $stops $width]
}
