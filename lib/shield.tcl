# Shield family

namespace eval ranger::shield {
    namespace path ::ranger

    # Tie strip inside the IND edge, as depths from that edge
    variable tap_from 0.5
    variable tap_to 1.1
    variable tap_contact_from 0.72
    variable tap_contact_to 0.88
    variable metal_to 2.6

    # Cut in the tie strip, so that it forms no loop
    variable gap 1.0

    # Taps keep this far from a lead's edge, and their contact rows stop
    # this far short of a tap's end, where two taps meet at a corner
    variable lead_clearance 1.0
    variable tap_end 1.4

    # Fingers end this far beyond the diagonals, which leaves a channel of
    # 1.41 um between two sectors, well over M1.i
    variable diagonal_gap 1.0

    # Narrowest slot drawn, the reader's least shield_slot (M1.e and M1.i)
    variable least_slot 0.22
}

# Draw a patterned ground shield under an IND box centred on the origin
#
# The box is cut into four sectors by its diagonals. In each sector the
# Metal1 fingers run towards the centre, across the turns above them,
# and stop at the centre opening or on a 45-degree line just beyond the
# diagonals, so that no two sectors touch. Each finger runs out over a
# Metal1 strip over a p+ substrate tie along the IND edge. The strip
# runs round all four sides and is cut once, so that the shield holds no
# closed loop. The tie leaves out the spans of the leads on the bottom
# edge, so that no diffusion lies under a lead.
proc ranger::shield::draw {x0 y0 x1 y1 opening finger slot leads} {
    set strips [tie $x0 $y0 $x1 $y1 [expr {$finger + $slot}] $leads]
    foreach sector {bottom right top left} {
        fingers $sector $x0 $y0 $x1 $y1 [dict get $strips $sector] $opening $finger $slot
    }
}

# Map a sector's local point to cell coordinates
#
# In local coordinates u runs along the sector's edge and v from the
# centre out to the edge.
proc ranger::shield::to_cell {sector u v} {
    switch $sector {
        bottom {return [list $u [expr {-$v}]]}
        right  {return [list $v $u]}
        top    {return [list $u $v]}
        left   {return [list [expr {-$v}] $u]}
    }
}

# Depth of a sector's edge from the centre, and its half extent along it
proc ranger::shield::reach {sector x0 y0 x1 y1} {
    switch $sector {
        bottom {return [list [expr {-$y0}] [expr {min(-$x0, $x1)}]]}
        right  {return [list $x1 [expr {min(-$y0, $y1)}]]}
        top    {return [list $y1 [expr {min(-$x0, $x1)}]]}
        left   {return [list [expr {-$x0}] [expr {min(-$y0, $y1)}]]}
    }
}

# Inner end of a finger at a point along its sector's edge
#
# Fingers end on the centre opening or on a 45-degree line the diagonal
# gap beyond the diagonal, whichever lies further out, so that the gap
# between two sectors is a narrow channel along the diagonal.
proc ranger::shield::inner_end {u opening} {
    variable diagonal_gap
    return [expr {max($opening, abs($u) + $diagonal_gap)}]
}

# Draw one finger, from its inner end out to the tie strip
#
# Its inner end follows inner_end, with a corner wherever that bends
# across the finger. Where the 45-degree end would meet a side of the
# finger at an acute angle, the end runs flat for the first 0.3 um
# instead.
proc ranger::shield::finger_polygon {sector ua ub opening outer} {
    variable diagonal_gap
    set flat 0.3
    set bends {}
    foreach u [list [expr {-($opening - $diagonal_gap)}] 0.0 [expr {$opening - $diagonal_gap}]] {
        if {$u > $ua + $flat && $u < $ub - $flat} {
            lappend bends $u
        }
    }

    # Start and end the inner edge flat where it would be acute
    set first [expr {$ua + $flat}]
    set last [expr {$ub - $flat}]
    set profile {}
    if {[inner_end $ua $opening] < [inner_end $first $opening]} {
        lappend profile [list $ua [inner_end $first $opening]]
    } else {
        lappend profile [list $ua [inner_end $ua $opening]]
    }
    foreach u [concat $first [lsort -real -unique $bends] $last] {
        lappend profile [list $u [inner_end $u $opening]]
    }
    if {[inner_end $ub $opening] < [inner_end $last $opening]} {
        lappend profile [list $ub [inner_end $last $opening]]
    } else {
        lappend profile [list $ub [inner_end $ub $opening]]
    }

    # Close the polygon at the tie strip
    set points {}
    foreach point $profile {
        lappend points {*}[to_cell $sector {*}$point]
    }
    lappend points {*}[to_cell $sector $ub $outer] {*}[to_cell $sector $ua $outer]
    polygon metal1 $points
}

