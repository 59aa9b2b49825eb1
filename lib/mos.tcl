# MOS family

namespace eval ranger::mos {
    namespace path ::ranger

    # Contact and spacing sizes (SG13G2 Layout Rules, sections 5.5 to 5.16)
    variable contact 0.16
    variable contact_enclosure 0.07
    variable contact_to_gate 0.11
    variable strip 0.11

    # Tie ring width, the guard family's
    variable tap $::ranger::guard::width

    # Ring inner edges, measured from the device diffusion
    variable ring_below 0.65
    variable ring_side 0.65
    variable ring_above 0.70

    # Latch-up distance to a tie (LU.a, LU.b)
    variable latchup 20.0
}

# Keys of a multi-finger device
ranger::geometry::family mos {
    device       {kind choice choices {{sg13_lv_nmos sg13_lv_pmos} {thin-oxide devices of the plan}}}
    fingers      {kind count min {2 {one finger each side of a drain}}}
    finger_width {kind um min {0.45 {M1.d: 0.09 um2 of Metal1 on a drain strip}} max {38.0 {LU.a and LU.b with the tie ring on both sides}}}
    length       {kind um min {0.13 {Gat.a1 and Gat.a2}}}
    dummies      {kind count min {1 {a dummy finger at each end}}}
} ranger::mos::check

# Keys of an inverter
ranger::geometry::family inverter {
    nmos_fingers {kind count min {2 {one finger each side of a drain}}}
    nmos_width   {kind um min {0.45 {M1.d: 0.09 um2 of Metal1 on a drain strip}} max {38.0 {LU.b with the tie ring on both sides}}}
    pmos_fingers {kind count min {2 {one finger each side of a drain}}}
    pmos_width   {kind um min {0.45 {M1.d: 0.09 um2 of Metal1 on a drain strip}} max {38.0 {LU.a with the tie ring on both sides}}}
    length       {kind um min {0.13 {Gat.a1 and Gat.a2}}}
    dummies      {kind count min {1 {a dummy finger at each end}}}
} ranger::mos::check_inverter

# Require sources at both ends of a device
proc ranger::mos::check {path geometry} {
    if {[dict get $geometry fingers] % 2} {
        ranger::geometry::fail $path fingers "must be even, so that both ends are sources" \
            "dummies share the source rail"
    }
}

# Apply the device check to both halves of an inverter
proc ranger::mos::check_inverter {path geometry} {
    foreach side {nmos pmos} {
        if {[dict get $geometry ${side}_fingers] % 2} {
            ranger::geometry::fail $path ${side}_fingers "must be even, so that both ends are sources" \
                "dummies share the source rail"
        }
    }
}

# Gate pitch of a device
proc ranger::mos::pitch {length} {
    variable contact
    variable contact_to_gate
    return [expr {$length + $contact + 2 * $contact_to_gate}]
}

# Length of a device's diffusion, across its fingers and dummies
proc ranger::mos::span {fingers length dummies} {
    variable contact
    variable contact_enclosure
    return [expr {2 * $contact_enclosure + $contact + ($fingers + 2 * $dummies) * [pitch $length]}]
}

# Centre of source or drain strip k
proc ranger::mos::strip_x {k length} {
    variable contact
    variable contact_enclosure
    return [expr {$contact_enclosure + $contact / 2.0 + $k * [pitch $length]}]
}

