# Floorplan family

namespace eval ranger::floorplan {
    namespace path ::ranger

    # Tile area budget in square micrometres
    variable area_limit 1.0e6
}

# Keys of a floorplan of four spirals in a 2 x 2 arrangement
ranger::geometry::family floorplan {
    quadrant    {kind um min {20.0 {a quadrant of at least 20 um}}}
    keepout     {kind um min {3.0 {TM1Fil.c and TM2Fil.c: TopMetal filler 3 um from TopMetal}}}
    lower_left  {kind cell family spiral}
    lower_right {kind cell family spiral}
    upper_left  {kind cell family spiral}
    upper_right {kind cell family spiral}
} ranger::floorplan::check

# Check that the tile meets its area budget and each spiral fits its quadrant
proc ranger::floorplan::check {path geometry} {
    variable area_limit
    dict with geometry {}
    set area [expr {4 * $quadrant * $quadrant}]
    if {$area > $area_limit} {
        ranger::geometry::fail $path quadrant \
            "gives a tile of [format %.0f $area] um2" "tile area budget of 1.0 mm2"
    }
    foreach position {lower_left lower_right upper_left upper_right} {
        lassign [footprint $path [dict get $geometry $position] $keepout] width height
        if {$width > $quadrant || $height > $quadrant} {
            ranger::geometry::fail $path $position \
                "needs [format %.2f $width] by [format %.2f $height] um with its keep-out" \
                "a spiral and its keep-out inside its quadrant"
        }
    }
}

# Read a spiral's geometry from beside the floorplan's file
proc ranger::floorplan::spiral {path name} {
    return [ranger::geometry::read [file join [file dirname $path] $name.geom]]
}

# Size of a spiral's IND box with its keep-out round it
#
# The keep-out also holds the leads, which reach past the IND edge.
proc ranger::floorplan::footprint {path name keepout} {
    set spiral [spiral $path $name]
    dict with spiral {}
    lassign [dict get [ranger::spiral::frame $outer $width $spacing $turns] ind] x0 y0 x1 y1
    set reach [expr {max($keepout, $ranger::spiral::lead)}]
    return [list [expr {$x1 - $x0 + 2 * $reach}] [expr {$y1 - $y0 + 2 * $reach}]]
}

# Name of the net of a spiral's metal, such as L1 for spiral_l1
proc ranger::floorplan::net {name} {
    return [string toupper [regsub {^spiral_} $name {}]]
}

# Ports of a floorplan, each spiral's leads in the order of its quadrants, then VSS
proc ranger::floorplan::ports {geometry} {
    set ports {}
    foreach position {lower_left lower_right upper_left upper_right} {
        set net [net [dict get $geometry $position]]
        lappend ports ${net}_LA ${net}_LB
    }
    lappend ports VSS
    return $ports
}

# Draw a floorplan cell with each spiral's leads and VSS as ports
#
# Each spiral with its shield sits at the centre of its quadrant, its
# leads labelled as ports after its net name, such as L1_LA and L1_LB.
# Each shield's tie carries its own VSS port, which the tile above joins.
# The fill step then fills the tile, with Metal1 and the top metals
# outside the keep-outs, and the other layers inside IND too, clear of
# the turns.
proc ranger::floorplan::draw {geometry} {
    dict with geometry {}
    set path [dict get $geometry file]
    set ports [ports $geometry]
    set half $quadrant
    set centres [list \
        lower_left  [list [expr {-$half / 2.0}] [expr {-$half / 2.0}]] \
        lower_right [list [expr {$half / 2.0}] [expr {-$half / 2.0}]] \
        upper_left  [list [expr {-$half / 2.0}] [expr {$half / 2.0}]] \
        upper_right [list [expr {$half / 2.0}] [expr {$half / 2.0}]]]

    # Draw each spiral centred in its quadrant
    set requests [list [list area [expr {-$half}] [expr {-$half}] $half $half]]
    foreach {position centre} $centres {
        set name [dict get $geometry $position]
        set spiral [spiral $path $name]
        set places [ranger::spiral::frame [dict get $spiral outer] [dict get $spiral width] \
            [dict get $spiral spacing] [dict get $spiral turns]]
        lassign [dict get $places ind] x0 y0 x1 y1
        lassign $centre cx cy
        set dx [snap [expr {$cx - ($x0 + $x1) / 2.0}]]
        set dy [snap [expr {$cy - ($y0 + $y1) / 2.0}]]
        puts "cell floorplan: $name at the $position, centre ($dx, $dy)"
        set_frame $dx $dy 0
        ranger::spiral::draw_shielded $spiral $places [net $name]_LA [net $name]_LB [llength $ports]

        # Label the leads
        foreach lead {la lb} {
            set port [net $name]_[string toupper $lead]
            pin $port metal7 {*}[ranger::spiral::lead_pin [dict get $places $lead]] [expr {[lsearch $ports $port] + 1}]
        }

        # Keep Metal1 and top metal fill off the spiral and its shield
        set reach [expr {max($keepout, $ranger::spiral::lead)}]
        lappend requests [list metal {*}[place [expr {$x0 - $reach}] [expr {$y0 - $reach}] \
            [expr {$x1 + $reach}] [expr {$y1 + $reach}]]]
    }
    set_frame 0 0 0
    fill_request $requests
}
