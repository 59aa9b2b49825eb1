# Spiral family

namespace eval ranger::spiral {
    namespace path ::ranger

    # IND margin around the turns and the LB pad, and lead length beyond the IND edge
    variable margin 6.0
    variable lead 5.0

    # TopMetal1 clearance around the underpass (TM1.b)
    variable tm1_space 1.64

    # TopMetal1 and TopMetal2 enclosure of a TopVia2 (TV2.c, TV2.d)
    variable via_enclosure 0.5
}

# Keys of an octagonal spiral of two turns with its shield
#
# The kit's LVS deck counts the TopMetal2 pieces inside IND as turns, and
# two turns with LB's lead make two pieces, so no other count reads back
# as drawn.
ranger::geometry::family spiral {
    outer         {kind um min {40.0 {room for two turns of the narrowest trace, its leads and its jog}}}
    width         {kind um min {2.0 {TM2.a}} max {30.0 {Slt.c, for the leads outside IND}}}
    spacing       {kind um min {2.0 {TM2.b}}}
    turns         {kind turns min {2.0 {the kit's LVS deck counts TopMetal2 pieces as turns}} max {2.0 {the kit's LVS deck counts TopMetal2 pieces as turns}}}
    shield_finger {kind um min {0.2 {M1.g, for the fingers' 45-degree ends}} max {5.0 {Metal1 fingers narrow enough to keep eddy currents small}}}
    shield_slot   {kind um min {0.22 {M1.e and M1.i}} max {5.0 {slots no wider than the oxide from Metal1 up to TopMetal1, about 5 um}}}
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

    # Leave room on the bottom sides for both leads, the jog and the underpass
    variable tm1_space
    lassign [bottom_room $outer $width $spacing] left right cut_limit
    set need [expr {3 * $width + 2 * $spacing}]
    if {$right - $left < $need - 1e-9} {
        ranger::geometry::fail $path outer \
            "leaves [format %.3f [expr {$right - $left}]] um of straight bottom side for the leads and the jog, which need [format %.3f $need] um" \
            "three widths and two gaps"
    }
    set places [frame $outer $width $spacing $turns]
    set cut [expr {[dict get $places lb_x] + $width / 2.0 + $tm1_space}]
    if {$cut > $cut_limit + 1e-9} {
        ranger::geometry::fail $path outer \
            "puts the TopMetal1 cut round the underpass at [format %.3f $cut] um, past the outer turn's straight bottom at [format %.3f $cut_limit] um" \
            "TM1.b round the underpass"
    }
}

# Round up to the 5 nm grid
proc ranger::spiral::ceil_grid {value} {
    return [snap [expr {ceil($value / 0.005 - 1e-6) * 0.005}]]
}

# Edges of both turns, as the outer and inner edge of each
#
# Each turn is an octagon whose axis sides lie at a and whose diagonal
# sides lie on |x| + |y| = b. The axis sides are exact. A diagonal
# offset is rounded up to the grid at each step inward, so that no
# diagonal is narrower than the trace and no diagonal gap narrower than
# the spacing. Returns {ao bo ai bi} for the outer turn, then the inner.
proc ranger::spiral::rings {outer width spacing} {
    set diagonal_width [ceil_grid [expr {$width * sqrt(2.0)}]]
    set diagonal_space [ceil_grid [expr {$spacing * sqrt(2.0)}]]
    set ao [snap [expr {$outer / 2.0}]]
    set bo [ceil_grid [expr {$ao * sqrt(2.0)}]]
    set rings {}
    foreach turn {0 1} {
        set ai [snap [expr {$ao - $width}]]
        set bi [snap [expr {$bo - $diagonal_width}]]
        lappend rings [list $ao $bo $ai $bi]
        set ao [snap [expr {$ai - $spacing}]]
        set bo [snap [expr {$bi - $diagonal_space}]]
    }
    return $rings
}

# Straight bottom sides that the leads, the jog and the underpass use
#
# LA joins the outer turn's outer edge from below, the inner end lies on
# the inner turn's inner edge, and TopMetal1 is cut round the underpass
# along the outer turn's inner edge. Returns the left end of the first,
# the right end of the second and the right end of the third.
proc ranger::spiral::bottom_room {outer width spacing} {
    lassign [rings $outer $width $spacing] ring0 ring1
    lassign $ring0 ao0 bo0 ai0 bi0
    lassign $ring1 ao1 bo1 ai1 bi1
    return [list [expr {$ao0 - $bo0}] [expr {$bi1 - $ai1}] [expr {$bi0 - $ai0}]]
}

# Lines of a turn's edge, clockwise from the bottom side
#
# A line {a b c} is a x + b y = c.
proc ranger::spiral::turn_lines {axis diagonal} {
    return [list \
        [list 0 1 [expr {-$axis}]] [list -1 -1 $diagonal] [list 1 0 [expr {-$axis}]] \
        [list -1 1 $diagonal] [list 0 1 $axis] [list 1 1 $diagonal] \
        [list 1 0 $axis] [list 1 -1 $diagonal] [list 0 1 [expr {-$axis}]]]
}

# Point where two lines meet
proc ranger::spiral::meet {first second} {
    lassign $first a1 b1 c1
    lassign $second a2 b2 c2
    set det [expr {$a1 * $b2 - $a2 * $b1}]
    if {$det == 0} {
        error "parallel lines $first and $second do not meet"
    }
    return [list [expr {double($c1 * $b2 - $c2 * $b1) / $det}] [expr {double($a1 * $c2 - $a2 * $c1) / $det}]]
}

# Corners of a chain of lines between a start line and an end line
#
# A corner that repeats the last one, where a line of zero length lies
# between two others, is dropped.
proc ranger::spiral::corners {start lines end} {
    set chain [concat [list $start] $lines [list $end]]
    set points {}
    foreach first [lrange $chain 0 end-1] second [lrange $chain 1 end] {
        lassign [meet $first $second] x y
        if {[llength $points] && abs($x - [lindex $points end-1]) < 1e-9 && abs($y - [lindex $points end]) < 1e-9} {
            continue
        }
        lappend points $x $y
    }
    return $points
}

# Places of the leads, the jog, the pads, the IND box and the shield opening
#
# Seen from below, LA's lead, the jog from the outer to the inner turn
# and the inner end's pad sit side by side on the bottom sides, a gap
# apart and centred in the room that the straight bottom sides leave.
# LB rises from the underpass to TopMetal2 a gap below the outer turn.
proc ranger::spiral::frame {outer width spacing turns} {
    variable margin
    variable lead
    lassign [rings $outer $width $spacing] ring0 ring1
    lassign $ring0 ao0 bo0 ai0 bi0
    lassign $ring1 ao1 bo1 ai1 bi1
    set pitch [expr {$width + $spacing}]
    set half [expr {$width / 2.0}]

    # Centre the jog in the room on the bottom sides
    lassign [bottom_room $outer $width $spacing] left right
    set jog [format %.2f [expr {round(($left + $right) / 2.0 / 0.01) * 0.01}]]
    set la_x [snap [expr {$jog - $pitch}]]
    set lb_x [snap [expr {$jog + $pitch}]]

    # Put the LB pad a gap below the outer turn, and IND round it all
    set pad_top [snap [expr {-$ao0 - $spacing}]]
    set pad_bottom [snap [expr {$pad_top - $width}]]
    set ind [list [snap [expr {-$ao0 - $margin}]] [snap [expr {$pad_bottom - $margin}]] \
                  [snap [expr {$ao0 + $margin}]] [snap [expr {$ao0 + $margin}]]]
    lassign $ind x0 y0 x1 y1
    return [dict create \
        rings [list $ring0 $ring1] \
        jog $jog \
        la_x $la_x \
        lb_x $lb_x \
        inner_y [expr {-($ao1 + $ai1) / 2.0}] \
        exit_y [expr {($pad_top + $pad_bottom) / 2.0}] \
        pad_top $pad_top \
        pad_bottom $pad_bottom \
        ind $ind \
        crossings 1 \
        la [list [snap [expr {$la_x - $half}]] [snap [expr {$y0 - $lead}]] [snap [expr {$la_x + $half}]] [expr {-($ao0 + $ai0) / 2.0}]] \
        lb [list [snap [expr {$lb_x - $half}]] [snap [expr {$y0 - $lead}]] [snap [expr {$lb_x + $half}]] $pad_top] \
        opening [expr {($ai1 - $spacing) / sqrt(2.0)}]]
}

# Inner diameter by the usual count of n turns (Mohan et al.)
proc ranger::spiral::inner_diameter {outer width spacing turns} {
    return [expr {$outer - 2 * $turns * $width - 2 * ($turns - 1) * $spacing}]
}

# Outline of the turns from LA to the inner end, as one polygon
#
# The trace starts at bottom, a horizontal line, runs up LA's lead and
# clockwise round the outer turn, up the jog, round the inner turn and
# ends square at the inner end's pad.
proc ranger::spiral::outline {outer width spacing bottom} {
    set places [frame $outer $width $spacing 2]
    lassign [dict get $places rings] ring0 ring1
    lassign $ring0 ao0 bo0 ai0 bi0
    lassign $ring1 ao1 bo1 ai1 bi1
    set half [expr {$width / 2.0}]
    set la_x [dict get $places la_x]
    set jog [dict get $places jog]
    set start [list 0 1 $bottom]
    set end [list 1 0 [expr {[dict get $places lb_x] - $half}]]

    # Walk the outer edge, then the inner edge back
    set outside [corners $start [concat \
        [list [list 1 0 [expr {$la_x - $half}]]] [turn_lines $ao0 $bo0] \
        [list [list 1 0 [expr {$jog - $half}]]] [turn_lines $ao1 $bo1]] $end]
    set inside [corners $start [concat \
        [list [list 1 0 [expr {$la_x + $half}]]] [turn_lines $ai0 $bi0] \
        [list [list 1 0 [expr {$jog + $half}]]] [turn_lines $ai1 $bi1]] $end]
    set back {}
    foreach {x y} $inside {
        set back [linsert $back 0 $x $y]
    }
    return [simplify [concat $outside $back]]
}

# Drop repeated points and points in the middle of a straight edge
proc ranger::spiral::simplify {points} {
    set count [expr {[llength $points] / 2}]
    set kept {}
    for {set i 0} {$i < $count} {incr i} {
        set x [snap [lindex $points [expr {2 * $i}]]]
        set y [snap [lindex $points [expr {2 * $i + 1}]]]
        if {[llength $kept] && $x == [lindex $kept end-1] && $y == [lindex $kept end]} {
            continue
        }
        lappend kept $x $y
    }
    if {[lindex $kept 0] == [lindex $kept end-1] && [lindex $kept 1] == [lindex $kept end]} {
        set kept [lrange $kept 0 end-2]
    }

    # Drop a point that lies on the line through its neighbours
    set count [expr {[llength $kept] / 2}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $kept [expr {2 * (($i + $count - 1) % $count)}] [expr {2 * (($i + $count - 1) % $count) + 1}]] xa ya
        lassign [lrange $kept [expr {2 * $i}] [expr {2 * $i + 1}]] xb yb
        lassign [lrange $kept [expr {2 * (($i + 1) % $count)}] [expr {2 * (($i + 1) % $count) + 1}]] xc yc
        if {abs(($xb - $xa) * ($yc - $yb) - ($yb - $ya) * ($xc - $xb)) < 1e-9} {
            continue
        }
        lappend result $xb $yb
    }
    return $result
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
    set places [frame $outer $width $spacing $turns]
    set pitch [expr {$width + $spacing}]
    set axis0 [expr {($outer - $width) / 2.0}]
    set axis1 [expr {$axis0 - $pitch}]
    set lines [concat \
        [list [list 1 0 [dict get $places la_x]]] [turn_lines $axis0 [expr {$axis0 * sqrt(2.0)}]] \
        [list [list 1 0 [dict get $places jog]]] [turn_lines $axis1 [expr {$axis1 * sqrt(2.0)}]]]
    return [corners [list 0 1 [expr {-$axis0}]] $lines [list 1 0 [dict get $places lb_x]]]
}

# Lengths of the conductor between the IND edges, in micrometres
#
# The turns run on TopMetal2 over TopMetal1, the underpass on TopMetal1
# from the inner end's pad to the LB pad, and each lead on TopMetal2
# from the IND edge to the turn or pad it joins.
proc ranger::spiral::lengths {outer width spacing turns} {
    set places [frame $outer $width $spacing $turns]
    lassign [dict get $places ind] x0 y0 x1 y1
    set la_end [lindex [dict get $places la] 3]
    return [dict create \
        turns [path_length [centre_line $outer $width $spacing $turns]] \
        underpass [expr {[dict get $places inner_y] - [dict get $places exit_y]}] \
        leads [expr {($la_end - $y0) + ([dict get $places exit_y] - $y0)}]]
}

# Draw a spiral cell with ports LA, LB and VSS
#
# Both leads leave at the bottom. LA runs into the outer turn, and the
# inner end drops through TopVia2 to a TopMetal1 underpass that crosses
# the outer turn downwards and rises again below it, where LB leaves.
# The shield lies under the whole IND area but its centre opening.
proc ranger::spiral::draw {geometry} {
    dict with geometry {}
    set_frame 0 0 0
    set places [frame $outer $width $spacing $turns]
    draw_shielded $geometry $places LA LB 3

    # Label the leads
    pin LA metal7 {*}[lead_pin [dict get $places la]] 1
    pin LB metal7 {*}[lead_pin [dict get $places lb]] 2
}

# Draw a spiral over its shield in the current frame, with the shield's VSS pins
#
# The tie strip's pins are the port VSS of the given index, and the
# spiral goes into the cell's record with the nets of its two leads.
# Each cell that draws a spiral labels its leads itself.
proc ranger::spiral::draw_shielded {geometry places la lb vss} {
    dict with geometry {}
    draw_spiral $geometry $places
    lassign [dict get $places ind] x0 y0 x1 y1
    ranger::shield::draw $x0 $y0 $x1 $y1 [dict get $places opening] $shield_finger $shield_slot [leads $places]
    foreach box [ranger::shield::tie_pins $x0 $y0 $x1 $y1 [expr {$shield_finger + $shield_slot}]] {
        pin VSS metal1 {*}$box $vss ground
    }
    spiral_record [record_path $geometry] $la $lb $x0 $y0 $x1 $y1
}

# A spiral's geometry file as the extraction step finds it, from the project root
proc ranger::spiral::record_path {geometry} {
    set path [file normalize [dict get $geometry file]]
    set root [file normalize [ranger::root]]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Spans of both leads along the bottom IND edge, which the shield's taps avoid
proc ranger::spiral::leads {places} {
    set spans {}
    foreach name {la lb} {
        lassign [dict get $places $name] x0 y0 x1 y1
        lappend spans [list $x0 $x1]
    }
    return $spans
}

# Part of a lead outside the IND box, where its pin goes
proc ranger::spiral::lead_pin {box} {
    variable lead
    lassign $box x0 y0 x1 y1
    return [list $x0 $y0 $x1 [expr {$y0 + $lead}]]
}

# Draw the turns, the underpass, the leads and the IND marking
proc ranger::spiral::draw_spiral {geometry places} {
    variable tm1_space
    variable lead
    dict with geometry {}
    set half [expr {$width / 2.0}]
    lassign [lindex [dict get $places rings] 0] ao0 bo0 ai0 bi0
    lassign [lindex [dict get $places rings] 1] ao1 bo1 ai1 bi1
    set lb_x [dict get $places lb_x]
    set pad_top [dict get $places pad_top]
    set pad_bottom [dict get $places pad_bottom]
    lassign [dict get $places ind] x0 y0 x1 y1

    # Draw the turns and LA's lead on TopMetal2, and the turns on TopMetal1 beneath
    polygon metal7 [outline $outer $width $spacing [expr {$y0 - $lead}]]
    polygon metal6 [outline $outer $width $spacing [expr {-$ao0}]]

    # Cut TopMetal1 of the outer turn round the underpass
    clear metal6 [expr {$lb_x - $half - $tm1_space}] [expr {-$ao0}] [expr {$lb_x + $half + $tm1_space}] [expr {-$ai0}]
    stitch $outer $width $spacing $places [expr {$half + $tm1_space}]

    # Drop the inner end to the underpass and lift it below the outer turn
    rect via6 [expr {$lb_x - $half}] [expr {-$ao1}] [expr {$lb_x + $half}] [expr {-$ai1}]
    rect via6 [expr {$lb_x - $half}] $pad_bottom [expr {$lb_x + $half}] $pad_top
    rect metal6 [expr {$lb_x - $half}] $pad_bottom [expr {$lb_x + $half}] [expr {-$ai1}]

    # Run LB's lead out through the IND edge
    rect metal7 {*}[dict get $places lb]

    # Mark the inductor for the kit's custom inductor method and LVS deck
    #
    # Magic writes a nofill layer of every metal over IND and reads them
    # back as obstruction metal, which hides most of the turns'
    # capacitance from its own extraction. IND alone keeps fill out
    # (SG13G2 Layout Rules, section 6.12), so the export step drops them.
    rect inductor $x0 $y0 $x1 $y1
    foreach layer {1 5 8 10 30 50 67 126 134} {
        extra_drop $layer 23
    }
    foreach name {LA LB} box [list [dict get $places la] [dict get $places lb]] {
        lassign $box lx0 ly0 lx1 ly1
        extra_box 27 2 $lx0 $y0 $lx1 [expr {$y0 + 1.0}]
        extra_text 27 25 $name [expr {($lx0 + $lx1) / 2.0}] [expr {$y0 + 0.5}]
    }
    extra_text 63 0 inductor2 0 0
}

# Join TopMetal1 to TopMetal2 along every axis side
#
# Each stitch is a TopVia2 array over the straight part of an axis side
# of the centre line, shortened by a width at each end and inset by the
# via enclosure. The outer turn's bottom side, which the underpass
# crosses, is stitched on both sides of its clearance.
proc ranger::spiral::stitch {outer width spacing places reach} {
    variable via_enclosure
    set half [expr {$width / 2.0}]
    set inset [expr {$half - $via_enclosure}]
    set lb_x [dict get $places lb_x]
    set bottom [expr {-($outer - $width) / 2.0}]
    set points [centre_line $outer $width $spacing 2]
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

        # Split the outer turn's bottom side round the underpass
        set pieces [list [list $p0 $p1]]
        if {$horizontal && abs($level - $bottom) < 1e-6 && $p0 < $lb_x + $reach + $half && $p1 > $lb_x - $reach - $half} {
            set pieces [list [list $p0 [expr {$lb_x - $reach - $half}]] [list [expr {$lb_x + $reach + $half}] $p1]]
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
