# Capacitor family

namespace eval ranger::cap {
    namespace path ::ranger

    # Metal5 enclosure of MIM (MIM.c)
    variable bottom_enclosure 0.60

    # TopVia1 over MIM: the Magic contact mimcc is at least TV1.a plus
    # MIM.d on each side wide, and sits 0.2 um inside the MIM where the
    # unit is wide enough, as in the kit's own cap_cmim
    variable contact_least 1.14
    variable contact_inset 0.20

    # TopMetal1 width and space (TM1.a, TM1.b)
    variable top_width 1.64
    variable top_space 1.64

    # Smallest and largest MIM area of one device, in um2 (MIM.f, MIM.g)
    variable least_area 1.30
    variable most_area 5625.0
}

# Keys of a MIM capacitor array
#
# Every unit is one cap_cmim device of unit_width by unit_length. A value
# that needs more than MIM.g's area is an array of units, never one plate.
ranger::geometry::family cap {
    unit_width  {kind um min {1.14 {MIM.a, smallest MIM width}}}
    unit_length {kind um min {1.14 {MIM.a, smallest MIM width}}}
    rows        {kind count min {1 {one row of units}}}
    columns     {kind count min {1 {one column of units}}}
} ranger::cap::check

# Hold the area of one unit between MIM.f and MIM.g
#
# The area is counted in squares of the 5 nm grid, so that a unit
# exactly at a limit passes whatever the product's rounding.
proc ranger::cap::check {path geometry} {
    variable least_area
    variable most_area
    set grid $ranger::geometry::grid
    set width [dict get $geometry unit_width]
    set length [dict get $geometry unit_length]
    set squares [expr {round($width / $grid) * round($length / $grid)}]
    set area [format %.6g [expr {$width * $length}]]
    if {$squares < round($least_area / ($grid * $grid))} {
        ranger::geometry::fail $path unit_length \
            "unit_width $width um times unit_length $length um is $area um2, under the smallest MIM device of $least_area um2" \
            "MIM.f, smallest MIM area of one device"
    }
    if {$squares > round($most_area / ($grid * $grid))} {
        ranger::geometry::fail $path unit_length \
            "unit_width $width um times unit_length $length um is $area um2, over the largest MIM device of $most_area um2; draw an array of smaller units" \
            "MIM.g, largest MIM area of one device"
    }
}