# Draw one device in the current frame and return its anchors
#
# The frame is the device's own: diffusion from (0, 0) up to the finger
# width, source rail and dummy gate pads below, gate bus and drain bus
# above. A PMOS is drawn in a frame mirrored in y.
proc ranger::mos::device {type fingers width length dummies} {
    variable contact
    variable contact_enclosure
    variable contact_to_gate
    variable strip
    variable tap
    variable ring_below
    variable ring_side
    variable ring_above

    # Choose layers and tie by type
    if {$type eq "sg13_lv_nmos"} {
        lassign {nmos ndiff ndc p} gate_layer diff_layer diff_contact tie
    } else {
        lassign {pmos pdiff pdc n} gate_layer diff_layer diff_contact tie
    }

    # Place gates and diffusion
    set pitch [pitch $length]
    set gates [expr {$fingers + 2 * $dummies}]
    set first 0.34
    set right [span $fingers $length $dummies]
    rect $diff_layer 0 0 $right $width
    for {set g 0} {$g < $gates} {incr g} {
        set x0 [expr {$first + $g * $pitch}]
        set x1 [expr {$x0 + $length}]
        rect $gate_layer $x0 0 $x1 $width
        if {$g < $dummies || $g >= $dummies + $fingers} {

            # Extend each dummy gate down to a pad on the source rail
            set centre [expr {($x0 + $x1) / 2.0}]
            set half [expr {max(0.15, $length / 2.0)}]
            rect poly $x0 -0.22 $x1 0
            rect poly $x0 $width $x1 [expr {$width + 0.18}]
            rect poly [expr {$centre - $half}] -0.52 [expr {$centre + $half}] -0.22
            rect pc [expr {$centre - 0.08}] -0.45 [expr {$centre + 0.08}] -0.29
        } else {

            # Extend each active gate down by its end cap and up to the bar
            rect poly $x0 -0.18 $x1 0
            rect poly $x0 $width $x1 [expr {$width + 0.18}]
            set centre [expr {($x0 + $x1) / 2.0}]
            rect pc [expr {$centre - 0.08}] [expr {$width + 0.25}] [expr {$centre + 0.08}] [expr {$width + 0.41}]
        }
    }

    # Join the active gates with a poly bar and a metal1 bus
    set reach [expr {max(0.15, $length / 2.0)}]
    set bar_left [expr {$first + $dummies * $pitch + $length / 2.0 - $reach}]
    set bar_right [expr {$first + ($dummies + $fingers - 1) * $pitch + $length / 2.0 + $reach}]
    rect poly $bar_left [expr {$width + 0.18}] $bar_right [expr {$width + 0.48}]
    set bus_left -0.33
    set bus_right [expr {$bar_right - $reach + 0.13}]
    rect metal1 $bus_left [expr {$width + 0.20}] $bus_right [expr {$width + 0.46}]
    set gate_x -0.15
    set gate_y [expr {$width + 0.33}]
    via_stack $gate_x $gate_y metal3

    # Contact every source and drain strip
    set drains {}
    for {set k 0} {$k <= $gates} {incr k} {
        set x [strip_x $k $length]
        rect $diff_contact [expr {$x - $contact / 2.0}] $contact_enclosure \
            [expr {$x + $contact / 2.0}] [expr {$width - $contact_enclosure}]
        set active [expr {$k - $dummies}]
        if {$active > 0 && $active < $fingers && $active % 2} {

            # Lift each drain to metal2
            lappend drains $x
            rect metal1 [expr {$x - $strip}] 0.02 [expr {$x + $strip}] [expr {$width - 0.02}]
            rect via1 [expr {$x - 0.10}] 0.07 [expr {$x + 0.10}] [expr {$width - 0.07}]
            rect metal2 [expr {$x - $strip}] 0.02 [expr {$x + $strip}] [expr {$width + 1.00}]
        } else {

            # Run each source down to the rail
            rect metal1 [expr {$x - $strip}] -0.24 [expr {$x + $strip}] [expr {$width - 0.02}]
        }
    }

    # Join the drains with a metal2 bus over the far ring
    set drain_left [expr {[lindex $drains 0] - $strip}]
    set drain_right [expr {[lindex $drains end] + $strip}]
    rect metal2 $drain_left [expr {$width + $ring_above}] $drain_right [expr {$width + $ring_above + $tap}]

    # Surround the device with a tie ring and fill the rail side with metal1
    #
    # A PMOS's n+ ring brings the n-well with it.
    set x0 [expr {-$ring_side}]
    set y0 [expr {-$ring_below}]
    set x1 [expr {$right + $ring_side}]
    set y1 [expr {$width + $ring_above}]
    set outline [ranger::guard::ring $tie $x0 $y0 $x1 $y1]
    rect metal1 $x0 $y0 $x1 -0.24

    # Return the anchors that callers route to
    return [dict create \
        gate [list $gate_x $gate_y] \
        drain [list $drain_left [expr {$width + $ring_above}] $drain_right [expr {$width + $ring_above + $tap}]] \
        first_drain [lindex $drains 0] \
        rail [list [expr {$x0 - $tap}] [expr {$y0 - $tap}] [expr {$x1 + $tap}] $y0] \
        outline $outline]
}