# Draw the fingers of one sector
#
# Each finger runs out over the tie strip, whose extent along the edge
# is given in local coordinates. A finger is drawn only where it keeps a
# slot from the strips of the two sides beside it, and where it is at
# least as long as it is wide.
proc ranger::shield::fingers {sector x0 y0 x1 y1 strip opening finger slot} {
    variable tap_from
    variable metal_to
    variable least_slot
    lassign [reach $sector $x0 $y0 $x1 $y1] depth extent
    lassign $strip strip_from strip_to
    set pitch [expr {$finger + $slot}]
    set half [expr {$finger / 2.0}]
    set outer [expr {$depth - $tap_from}]
    set low [expr {$strip_from - $tap_from + $metal_to + $slot}]
    set high [expr {$strip_to + $tap_from - $metal_to - $slot}]
    set opening [expr {floor($opening / 0.01) * 0.01}]

    # Place fingers on the pitch, one on the sector's axis
    set count [expr {int(floor(($extent - $half) / $pitch))}]
    set drawn {}
    for {set k -$count} {$k <= $count} {incr k} {
        set centre [expr {$k * $pitch}]
        set ua [expr {$centre - $half}]
        set ub [expr {$centre + $half}]
        set clear [expr {$ua >= $low - 1e-9 && $ub <= $high + 1e-9}]
        if {$clear && [fits $ua $ub $opening $outer $finger]} {
            finger_polygon $sector $ua $ub $opening $outer
            lappend drawn [list $ua $ub]
        }
    }
    if {![llength $drawn]} {
        return
    }

    # Close the room that the pitch leaves at each end of the row
    lassign [lindex $drawn end] last_ua last_ub
    close_end $sector $high $last_ub $last_ua 1 $opening $outer $finger
    lassign [lindex $drawn 0] first_ua first_ub
    close_end $sector $low $first_ua $first_ub -1 $opening $outer $finger
}

# Draw a finger between the outermost finger of a row and the strip beside it
#
# The pitch leaves up to a slot and a pitch between the outermost
# finger and the strip beside it, which opens the shield at the IND
# corners for a fine pitch. A finger a slot short of that strip, whose
# edge is limit, closes the room. Where that would leave less than the
# narrowest slot beside the outermost finger, whose edges are near, on
# the strip's side, and far, the outermost finger widens to limit
# instead. Sign is 1 at the row's high end and -1 at its low end.
proc ranger::shield::close_end {sector limit near far sign opening outer finger} {
    variable least_slot
    if {$sign * ($limit - $near) <= $least_slot + 1e-9} {
        return
    }
    set edge [expr {$sign > 0 ? max($limit - $finger, $near + $least_slot) : min($limit + $finger, $near - $least_slot)}]
    if {$sign * ($edge - $near) < $least_slot + 1e-9 || $sign * ($limit - $edge) < $finger - 1e-9} {
        set edge $far
    }
    lassign [lsort -real [list $edge $limit]] ua ub
    if {[fits $ua $ub $opening $outer $finger]} {
        finger_polygon $sector $ua $ub $opening $outer
    }
}

# Whether a finger is at least as long as it is wide
proc ranger::shield::fits {ua ub opening outer finger} {
    return [expr {max([inner_end $ua $opening], [inner_end $ub $opening]) <= $outer - $finger}]
}

# Spans of a range that lie outside a list of spans
proc ranger::shield::outside {from to spans} {
    set pieces [list [list $from $to]]
    foreach span $spans {
        lassign $span a b
        set kept {}
        foreach piece $pieces {
            lassign $piece p q
            if {$b <= $p || $a >= $q} {
                lappend kept $piece
                continue
            }
            if {$a > $p} {
                lappend kept [list $p $a]
            }
            if {$b < $q} {
                lappend kept [list $b $q]
            }
        }
        set pieces $kept
    }
    return $pieces
}