# Round down or up to the 5 nm grid
proc ranger::cap::grid_down {value} {
    set grid $ranger::geometry::grid
    return [expr {floor($value / $grid + 1e-6) * $grid}]
}
proc ranger::cap::grid_up {value} {
    set grid $ranger::geometry::grid
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

# Plan one side of a unit: contact inset, top plate offset and gap
#
# The contact lies 0.2 um inside the MIM, or less on a narrow unit so
# that it keeps its 1.14 um. The top plate lies 0.2 um inside the MIM
# too, unless that leaves it under TM1.a, when it grows to 1.64 um and
# may reach past the MIM. offset is how far the plate reaches past the
# MIM, negative when it lies inside. The gap between two units leaves
# TM1.b between their plates, which also keeps each plate MIM.e from
# its neighbour's MIM and the MIMs MIM.b apart.
proc ranger::cap::side_plan {side} {
    variable contact_least
    variable contact_inset
    variable top_width
    variable top_space
    set inset [expr {min($contact_inset, [grid_down [expr {($side - $contact_least) / 2.0}]])}]
    set offset [expr {max(-$contact_inset, [grid_up [expr {($top_width - $side) / 2.0}]])}]
    set gap [expr {$top_space + 2 * $offset}]
    return [list $inset $offset $gap]
}

# Pitch of the units along one side
proc ranger::cap::pitch {side} {
    lassign [side_plan $side] inset offset gap
    return [expr {$side + $gap}]
}

# Outline of an array, the Metal5 sheet, as a width and a height
proc ranger::cap::size {width length rows columns} {
    variable bottom_enclosure
    set across [expr {$columns * $width + ($columns - 1) * [lindex [side_plan $width] 2] + 2 * $bottom_enclosure}]
    set high [expr {$rows * $length + ($rows - 1) * [lindex [side_plan $length] 2] + 2 * $bottom_enclosure}]
    return [list [ranger::snap $across] [ranger::snap $high]]
}

# Draw an array of units in the current frame with its outline's lower
# left corner at (x, y), and return its anchors
#
# Each unit is a MIM of width by length under a TopMetal1 plate, joined
# to it by a TopVia1 array (Magic's mimcc), over one Metal5 sheet that
# encloses every MIM by MIM.c. TopMetal1 straps of 1.64 um cross each
# gap to join the plates of neighbouring units into one top plate. The
# anchors are the top plate of the unit in row 0 and column 0 (top),
# every top plate (tops), the Metal5 sheet (bottom), which is also the
# outline, and every MIM (mims), each a box in the frame.
proc ranger::cap::draw_array {x y width length rows columns} {
    variable bottom_enclosure
    variable top_width
    lassign [side_plan $width] inset_x offset_x gap_x
    lassign [side_plan $length] inset_y offset_y gap_y
    set pitch_x [expr {$width + $gap_x}]
    set pitch_y [expr {$length + $gap_y}]
    lassign [size $width $length $rows $columns] across high

    # Draw the bottom plate under every unit
    set bottom [list $x $y [expr {$x + $across}] [expr {$y + $high}]]
    rect metal5 {*}$bottom

    # Draw each unit: MIM, top plate, then the contact over it
    set tops {}
    set mims {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set mx0 [expr {$x + $bottom_enclosure + $c * $pitch_x}]
            set my0 [expr {$y + $bottom_enclosure + $r * $pitch_y}]
            set mx1 [expr {$mx0 + $width}]
            set my1 [expr {$my0 + $length}]
            set top [list [expr {$mx0 - $offset_x}] [expr {$my0 - $offset_y}] \
                         [expr {$mx1 + $offset_x}] [expr {$my1 + $offset_y}]]
            rect mimcap $mx0 $my0 $mx1 $my1
            rect metal6 {*}$top
            rect mimcc [expr {$mx0 + $inset_x}] [expr {$my0 + $inset_y}] \
                [expr {$mx1 - $inset_x}] [expr {$my1 - $inset_y}]
            lappend mims [list $mx0 $my0 $mx1 $my1]
            lappend tops $top
        }
    }

    # Join neighbouring plates with straps across the gaps
    set half [expr {$top_width / 2.0}]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            lassign [lindex $tops [expr {$r * $columns + $c}]] tx0 ty0 tx1 ty1
            set cx [expr {($tx0 + $tx1) / 2.0}]
            set cy [expr {($ty0 + $ty1) / 2.0}]
            if {$c + 1 < $columns} {
                set next [lindex $tops [expr {$r * $columns + $c + 1}] 0]
                rect metal6 $tx1 [expr {$cy - $half}] $next [expr {$cy + $half}]
            }
            if {$r + 1 < $rows} {
                set next [lindex $tops [expr {($r + 1) * $columns + $c}] 1]
                rect metal6 [expr {$cx - $half}] $ty1 [expr {$cx + $half}] $next
            }
        }
    }

    return [dict create top [lindex $tops 0] tops $tops bottom $bottom outline $bottom mims $mims]
}

# Draw an array cell with ports PLUS (top plate) and MINUS (bottom plate)
#
# PLUS is labelled on the TopMetal1 plate of the first unit and MINUS on
# the Metal5 margin below the first row.
proc ranger::cap::draw {geometry} {
    variable bottom_enclosure
    dict with geometry {}
    set_frame 0 0 0
    set anchors [draw_array 0 0 $unit_width $unit_length $rows $columns]
    lassign [dict get $anchors bottom] bx0 by0 bx1 by1
    pin PLUS metal6 {*}[dict get $anchors top] 1
    pin MINUS metal5 $bx0 $by0 $bx1 [expr {$by0 + $bottom_enclosure}] 2
}
