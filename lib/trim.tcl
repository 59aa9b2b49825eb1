# Trim bank family

namespace eval ranger::trim {
    namespace path ::ranger

    # Bits of the bank, TRIM0 the least significant
    variable bits 3

    # Space between the columns of switch and array, at least Mn.f
    # between the Metal5 sheets of two bits
    variable column_gap 1.0

    # Space from a switch's tie ring up to its array's Metal5 sheet,
    # which keeps the Via4s under the sheet 0.81 um from the MIM (the
    # kit's Magic rule MIM.i)
    variable array_gap 0.5

    # Enclosure of a via bar in the drain bus (Vn.c1), and the shortest
    # landing of Metal2 to Metal4 on the bus, which holds one via with
    # its endcaps and Mn.d's 0.144 um2 on the bus's 0.30 um
    variable via_endcap 0.05
    variable landing 0.50
}

# Keys of a binary-weighted bank of MIM arrays with NMOS switches
#
# Bit b has 2^b cap units and a switch of 2^b times switch_fingers.
# Each key takes its rules from the cap or mos family's key of the same
# meaning, so that the bank's units and switches follow those families.
ranger::geometry::family trim_bank [dict create \
    unit_width          [dict get $ranger::geometry::families cap keys unit_width] \
    unit_length         [dict get $ranger::geometry::families cap keys unit_length] \
    switch_finger_width [dict get $ranger::geometry::families mos keys finger_width] \
    switch_fingers      [dict get $ranger::geometry::families mos keys fingers] \
    length              [dict get $ranger::geometry::families mos keys length] \
    dummies             [dict get $ranger::geometry::families mos keys dummies] \
] ranger::trim::check

# Hold each unit to the cap family's area rules and the switch to even fingers
proc ranger::trim::check {path geometry} {
    ranger::cap::check $path $geometry
    if {[dict get $geometry switch_fingers] % 2} {
        ranger::geometry::fail $path switch_fingers "must be even, so that both ends are sources" \
            "dummies share the source rail"
    }
}

# Draw a bank cell with ports VARG, TRIM0, TRIM1, TRIM2 and VSS
#
# Each bit is a column: its switch, an sg13_lv_nmos of the mos family in
# its own tie ring, below one row of 2^b cap units of the cap family.
# The switch's drain bus rises through Via2, Via3 and Via4 bars to a
# Metal5 sheet that joins the array's bottom plate. TopMetal1 straps
# join the top plates of the three arrays into VARG, and a Metal1 bar
# joins the switches' source rails, which carry their sources, bodies
# and dummies, into VSS. Each gate's Metal3 pad is its TRIM port.
proc ranger::trim::draw {geometry} {
    variable bits
    variable column_gap
    variable array_gap
    variable via_endcap
    variable landing
    dict with geometry {}

    set left 0.0
    set arrays {}
    set gates {}
    set rails {}
    for {set b 0} {$b < $bits} {incr b} {
        set units [expr {1 << $b}]

        # Draw the switch in its column, with its outline's left edge at left
        set origin [expr {$left + $ranger::mos::ring_side + $ranger::mos::tap}]
        set_frame $origin 0 0
        set switch [ranger::mos::device sg13_lv_nmos [expr {$units * $switch_fingers}] \
            $switch_finger_width $length $dummies]
        lassign [dict get $switch outline] ox0 oy0 ox1 oy1

        # Lift the drain bus to Metal5, on a landing that a switch with a
        # single drain lengthens
        lassign [dict get $switch drain] dl db dr dt
        set centre [expr {($dl + $dr) / 2.0}]
        set dl [expr {min($dl, $centre - $landing / 2.0)}]
        set dr [expr {max($dr, $centre + $landing / 2.0)}]
        foreach layer {metal2 metal3 metal4} {
            rect $layer $dl $db $dr $dt
        }
        foreach layer {via2 via3 via4} {
            rect $layer [expr {$dl + $via_endcap}] [expr {$db + $via_endcap}] \
                [expr {$dr - $via_endcap}] [expr {$dt - $via_endcap}]
        }

        # Draw the array above the switch, and join its sheet to the drain bus
        set ay [expr {$oy1 + $array_gap}]
        set anchors [ranger::cap::draw_array $ox0 $ay $unit_width $unit_length 1 $units]
        lassign [dict get $anchors bottom] sx0 sy0 sx1 sy1
        rect metal5 [expr {min($dl, $sx0)}] $db [expr {max($dr, $sx1)}] $sy0

        # Keep the anchors in cell coordinates
        set tops [lmap box [dict get $anchors tops] {
            lassign $box x0 y0 x1 y1
            list [expr {$x0 + $origin}] $y0 [expr {$x1 + $origin}] $y1
        }]
        lappend arrays $tops
        lassign [dict get $switch gate] gx gy
        dict set gates $b [list [expr {$gx + $origin}] $gy]
        lassign [dict get $switch rail] rx0 ry0 rx1 ry1
        lappend rails [list [expr {$rx0 + $origin}] $ry0 [expr {$rx1 + $origin}] $ry1]

        # Start the next column past the wider of switch and array
        set right [expr {$origin + max($ox1, $sx1)}]
        set left [expr {$right + $column_gap}]
    }
    set_frame 0 0 0

    # Join the top plates of neighbouring arrays with TopMetal1 straps
    set half [expr {$ranger::cap::top_width / 2.0}]
    for {set b 1} {$b < $bits} {incr b} {
        lassign [lindex $arrays [expr {$b - 1}] end] px0 py0 px1 py1
        lassign [lindex $arrays $b 0] nx0 ny0 nx1 ny1
        set cy [expr {($py0 + $py1) / 2.0}]
        rect metal6 $px1 [expr {$cy - $half}] $nx0 [expr {$cy + $half}]
    }

    # Join the source rails with a Metal1 bar
    lassign [lindex $rails 0] vx0 vy0
    lassign [lindex $rails end] - - vx1 vy1
    rect metal1 $vx0 $vy0 $vx1 $vy1

    # Label the ports
    pin VARG metal6 {*}[lindex $arrays 0 0] 1
    for {set b 0} {$b < $bits} {incr b} {
        lassign [dict get $gates $b] gx gy
        pin TRIM$b metal3 [expr {$gx - 0.19}] [expr {$gy - 0.19}] [expr {$gx + 0.19}] [expr {$gy + 0.19}] [expr {$b + 2}]
    }
    pin VSS metal1 $vx0 $vy0 $vx1 $vy1 [expr {$bits + 2}] ground
}
