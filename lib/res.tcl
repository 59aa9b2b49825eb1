# Resistor family

namespace eval ranger::res {
    namespace path ::ranger

    # Contacts on each poly head (SG13G2 Layout Rules, sections 5.14 and 6.3)
    #
    # One row of 0.16 um square contacts (Cnt.a), 0.18 um apart (Cnt.b),
    # 0.07 um inside the poly (Cnt.d), exactly 0.20 um from the body's
    # SalBlock (Rppd.c, minimum and maximum). Magic writes the SalBlock
    # along the body only, so the body's end is the SalBlock's edge. No
    # contact is a bar ('bar 0'), and Metal1 encloses each by 0.05 um on
    # every side (M1.c1, which CntB.h1 would ask of a bar too).
    variable contact 0.16
    variable contact_space 0.18
    variable poly_enclosure 0.07
    variable salblock_to_contact 0.20
    variable metal_enclosure 0.05

    # EXTBlock enclosure of the resistor's GatPoly (Rppd.d). Magic writes
    # the pSD 0.18 um round the same GatPoly itself (Rppd.b).
    variable extblock_enclosure 0.18

    # Space between two bars' GatPoly
    #
    # 1.0 um keeps each bar's SalBlock, 0.20 um beside it, 0.60 um from
    # the next (Sal.b, 0.42, so Magic does not merge them), and each
    # bar's pSD and EXTBlock 0.64 um from the next (pSD.b and EXTB.b,
    # 0.31).
    variable gap 1.00

    # Space from any resistor GatPoly to the tie ring's diffusion
    #
    # The ring's pSD is 0.03 um outside its diffusion, so it lies 0.59 um
    # from the resistor's pSD and EXTBlock (EXTB.c, 0.31, and far enough
    # that Magic does not merge the two pSD areas, which it does below
    # 0.37 um), and the ring's diffusion lies 0.60 um from the SalBlock
    # (Sal.d, 0.20) and 0.80 um from the body (Magic's own 0.40 um).
    variable ring_gap 0.80

    # EXTBlock on GDS layer 111, datatype 0, which Magic does not write
    variable extblock {111 0}
}

# Keys of an rppd resistor of straight bars in series
#
# No upper bound is needed to keep the drawing legal. The latch-up
# distances hold for P+ diffusion in n-well (LU.a) and N+ diffusion in
# p-well (LU.b), and the cell has neither: its only diffusion is its own
# p+ substrate tie ring. The contacts lie in one row on each head, so no
# contact array reaches the 5 by 5 of Cnt.b1.
ranger::geometry::family res {
    width    {kind um min {0.50 {Rppd.a, smallest GatPoly width}}}
    length   {kind um min {0.50 {Rppd.e, smallest SalBlock length}}}
    segments {kind count min {1 {one bar}}}
}

# Left edges of the contacts across a bar of the given width
#
# As many contacts as fit with their poly enclosure, centred on the bar
# and put on the 5 nm grid from the left.
proc ranger::res::contacts {width} {
    variable contact
    variable contact_space
    variable poly_enclosure
    set pitch [expr {$contact + $contact_space}]
    set count [expr {int(floor(($width - 2 * $poly_enclosure + $contact_space) / $pitch + 1e-6))}]
    set span [expr {$count * $pitch - $contact_space}]
    set first [expr {floor(($width - $span) / 2.0 / 0.005 + 1e-6) * 0.005}]
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        lappend edges [expr {$first + $k * $pitch}]
    }
    return $edges
}

# Draw one head at a bar's end and return its Metal1 pad
#
# The head runs from the body's end at y0 away from it, upwards for side
# 1 and downwards for side -1.
proc ranger::res::head {x width y0 side} {
    variable contact
    variable salblock_to_contact
    variable metal_enclosure
    set near $salblock_to_contact
    set far [expr {$salblock_to_contact + $contact}]
    rect poly $x $y0 [expr {$x + $width}] [expr {$y0 + $side * [head_length]}]
    foreach edge [contacts $width] {
        set cx [expr {$x + $edge}]
        rect pc $cx [expr {$y0 + $side * $near}] [expr {$cx + $contact}] [expr {$y0 + $side * $far}]
    }

    # Cover the contacts and the head's width with Metal1
    set pad_near [expr {$y0 + $side * ($near - $metal_enclosure)}]
    set pad_far [expr {$y0 + $side * ($far + $metal_enclosure)}]
    set pad [list [expr {$x + 0.02}] [expr {min($pad_near, $pad_far)}] \
                 [expr {$x + $width - 0.02}] [expr {max($pad_near, $pad_far)}]]
    rect metal1 {*}$pad
    return $pad
}

