# Guard family

namespace eval ranger::guard {
    namespace path ::ranger

    # Ring width, contact size and the contact row's inset from each edge (Cnt.a, Cnt.c)
    variable width 0.30
    variable contact 0.16
    variable contact_inset 0.07

    # N-well enclosure of an n+ ring (NW.e)
    variable well_enclosure 0.24
}

# Keys of a guarded group of mos devices
ranger::geometry::family guard {
    device {kind cell family mos}
    count  {kind count min {2 {a group of two devices or more}}}
} ranger::guard::check

# Paint one layer as a closed band of the given width outside an inner box
proc ranger::guard::band {layer x0 y0 x1 y1 width} {
    rect $layer [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] $y0
    rect $layer [expr {$x0 - $width}] $y1 [expr {$x1 + $width}] [expr {$y1 + $width}]
    rect $layer [expr {$x0 - $width}] $y0 $x0 $y1
    rect $layer $x1 $y0 [expr {$x1 + $width}] $y1
}

# Paint a closed tie ring outside an inner box and return its outer box
#
# Type p is a p+ substrate tie. Type n is an n+ well tie, with the
# n-well over the ring and everything inside it.
proc ranger::guard::ring {type x0 y0 x1 y1} {
    variable width
    variable contact
    variable contact_inset
    variable well_enclosure

    # Choose the tie layers
    switch -- $type {
        p {lassign {psd psc} diffusion cut}
        n {lassign {nsd nsc} diffusion cut}
        default {error "ring: unknown tie type '$type', not p or n"}
    }

    # Paint diffusion, one row of contacts and metal1
    band $diffusion $x0 $y0 $x1 $y1 $width
    band $cut [expr {$x0 - $contact_inset}] [expr {$y0 - $contact_inset}] \
        [expr {$x1 + $contact_inset}] [expr {$y1 + $contact_inset}] $contact
    band metal1 $x0 $y0 $x1 $y1 $width

    # Cover an n+ ring and its inside with n-well
    set outer [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]]
    if {$type eq "n"} {
        lassign $outer ox0 oy0 ox1 oy1
        rect nwell [expr {$ox0 - $well_enclosure}] [expr {$oy0 - $well_enclosure}] \
            [expr {$ox1 + $well_enclosure}] [expr {$oy1 + $well_enclosure}]
    }
    return $outer
}

# Read the device geometry file that a group names
proc ranger::guard::unit {path geometry} {
    set source [file join [file dirname $path] [dict get $geometry device].geom]
    return [ranger::geometry::read $source]
}

# Hold the group's diffusion within the latch-up distance of its ring
proc ranger::guard::check {path geometry} {
    latchup $path [unit $path $geometry]
}

# Refuse a device whose diffusion lies beyond the latch-up distance
#
# Every device sits in its own ring, whose sides it shares with its
# neighbours, and its diffusion crosses both centre lines of the ring's
# inner box. Its farthest point therefore lies half the inner box's
# shorter side from the ring. The distance is rounded to the nanometre,
# so that a device exactly at the limit passes. The mos family's widest
# finger, 38 um, keeps its devices within 19.675 um, so this check binds
# only on a device past that limit.
proc ranger::guard::latchup {path device} {
    set span [ranger::mos::span [dict get $device fingers] [dict get $device length] [dict get $device dummies]]
    set across [expr {$span + 2 * $ranger::mos::ring_side}]
    set along [expr {[dict get $device finger_width] + $ranger::mos::ring_below + $ranger::mos::ring_above}]
    set reach [expr {round(min($across, $along) / 2.0 * 1000) / 1000.0}]
    if {$reach > $ranger::mos::latchup} {
        set rule [expr {[dict get $device device] eq "sg13_lv_pmos" ? "LU.a" : "LU.b"}]
        ranger::geometry::fail $path device \
            "the diffusion lies [format %.3f $reach] um from its ring" "$rule, at most 20 um"
    }
}

# Draw a guarded group with ports D1..Dn, G1..Gn and VSS or VDD
#
# The devices stand side by side, each in its own tie ring, and each
# ring's right side is the next one's left, so that one closed ring
# surrounds the group. An NMOS group's p+ ring is VSS. A PMOS group is
# drawn mirrored in y, as the mos family draws it, and its n+ ring is
# VDD. The ring carries the sources, the bodies and the dummies.
proc ranger::guard::draw {geometry} {
    variable width
    set count [dict get $geometry count]
    set device [unit [dict get $geometry file] $geometry]
    set type [dict get $device device]
    set mirror [expr {$type eq "sg13_lv_pmos"}]

    # Draw the devices, one ring's width less than an outline apart
    set step 0.0
    set anchors {}
    for {set k 0} {$k < $count} {incr k} {
        set_frame [expr {$k * $step}] 0 $mirror
        set anchor [ranger::mos::device $type [dict get $device fingers] [dict get $device finger_width] \
            [dict get $device length] [dict get $device dummies]]
        if {$k == 0} {
            lassign [dict get $anchor outline] ox0 - ox1
            set step [expr {$ox1 - $ox0 - $width}]
        }
        lappend anchors $anchor
    }

    # Label each device's drain and gate
    for {set k 0} {$k < $count} {incr k} {
        set anchor [lindex $anchors $k]
        set_frame [expr {$k * $step}] 0 $mirror
        lassign [dict get $anchor gate] gx gy
        pin D[expr {$k + 1}] metal2 {*}[dict get $anchor drain] [expr {$k + 1}]
        pin G[expr {$k + 1}] metal3 [expr {$gx - 0.19}] [expr {$gy - 0.19}] [expr {$gx + 0.19}] [expr {$gy + 0.19}] \
            [expr {$count + $k + 1}]
    }

    # Label the ring along the joined source rails
    set_frame 0 0 $mirror
    lassign [dict get [lindex $anchors 0] rail] rx0 ry0 rx1 ry1
    set rx1 [expr {$rx1 + ($count - 1) * $step}]
    if {$mirror} {
        pin VDD metal1 $rx0 $ry0 $rx1 $ry1 [expr {2 * $count + 1}] power
    } else {
        pin VSS metal1 $rx0 $ry0 $rx1 $ry1 [expr {2 * $count + 1}] ground
    }
    set_frame 0 0 0
}
