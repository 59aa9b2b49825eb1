# Tank family

namespace eval ranger::tank {
    namespace path ::ranger

    # Space from the via stack under LB's lead down to the device's ring
    variable gap 2.0

    # Width of the Metal1 bar that joins the device's rail to the shield's tie
    variable tie_bar 1.0
}

# Keys of a spiral whose LB lead runs down to a MOS drain
#
# The output stage's tank is such a cell, spiral_lout on M3's drain.
ranger::geometry::family tank {
    spiral {kind cell family spiral}
    device {kind cell family mos}
    stack  {kind um min {1.90 {TV2.a with TV2.c and TV2.d, room for one TopVia2}}}
} ranger::tank::check

# Require an NMOS, whose ring and rail are VSS as the shield's tie is
proc ranger::tank::check {path geometry} {
    set device [ranger::geometry::read [file join [file dirname $path] [dict get $geometry device].geom]]
    if {[dict get $device device] ne "sg13_lv_nmos"} {
        ranger::geometry::fail $path device "names a [dict get $device device]" \
            "an sg13_lv_nmos, whose rail is VSS like the shield's tie"
    }
}

# Draw a tank cell with ports VDDO, D, G and VSS
#
# The spiral and its shield sit as in the spiral's own cell, with LA's
# lead as the port VDDO. LB's lead runs on down to a via stack from
# Metal2 up to TopMetal2 across its whole width, and the device sits
# below the stack, centred under the lead, with a Metal2 bar from its
# drain bus up into the stack. A Metal1 bar joins the device's rail to
# the shield's tie strip through the gap between the two leads, so that
# VSS is one net in the cell.
proc ranger::tank::draw {geometry} {
    variable gap
    variable tie_bar
    dict with geometry {}
    set path [dict get $geometry file]
    set coil [ranger::geometry::read [file join [file dirname $path] $spiral.geom]]
    set mos [ranger::geometry::read [file join [file dirname $path] $device.geom]]

    # Draw the spiral and its shield
    set_frame 0 0 0
    set places [ranger::spiral::frame [dict get $coil outer] [dict get $coil width] \
        [dict get $coil spacing] [dict get $coil turns]]
    ranger::spiral::draw_shielded $coil $places VDDO D 4
    lassign [dict get $places ind] x0 y0 x1 y1

    # Run LB's lead down into a via stack from Metal2 across its width
    lassign [dict get $places lb] lx0 ly0 lx1 ly1
    set width [expr {$lx1 - $lx0}]
    set base [expr {$ly0 - $stack}]
    set_frame $lx0 $base 0
    ranger::strap::stack metal2 $width $stack 0.0 [ranger::strap::filled metal2 $width $stack]

    # Place the device below the stack, centred under the lead
    set span [ranger::mos::span [dict get $mos fingers] [dict get $mos length] [dict get $mos dummies]]
    set top [expr {[dict get $mos finger_width] + $ranger::mos::ring_above + $ranger::mos::tap}]
    set dx [snap [expr {($lx0 + $lx1) / 2.0 - $span / 2.0}]]
    set dy [snap [expr {$base - $gap - $top}]]
    set_frame $dx $dy 0
    set anchors [ranger::mos::device sg13_lv_nmos [dict get $mos fingers] [dict get $mos finger_width] \
        [dict get $mos length] [dict get $mos dummies]]

    # Run the drain bus up into the stack
    lassign [dict get $anchors drain] dl db dr dt
    rect metal2 $dl $db $dr [expr {$base - $dy}]

    # Join the device's rail to the tie strip between the leads
    lassign [dict get $anchors rail] rl rb rr rt
    lassign [dict get $places la] ax0 ay0 ax1 ay1
    set middle [expr {($ax1 + $lx0) / 2.0 - $dx}]
    set half [expr {$tie_bar / 2.0}]
    rect metal1 [expr {$middle - $half}] $rb $rl $rt
    rect metal1 [expr {$middle - $half}] $rb [expr {$middle + $half}] [expr {$y0 + $ranger::shield::metal_to - $dy}]

    # Label the ports
    lassign [dict get $anchors gate] gx gy
    pin D metal2 $dl [expr {$dt + 0.5}] $dr [expr {$dt + 1.5}] 2
    pin G metal3 [expr {$gx - 0.19}] [expr {$gy - 0.19}] [expr {$gx + 0.19}] [expr {$gy + 0.19}] 3
    pin VSS metal1 {*}[dict get $anchors rail] 4 ground
    set_frame 0 0 0
    pin VDDO metal7 {*}[ranger::spiral::lead_pin [dict get $places la]] 1
}
