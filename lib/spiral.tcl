# Spiral family

namespace eval ranger::spiral {
    namespace path ::ranger

    # IND margin around the turns, and lead length beyond the IND edge
    variable margin 6.0
    variable lead 5.0

    # TopMetal1 clearance around the underpass where TopMetal1 runs in parallel (TM1.b)
    variable tm1_space 1.64

    # TopMetal1 and TopMetal2 enclosure of a TopVia2 (TV2.c, TV2.d)
    variable via_enclosure 0.5
}

# Keys of an octagonal spiral with its shield
#
# A 45-degree side lies on the 5 nm grid only to within 7 nm, and the
# drawing gives that loss to the trace, never to the gap, so the trace
# width keeps 10 nm above TM2.a.
ranger::geometry::family spiral {
    outer         {kind um min {20.0 {a spiral of at least 20 um across}}}
    width         {kind um min {2.01 {TM2.a, with 10 nm for the 45-degree sides}} max {30.0 {Slt.c, for the leads outside IND}}}
    spacing       {kind um min {2.0 {TM2.b}}}
    turns         {kind turns min {2.0 {two turns, the count that the kit's LVS deck reads}} max {2.0 {two turns, the count that the kit's LVS deck reads}}}
    shield_finger {kind um min {0.30 {Cnt.a and Cnt.d: a contact at the finger end}} max {5.0 {GatPoly fingers as narrow as the slots}}}
    shield_slot   {kind um min {3.2 {AFil.a1 and AFil.c: a 1 um Activ:filler strip 1.1 um from each finger}} max {7.2 {AFil.a and AFil.c: a 5 um strip at most}}}
} ranger::spiral::check

# Check the rules that join several keys
proc ranger::spiral::check {path geometry} {
    dict with geometry {}

    # Keep every axis side's edges on the 5 nm grid
    foreach key {outer width spacing} {
        set steps [expr {[dict get $geometry $key] / 0.01}]
        if {abs($steps - round($steps)) > 1e-6} {
            ranger::geometry::fail $path $key "[dict get $geometry $key] um is off the 10 nm grid" \
                "half of it sets an edge on the 5 nm grid"
        }
    }

    # Leave room inside for the inner pad and the shield opening
    set inner [inner_diameter $outer $width $spacing $turns]
    if {$inner < 4 * $width} {
        ranger::geometry::fail $path turns \
            "leave an inner diameter of [format %.2f $inner] um, under 4 widths" \
            "room for the inner TopVia2 pad and the shield opening"
    }
}

# Inner diameter by the usual count of n turns (Mohan et al.)
proc ranger::spiral::inner_diameter {outer width spacing turns} {
    return [expr {$outer - 2 * $turns * $width - 2 * ($turns - 1) * $spacing}]
}

# Apothem of the centre line on each eighth of a turn
#
# Side 0 is the first half of the bottom side of turn 0, and side 8k + j
# is side j of turn k, counted anticlockwise. Each turn is a regular
# octagon one pitch inside the last, and the step between turns lies on
# its bottom-left diagonal (side 7), half a pitch in. The last side is
# the top side where the spiral ends.
proc ranger::spiral::apothems {outer width spacing turns} {
    set pitch [expr {$width + $spacing}]
    set start [expr {($outer - $width) / 2.0}]
    set apothems {}
    for {set i 0} {$i <= round(8 * $turns)} {incr i} {
        set turn [expr {$i / 8}]
        set value [expr {$start - $turn * $pitch}]
        if {$i % 8 == 7} {
            set value [expr {$value - $pitch / 2.0}]
        }
        lappend apothems $value
    }
    return $apothems
}

# Round a diagonal's offset to the grid, outward or inward
proc ranger::spiral::round_diagonal {value outward} {
    set steps [expr {$value / 0.005}]
    set steps [expr {$outward ? ceil($steps - 1e-9) : floor($steps + 1e-9)}]
    return [format %.3f [expr {$steps * 0.005}]]
}