# Draw the tie strip along the IND edge, cut once on the left side
#
# The cut lies half a pitch above the centre, between two fingers of
# the left sector. Returns each sector's strip extent along its edge, in
# local coordinates. The taps under the strip leave out the leads' spans
# on the bottom edge, and their contact rows stop short of each tap's
# ends, where two taps meet at a corner.
proc ranger::shield::tie {x0 y0 x1 y1 pitch leads} {
    variable tap_from
    variable tap_to
    variable tap_contact_from
    variable tap_contact_to
    variable metal_to
    variable gap
    variable lead_clearance
    variable tap_end

    # Run a strip along each edge, the left one in two pieces
    set centre [expr {$pitch / 2.0}]
    set below [expr {$centre - $gap / 2.0}]
    set above [expr {$centre + $gap / 2.0}]
    set pieces [list \
        bottom [expr {$x0 + $tap_from}] [expr {$x1 - $tap_from}] \
        right  [expr {$y0 + $tap_from}] [expr {$y1 - $tap_from}] \
        top    [expr {$x0 + $tap_from}] [expr {$x1 - $tap_from}] \
        left   [expr {$y0 + $tap_from}] $below \
        left   $above [expr {$y1 - $tap_from}]]
    set keep {}
    foreach span $leads {
        lassign $span a b
        lappend keep [list [expr {$a - $lead_clearance}] [expr {$b + $lead_clearance}]]
    }
    foreach {side from to} $pieces {
        band $side $x0 $y0 $x1 $y1 metal1 $tap_from $metal_to $from $to

        # Draw the tap and its contacts, clear of the leads on the bottom edge
        set taps [list [list $from $to]]
        if {$side eq "bottom"} {
            set taps [outside $from $to $keep]
        }
        foreach tap $taps {
            lassign $tap low high

            # Skip a tap too short for one contact (Cnt.a)
            if {$high - $low < 2 * $tap_end + 0.16} {
                continue
            }

            band $side $x0 $y0 $x1 $y1 psd $tap_from $tap_to $low $high
            band $side $x0 $y0 $x1 $y1 psc $tap_contact_from $tap_contact_to \
                [expr {$low + $tap_end}] [expr {$high - $tap_end}]
        }
        dict set strips $side [list [expr {$side eq "left" ? $y0 + $tap_from : $from}] $to]
    }
    return $strips
}

# Paint a band of a layer along one IND edge, between two depths from it
proc ranger::shield::band {side x0 y0 x1 y1 layer near far from to} {
    switch $side {
        bottom {rect $layer $from [expr {$y0 + $near}] $to [expr {$y0 + $far}]}
        top    {rect $layer $from [expr {$y1 - $far}] $to [expr {$y1 - $near}]}
        right  {rect $layer [expr {$x1 - $far}] $from [expr {$x1 - $near}] $to}
        left   {rect $layer [expr {$x0 + $near}] $from [expr {$x0 + $far}] $to}
    }
}

# Boxes of the VSS pins, one at the middle of each side of the strip
#
# The tile joins all four, so that the currents that the turns couple
# into the shield cross at most a quarter of the strip. The left pin
# lies just below the cut.
proc ranger::shield::tie_pins {x0 y0 x1 y1 pitch} {
    variable tap_from
    variable metal_to
    variable gap
    set below [expr {$pitch / 2.0 - $gap / 2.0}]
    return [list \
        [list -5.0 [expr {$y0 + $tap_from}] 5.0 [expr {$y0 + $metal_to}]] \
        [list [expr {$x1 - $metal_to}] -5.0 [expr {$x1 - $tap_from}] 5.0] \
        [list -5.0 [expr {$y1 - $metal_to}] 5.0 [expr {$y1 - $tap_from}]] \
        [list [expr {$x0 + $tap_from}] [expr {$below - 11.0}] [expr {$x0 + $metal_to}] [expr {$below - 1.0}]]]
}
