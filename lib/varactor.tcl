# Varactor family

namespace eval ranger::varactor {
    namespace path ::ranger

    # Tie ring and spine placement around the array
    variable spine 0.40
    variable spine_gap 0.20
    variable ring_gap 0.25

    # Space from the n-well to the substrate tie (NW.f)
    variable substrate_gap 0.30

    # Row pitch beyond the finger width, set by the gate bars between rows
    variable row_gap 0.66
}

# Keys of an inversion-mode PMOS array
ranger::geometry::family varactor {
    rows         {kind count min {1 {one row of fingers}}}
    fingers      {kind count min {1 {one finger}}}
    finger_width {kind um min {0.34 {Cnt.c and V1.c1: a contact and a Via1 with endcaps}}}
    length       {kind um min {0.13 {Gat.a2}}}
} ranger::varactor::check

# Keep every point of the array within the latch-up distance of the ring
#
# The distance is rounded to the nanometre before the comparison, so
# that an array exactly at the limit passes whatever the sum's rounding.
proc ranger::varactor::check {path geometry} {
    variable row_gap
    dict with geometry {}
    set across [expr {0.30 + $fingers * [ranger::mos::pitch $length]}]
    set high [expr {$rows * ($finger_width + $row_gap)}]
    set reach [expr {round((min($across, $high) / 2.0 + 0.90) * 1000) / 1000.0}]
    if {$reach > $ranger::mos::latchup} {
        ranger::geometry::fail $path fingers \
            "the array centre lies [format %.2f $reach] um from the n-well tie" "LU.a, at most 20 um"
    }
}

# Draw an array cell with ports VARG, VVAR, VW and VSS
#
# Each row is a strip of P+ diffusion crossed by the gate fingers. Poly
# bars above and below every row contact each finger at both ends and
# carry VARG on metal1 to a spine on each side, lifted to metal3. Every
# source and drain strip is VVAR and rises to one metal2 sheet. The
# n-well tie ring is the port VW, which the user ties to a bias of its
# own, and a substrate tie ring round the well is VSS.
proc ranger::varactor::draw {geometry} {
    variable spine
    variable spine_gap
    variable ring_gap
    variable row_gap
    variable substrate_gap
    dict with geometry {}
    set_frame 0 0 0

    # Size the array
    set pitch [ranger::mos::pitch $length]
    set right [expr {0.30 + $fingers * $pitch}]
    set row_pitch [expr {$finger_width + $row_gap}]
    set top [expr {$rows * $row_pitch}]
    set left_spine [list [expr {-$spine_gap - $spine}] [expr {-$spine_gap}]]
    set right_spine [list [expr {$right + $spine_gap}] [expr {$right + $spine_gap + $spine}]]

    # Draw each row of fingers
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $row_pitch}]
        set y1 [expr {$y + $finger_width}]
        rect pdiff 0 $y $right $y1
        for {set g 0} {$g < $fingers} {incr g} {
            set x0 [expr {0.34 + $g * $pitch}]
            rect pmos $x0 $y [expr {$x0 + $length}] $y1
            rect poly $x0 [expr {$y - 0.18}] [expr {$x0 + $length}] $y
            rect poly $x0 $y1 [expr {$x0 + $length}] [expr {$y1 + 0.18}]
        }
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [ranger::mos::strip_x $k $length]
            rect pdc [expr {$x - 0.08}] [expr {$y + 0.07}] [expr {$x + 0.08}] [expr {$y1 - 0.07}]
            rect metal1 [expr {$x - 0.11}] [expr {$y + 0.02}] [expr {$x + 0.11}] [expr {$y1 - 0.02}]
            rect via1 [expr {$x - 0.10}] [expr {$y + 0.07}] [expr {$x + 0.10}] [expr {$y1 - 0.07}]
        }
    }

    # Draw a gate bar below each row and one above the last
    set reach [expr {max(0.15, $length / 2.0)}]
    set gate_left [expr {0.34 + $length / 2.0 - $reach}]
    set gate_right [expr {0.34 + ($fingers - 1) * $pitch + $length / 2.0 + $reach}]
    for {set b 0} {$b <= $rows} {incr b} {
        set y [expr {$b * $row_pitch}]
        rect poly $gate_left [expr {$y - 0.48}] $gate_right [expr {$y - 0.18}]
        for {set g 0} {$g < $fingers} {incr g} {
            set centre [expr {0.34 + $g * $pitch + $length / 2.0}]
            rect pc [expr {$centre - 0.08}] [expr {$y - 0.41}] [expr {$centre + 0.08}] [expr {$y - 0.25}]
        }
        rect metal1 [lindex $left_spine 0] [expr {$y - 0.46}] [lindex $right_spine 1] [expr {$y - 0.20}]
        foreach side [list $left_spine $right_spine] {
            via_stack [expr {([lindex $side 0] + [lindex $side 1]) / 2.0}] [expr {$y - 0.33}] metal3
        }
    }

    # Join the bars with spines on metal1 and metal3
    set low -0.46
    set high [expr {$top - 0.20}]
    foreach side [list $left_spine $right_spine] {
        lassign $side x0 x1
        rect metal1 $x0 $low $x1 $high
        rect metal3 $x0 $low $x1 $high
    }

    # Cover the source and drain strips with one metal2 sheet
    rect metal2 0.04 0.02 [expr {$right - 0.04}] [expr {$top - $row_gap - 0.02}]

    # Surround the array with an n-well tie ring and its well
    set x0 [expr {[lindex $left_spine 0] - $ring_gap}]
    set x1 [expr {[lindex $right_spine 1] + $ring_gap}]
    set y0 [expr {-0.48 - 0.27}]
    set y1 [expr {$top - 0.18 + 0.27}]
    lassign [ranger::guard::ring n $x0 $y0 $x1 $y1] wx0 wy0 wx1 wy1

    # Surround the well with a substrate tie ring
    set gap [expr {$ranger::guard::well_enclosure + $substrate_gap}]
    set sx0 [expr {$wx0 - $gap}]
    set sy0 [expr {$wy0 - $gap}]
    set sx1 [expr {$wx1 + $gap}]
    set sy1 [expr {$wy1 + $gap}]
    lassign [ranger::guard::ring p $sx0 $sy0 $sx1 $sy1] px0 py0 px1 py1

    # Label the ports
    lassign $left_spine lx0 lx1
    pin VARG metal3 $lx0 $low $lx1 $high 1
    pin VVAR metal2 0.04 0.02 [expr {$right - 0.04}] [expr {$top - $row_gap - 0.02}] 2
    pin VW metal1 $wx0 $wy0 $wx1 $y0 3
    pin VSS metal1 $px0 $py0 $px1 $sy0 4 ground
}
