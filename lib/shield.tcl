# Shield family

namespace eval ranger::shield {
    namespace path ::ranger

    # Tie strip inside the IND edge, as depths from that edge
    variable tap_from 0.5
    variable tap_to 1.1
    variable tap_contact_from 0.72
    variable tap_contact_to 0.88
    variable metal_to 2.6
    variable finger_end 1.6
    variable finger_contact_from 2.14
    variable finger_contact_to 2.30

    # Cut in the tie strip, so that it forms no loop
    variable gap 1.0

    # PWell:block inset from the IND edge, 0.4 um from the tie (PWB.f)
    variable block_inset 1.5

    # Activ:filler strips keep 1.1 um from GatPoly and the finger
    # contacts (AFil.c), and 1.5 um inside PWell:block (AFil.i), which
    # puts their outer ends 3.5 um inside the IND edge. A strip is at
    # least 1 um long (AFil.a1).
    variable fill_to_poly 1.1
    variable fill_depth 3.5
    variable fill_min 1.0

    # Fingers end this far beyond the diagonals, which leaves a channel of
    # 1.41 um between two sectors, well over Gat.b
    variable diagonal_gap 1.0

    # Activ:filler strips stop this far short of the diagonals, so that
    # the SalBlock and nSD:block that the kit grows by 0.25 um round
    # strips of two sectors keep Sal.b apart
    variable fill_to_diagonal 1.0
}

# Draw a patterned ground shield under an IND box centred on the origin
#
# The box is cut into four sectors by its diagonals. In each sector the
# GatPoly fingers run towards the centre, across the turns above them,
# and stop at the centre opening or on a 45-degree line just beyond the
# diagonals, so that no two sectors touch. Each finger's outer end is
# contacted to a Metal1 strip over a p+ substrate tie along the IND
# edge. The strip runs round all four sides and is cut once, so that
# the shield holds no closed loop. Each slot between fingers carries an
# Activ:filler strip under PWell:block, which the kit writes with
# SalBlock and nSD:block, so that the fill is unsalicided and undoped.
proc ranger::shield::draw {x0 y0 x1 y1 opening finger slot} {
    variable block_inset

    # Unlock Activ:filler, which the kit keeps from hand painting
    tech unlock difffill

    set strips [tie $x0 $y0 $x1 $y1 [expr {$finger + $slot}]]
    foreach sector {bottom right top left} {
        fingers $sector $x0 $y0 $x1 $y1 [dict get $strips $sector] $opening $finger $slot
    }
    rect pblock [expr {$x0 + $block_inset}] [expr {$y0 + $block_inset}] \
        [expr {$x1 - $block_inset}] [expr {$y1 - $block_inset}]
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

# Paint a layer over a local rectangle of a sector
proc ranger::shield::local_rect {sector layer u0 v0 u1 v1} {
    lassign [to_cell $sector $u0 $v0] xa ya
    lassign [to_cell $sector $u1 $v1] xb yb
    rect $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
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
# finger at an acute angle, which the kit's GatPoly rules forbid, the
# end runs flat for the first 0.3 um instead.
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
    polygon poly $points
}

# Draw the fingers and filler strips of one sector
#
# A finger is drawn only where its contact lands on the tie strip, whose
# extent along the edge is given in local coordinates, and where its
# inner end leaves room for that contact.
proc ranger::shield::fingers {sector x0 y0 x1 y1 strip opening finger slot} {
    variable finger_end
    variable finger_contact_from
    variable finger_contact_to
    variable diagonal_gap
    variable fill_to_poly
    variable fill_depth
    variable fill_min
    variable fill_to_diagonal
    variable metal_to
    lassign [reach $sector $x0 $y0 $x1 $y1] depth extent
    lassign $strip strip_from strip_to
    set pitch [expr {$finger + $slot}]
    set half [expr {$finger / 2.0}]
    set outer [expr {$depth - $finger_end}]
    set contact_low [expr {$depth - $finger_contact_to - 0.07}]
    set side_limit [expr {$extent - $metal_to}]
    set opening [expr {floor($opening / 0.01) * 0.01}]

    # Place fingers on the pitch, one on the sector's axis
    set count [expr {int(floor(($side_limit - $half) / $pitch))}]
    for {set k -$count} {$k <= $count} {incr k} {
        set centre [expr {$k * $pitch}]
        set ua [expr {$centre - $half}]
        set ub [expr {$centre + $half}]
        set landed [expr {$ua >= $strip_from + $metal_to && $ub <= $strip_to - $metal_to}]
        set room [expr {max([inner_end $ua $opening], [inner_end $ub $opening]) <= $contact_low}]
        if {$landed && $room} {
            finger_polygon $sector $ua $ub $opening $outer

            # Contact the outer end to the tie strip
            local_rect $sector pc [expr {$ua + 0.07}] [expr {$depth - $finger_contact_to}] \
                [expr {$ub - 0.07}] [expr {$depth - $finger_contact_from}]
        }

        # Fill the slot beyond this finger with an Activ:filler strip
        #
        # The strip stays on its own side of the diagonal, and keeps
        # 1.1 um from the fingers of the next sector, whose ends lie on a
        # 45-degree line the finger end gap beyond the diagonal.
        if {$k == $count} {
            continue
        }
        set u0 [expr {$ub + $fill_to_poly}]
        set u1 [expr {$centre + $pitch - $half - $fill_to_poly}]
        set far [expr {max(abs($u0), abs($u1))}]
        set low [expr {max($opening, $far + $fill_to_diagonal, $far - $diagonal_gap + $fill_to_poly * sqrt(2.0))}]
        set high [expr {$depth - $fill_depth}]
        if {$high - $low >= $fill_min} {
            local_rect $sector difffill $u0 $low $u1 $high
        }
    }
}

# Draw the tie strip along the IND edge, cut once on the left side
#
# The cut lies half a pitch above the centre, between two fingers of
# the left sector, so that every finger lands on the strip. Returns
# each sector's strip extent along its edge, in local coordinates. The
# contact rows stop short of the corners, where two rows would meet.
proc ranger::shield::tie {x0 y0 x1 y1 pitch} {
    variable tap_from
    variable tap_to
    variable tap_contact_from
    variable tap_contact_to
    variable metal_to
    variable gap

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
    foreach {side from to} $pieces {

        # Draw tap, contacts and metal, with the contacts clear of the ends
        foreach {layer near far} [list psd $tap_from $tap_to psc $tap_contact_from $tap_contact_to metal1 $tap_from $metal_to] {
            set low $from
            set high $to
            if {$layer eq "psc"} {
                set low [expr {$from + $tap_to + 0.3}]
                set high [expr {$to - $tap_to - 0.3}]
            }
            switch $side {
                bottom {rect $layer $low [expr {$y0 + $near}] $high [expr {$y0 + $far}]}
                top    {rect $layer $low [expr {$y1 - $far}] $high [expr {$y1 - $near}]}
                right  {rect $layer [expr {$x1 - $far}] $low [expr {$x1 - $near}] $high}
                left   {rect $layer [expr {$x0 + $near}] $low [expr {$x0 + $far}] $high}
            }
        }
        dict set strips $side [list [expr {$side eq "left" ? $y0 + $tap_from : $from}] $to]
    }
    return $strips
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