# Lift a free end to a Metal2 pad beyond its head and return the pad
#
# The Via1 lands on Metal1 that runs on from the head's pad on its
# outer side, so the Via1 never sits on a contact, and 0.05 um past the
# Via1 for its endcap (V1.c1).
proc ranger::res::lift {pad side} {
    lassign $pad x0 y0 x1 y1

    # Centre the Via1 on the grid, since a centre off it would snap its
    # edges inwards to a Via1 too small for a cut
    set x [snap [expr {($x0 + $x1) / 2.0}]]
    set edge [expr {$side > 0 ? $y1 : $y0}]
    set y [expr {$edge + $side * 0.13}]
    rect metal1 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] [expr {$y + $side * 0.16}]
    via_stack $x $y metal2
    return [list [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]]
}

# Outer extent of the drawn GatPoly and its heads, from the bar's body
proc ranger::res::head_length {} {
    variable salblock_to_contact
    variable contact
    variable poly_enclosure
    return [expr {$salblock_to_contact + $contact + $poly_enclosure}]
}

# Draw a resistor cell with ports PLUS, MINUS and VSS
#
# Each segment is a straight vertical rppd bar ('bar 0', no bend) of
# the given width and body length, with a contacted poly head at each
# end. Metal1 joins the heads of neighbouring bars at alternate ends,
# top first, so the bars run in series from PLUS at the bottom of the
# first bar to MINUS at the free end of the last, both lifted to Metal2.
# A substrate tie ring round the bars is VSS, the resistor's body
# terminal.
proc ranger::res::draw {geometry} {
    variable gap
    variable ring_gap
    variable extblock
    variable extblock_enclosure
    dict with geometry {}
    set_frame 0 0 0

    set pitch [expr {$width + $gap}]
    set reach [head_length]
    set pads {}
    for {set s 0} {$s < $segments} {incr s} {
        set x [expr {$s * $pitch}]

        # Draw the body and both heads
        rect pres $x 0 [expr {$x + $width}] $length
        set bottom [head $x $width 0 -1]
        set top [head $x $width $length 1]
        lappend pads [list $bottom $top]

        # Keep the EXTBlock over the bar and its heads for the export step
        ranger::extra_box {*}$extblock \
            [expr {$x - $extblock_enclosure}] [expr {-$reach - $extblock_enclosure}] \
            [expr {$x + $width + $extblock_enclosure}] [expr {$length + $reach + $extblock_enclosure}]
    }

    # Join neighbouring bars, at the top after an even bar and at the bottom after an odd one
    for {set s 0} {$s < $segments - 1} {incr s} {
        set end [expr {$s % 2 ? 0 : 1}]
        lassign [lindex $pads $s $end] x0 y0
        lassign [lindex $pads [expr {$s + 1}] $end] - - x1 y1
        rect metal1 $x0 $y0 $x1 $y1
    }

    # Lift the free ends to Metal2
    set plus [lift [lindex $pads 0 0] -1]
    set last [expr {$segments - 1}]
    set last_end [expr {$last % 2 ? 0 : 1}]
    set minus [lift [lindex $pads $last $last_end] [expr {$last_end ? 1 : -1}]]

    # Surround the bars with a substrate tie ring
    set x0 [expr {-$ring_gap}]
    set y0 [expr {-$reach - $ring_gap}]
    set x1 [expr {$last * $pitch + $width + $ring_gap}]
    set y1 [expr {$length + $reach + $ring_gap}]
    lassign [ranger::guard::ring p $x0 $y0 $x1 $y1] rx0 ry0 rx1

    # Label the ports
    pin PLUS metal2 {*}$plus 1
    pin MINUS metal2 {*}$minus 2
    pin VSS metal1 $rx0 $ry0 $rx1 $y0 3 ground
}