# Points of a path at the given offset from the centre line
#
# An axis side lies at coordinate a and a diagonal side on x + y = b in
# its own quadrant, with a and b both on the grid, so that every vertex
# lies on the grid and every diagonal edge is at exactly 45 degrees. A
# diagonal is rounded towards the centre line, which narrows the trace
# and never the gap.
proc ranger::spiral::path {apothems offset} {
    set a {}
    set b {}
    foreach apothem $apothems {
        lappend a [snap [expr {$apothem + $offset}]]
        lappend b [round_diagonal [expr {($apothem + $offset) * sqrt(2.0)}] [expr {$offset < 0}]]
    }

    # Start at the bottom centre and walk anticlockwise
    set points [list 0 [expr {-[lindex $a 0]}]]
    set last [expr {[llength $apothems] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set j [expr {$i + 1}]
        set ai [lindex $a $i]
        set aj [lindex $a $j]
        set bi [lindex $b $i]
        set bj [lindex $b $j]
        switch [expr {$i % 8}] {
            0 {lappend points [expr {$bj - $ai}] [expr {-$ai}]}
            1 {lappend points $aj [expr {$aj - $bi}]}
            2 {lappend points $ai [expr {$bj - $ai}]}
            3 {lappend points [expr {$bi - $aj}] $aj}
            4 {lappend points [expr {$ai - $bj}] $ai}
            5 {lappend points [expr {-$aj}] [expr {$bi - $aj}]}
            6 {lappend points [expr {-$ai}] [expr {$ai - $bj}]}
            7 {lappend points [expr {$aj - $bi}] [expr {-$aj}]}
        }
    }

    # End at the top centre
    lappend points 0 [lindex $a $last]
    set snapped {}
    foreach value $points {
        lappend snapped [snap $value]
    }
    return $snapped
}

# Outline of the whole trace as one polygon
proc ranger::spiral::outline {outer width spacing turns} {
    set apothems [apothems $outer $width $spacing $turns]
    set half [expr {$width / 2.0}]
    set outside [path $apothems $half]
    set inside [path $apothems [expr {-$half}]]
    set back {}
    foreach {x y} $inside {
        set back [linsert $back 0 $x $y]
    }
    return [concat $outside $back]
}

# Length of a path of points
proc ranger::spiral::path_length {points} {
    set total 0.0
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        set total [expr {$total + hypot($x1 - $x0, $y1 - $y0)}]
    }
    return $total
}

# Centre line of the turns, from LA's end to the inner end
proc ranger::spiral::centre_line {outer width spacing turns} {
    return [path [apothems $outer $width $spacing $turns] 0]
}

# Places of the pads, the IND box, the leads and the crossings
#
# The underpass runs on TopMetal1 from the inner end up to a pad one
# pitch outside the outer turn, crossing every turn on the way.
proc ranger::spiral::frame {outer width spacing turns} {
    variable margin
    variable lead
    set apothems [apothems $outer $width $spacing $turns]
    set pitch [expr {$width + $spacing}]
    set half [expr {$width / 2.0}]
    set inner_y [snap [lindex $apothems end]]
    set exit_y [snap [expr {[lindex $apothems 0] + $pitch}]]
    set ind [list [expr {-$outer / 2.0 - $margin}] [expr {-$outer / 2.0 - $margin}] \
                  [expr {$outer / 2.0 + $margin}] [expr {$exit_y + $half + $margin}]]
    lassign $ind x0 y0 x1 y1
    return [dict create \
        inner_y $inner_y \
        exit_y $exit_y \
        ind $ind \
        crossings [expr {int(floor($turns))}] \
        la [list [expr {-$half}] [expr {$y0 - $lead}] $half [expr {-[lindex $apothems 0]}]] \
        lb [list [expr {-$half}] $exit_y $half [expr {$y1 + $lead}]] \
        opening [expr {([lindex $apothems end] - $half - $spacing) / sqrt(2.0)}]]
}

# Lengths of the conductor between the IND edges, in micrometres
#
# The turns run on TopMetal2 (and TopMetal1 where parallel), the
# underpass on TopMetal1, and each lead on TopMetal2 from the IND edge
# to the turn or pad it joins.
proc ranger::spiral::lengths {outer width spacing turns} {
    set places [frame $outer $width $spacing $turns]
    lassign [dict get $places ind] x0 y0 x1 y1
    set apothems [apothems $outer $width $spacing $turns]
    return [dict create \
        turns [path_length [centre_line $outer $width $spacing $turns]] \
        underpass [expr {[dict get $places exit_y] - [dict get $places inner_y]}] \
        leads [expr {(-[lindex $apothems 0] - $y0) + ($y1 - [dict get $places exit_y])}]]
}

# Draw a spiral cell with ports LA, LB and VSS
#
# LA leaves the outer turn at the bottom. The inner end drops through
# TopVia2 to a TopMetal1 underpass that crosses the turns upwards and
# rises again outside them, where LB leaves at the top. The shield lies
# under the whole IND area but its centre opening.
proc ranger::spiral::draw {geometry} {
    dict with geometry {}
    set_frame 0 0 0
    set places [frame $outer $width $spacing $turns]
    draw_spiral $geometry $places
    lassign [dict get $places ind] x0 y0 x1 y1
    ranger::shield::draw $x0 $y0 $x1 $y1 [dict get $places opening] $shield_finger $shield_slot

    # Label the ports
    pin LA metal7 {*}[lead_pin [dict get $places la] bottom] 1
    pin LB metal7 {*}[lead_pin [dict get $places lb] top] 2
    foreach box [ranger::shield::tie_pins $x0 $y0 $x1 $y1 [expr {$shield_finger + $shield_slot}]] {
        pin VSS metal1 {*}$box 3 ground
    }
}