# Draw a multi-finger device cell with ports D, G and VSS or VDD
#
# The ring port joins the sources, the body, the tie ring and both
# dummies. It is VSS on an NMOS and VDD on a PMOS.
proc ranger::mos::draw {geometry} {
    dict with geometry {}
    set mirror [expr {$device eq "sg13_lv_pmos"}]
    set_frame 0 0 $mirror
    set anchors [device $device $fingers $finger_width $length $dummies]

    # Label the ports
    lassign [dict get $anchors gate] gx gy
    pin D metal2 {*}[dict get $anchors drain] 1
    pin G metal3 [expr {$gx - 0.19}] [expr {$gy - 0.19}] [expr {$gx + 0.19}] [expr {$gy + 0.19}] 2
    if {$mirror} {
        pin VDD metal1 {*}[dict get $anchors rail] 3 power
    } else {
        pin VSS metal1 {*}[dict get $anchors rail] 3 ground
    }
    set_frame 0 0 0
}

# Draw an inverter cell with ports A, Y, VDD and VSS
#
# The NMOS sits below and the PMOS above, mirrored, so that both gate
# buses and both drain buses face the gap between the two tie rings.
proc ranger::mos::draw_inverter {geometry} {
    dict with geometry {}
    variable ring_above
    variable tap

    # Draw the NMOS
    set_frame 0 0 0
    set lower [device sg13_lv_nmos $nmos_fingers $nmos_width $length $dummies]

    # Draw the PMOS above it, mirrored
    set gap 0.60
    set top [expr {$nmos_width + $ring_above + $tap + $gap + $pmos_width + $ring_above + $tap}]
    set_frame 0 $top 1
    set upper [device sg13_lv_pmos $pmos_fingers $pmos_width $length $dummies]

    # Join the gates on metal3
    set_frame 0 0 0
    lassign [dict get $lower gate] gx lower_y
    set upper_y [expr {$top - [lindex [dict get $upper gate] 1]}]
    rect metal3 [expr {$gx - 0.13}] [expr {$lower_y - 0.13}] [expr {$gx + 0.13}] [expr {$upper_y + 0.13}]

    # Join the drains on metal2
    set x [dict get $lower first_drain]
    set lower_top [lindex [dict get $lower drain] 1]
    set upper_bottom [expr {$top - [lindex [dict get $upper drain] 1]}]
    rect metal2 [expr {$x - 0.11}] $lower_top [expr {$x + 0.11}] $upper_bottom

    # Label the ports
    pin A metal3 [expr {$gx - 0.13}] [expr {$lower_y - 0.13}] [expr {$gx + 0.13}] [expr {$upper_y + 0.13}] 1
    pin Y metal2 [expr {$x - 0.11}] $lower_top [expr {$x + 0.11}] $upper_bottom 2
    lassign [dict get $upper rail] x0 y0 x1 y1
    pin VDD metal1 $x0 [expr {$top - $y1}] $x1 [expr {$top - $y0}] 3 power
    pin VSS metal1 {*}[dict get $lower rail] 4 ground
}