# Part of a lead outside the IND box, where its pin goes
proc ranger::spiral::lead_pin {box end} {
    variable lead
    lassign $box x0 y0 x1 y1
    if {$end eq "bottom"} {
        return [list $x0 $y0 $x1 [expr {$y0 + $lead}]]
    }
    return [list $x0 [expr {$y1 - $lead}] $x1 $y1]
}

# Draw the turns, the underpass, the leads and the IND marking
proc ranger::spiral::draw_spiral {geometry places} {
    variable tm1_space
    dict with geometry {}
    set half [expr {$width / 2.0}]
    set inner_y [dict get $places inner_y]
    set exit_y [dict get $places exit_y]
    lassign [dict get $places ind] x0 y0 x1 y1

    # Draw the turns on TopMetal2 and TopMetal1
    set trace [outline $outer $width $spacing $turns]
    polygon metal7 $trace
    polygon metal6 $trace
    clear metal6 [expr {-$half - $tm1_space}] [expr {$inner_y + $half}] \
        [expr {$half + $tm1_space}] [expr {$exit_y + $half}]
    stitch $outer $width $spacing $turns [expr {$half + $tm1_space}]

    # Drop the inner end to the underpass and lift it outside the turns
    foreach y [list $inner_y $exit_y] {
        rect via6 [expr {-$half}] [expr {$y - $half}] $half [expr {$y + $half}]
    }
    rect metal6 [expr {-$half}] [expr {$inner_y - $half}] $half [expr {$exit_y + $half}]

    # Run the leads out through the IND edge
    rect metal7 {*}[dict get $places la]
    rect metal7 {*}[dict get $places lb]

    # Mark the inductor for the kit's custom inductor method
    #
    # Magic writes a nofill layer of every metal over IND and reads them
    # back as obstruction metal, which hides most of the turns'
    # capacitance from its own extraction (117 fF with them and 328 fF
    # without them on spiral_l1). IND alone keeps fill out (SG13G2 Layout
    # Rules, section 6.12), so the export step drops them.
    rect inductor $x0 $y0 $x1 $y1
    foreach layer {1 5 8 10 30 50 67 126 134} {
        extra_drop $layer 23
    }
    extra_box 27 2 [expr {-$half}] $y0 $half [expr {$y0 + 1.0}]
    extra_box 27 2 [expr {-$half}] [expr {$y1 - 1.0}] $half $y1
    extra_text 27 25 LA 0 [expr {$y0 + 0.5}]
    extra_text 27 25 LB 0 [expr {$y1 - 0.5}]
}

# Join TopMetal1 to TopMetal2 along every axis side
#
# Each stitch is a TopVia2 array over the straight part of an axis side
# of the centre line, shortened by a width at each end and inset by the
# via enclosure. A side that the underpass crosses is stitched on both
# sides of its clearance.
proc ranger::spiral::stitch {outer width spacing turns reach} {
    variable via_enclosure
    set half [expr {$width / 2.0}]
    set inset [expr {$half - $via_enclosure}]
    set points [centre_line $outer $width $spacing $turns]
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {

        # Take the axis sides only
        if {$xa != $xb && $ya != $yb} {
            continue
        }
        set horizontal [expr {$ya == $yb}]
        if {$horizontal} {
            set p0 [expr {min($xa, $xb) + $width}]
            set p1 [expr {max($xa, $xb) - $width}]
            set level $ya
        } else {
            set p0 [expr {min($ya, $yb) + $width}]
            set p1 [expr {max($ya, $yb) - $width}]
            set level $xa
        }

        # Split a top side that the underpass crosses
        set pieces [list [list $p0 $p1]]
        if {$horizontal && $level > 0 && $p0 < $reach && $p1 > -$reach} {
            set pieces [list [list $p0 [expr {-$reach - $half}]] [list [expr {$reach + $half}] $p1]]
        }
        foreach piece $pieces {
            lassign $piece from to
            if {$to - $from < 2.0} {
                continue
            }
            if {$horizontal} {
                rect via6 $from [expr {$level - $inset}] $to [expr {$level + $inset}]
            } else {
                rect via6 [expr {$level - $inset}] $from [expr {$level + $inset}] $to
            }
        }
    }
}
