# Strap family

namespace eval ranger::strap {
    namespace path ::ranger

    # Metals from Metal1 to TopMetal2, by Magic layer
    variable metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}

    # Via layers from the bottom up: key, Magic layer, the metal below,
    # cut, Magic region, space between cuts and enclosure
    #
    # Each cut is one Magic contact region, which the kit's cif output
    # turns into exactly one cut of the given size (squares-grid border
    # size spacing in the kit's Magic cif output). Both metals cover the
    # footprint, so one enclosure serves each side, the larger of the
    # two metals' rules: Vn.c1 endcap 0.05 um for Via1 to Via4 on every
    # side, TV1.d 0.42 um for TopVia1 (TV1.c asks 0.10 um of Metal5) and
    # TV2.c and TV2.d 0.50 um for TopVia2.
    #
    # Via1 to Via4 keep Vn.b1's 0.29 um in both directions, though the
    # rule asks it in one only. A footprint that holds one TopVia2 holds
    # at least 4 rows at that space, and an array held to 3 rows at Vn.b's
    # 0.22 um never holds more cuts.
    variable vias {
        via1    {layer via1 below metal1 cut 0.19 region 0.20 space 0.29 enclosure 0.05}
        via2    {layer via2 below metal2 cut 0.19 region 0.20 space 0.29 enclosure 0.05}
        via3    {layer via3 below metal3 cut 0.19 region 0.20 space 0.29 enclosure 0.05}
        via4    {layer via4 below metal4 cut 0.19 region 0.20 space 0.29 enclosure 0.05}
        topvia1 {layer via5 below metal5 cut 0.42 region 0.62 space 0.42 enclosure 0.42}
        topvia2 {layer via6 below metal6 cut 0.90 region 1.90 space 1.06 enclosure 0.50}
    }

    # Length of TopMetal2 under port B at the far end of the run
    variable port_length 2.0
}

# Keys of a via stack from a bottom metal up to a TopMetal2 run
#
# The footprint is width across the run by height along it. Each via
# key is that layer's count of cuts in the footprint.
ranger::geometry::family strap {
    bottom  {kind choice choices {{metal1 metal3} {Metal1, or Metal3 of the varactor's gate spine}}}
    width   {kind um min {2.0 {TM2.a, smallest TopMetal2 width}}}
    height  {kind um min {1.90 {TV2.a with TV2.c and TV2.d, room for one TopVia2}}}
    length  {kind um min {0.0 {a run of zero or more}}}
    via1    {kind count min {0 {zero or more cuts}}}
    via2    {kind count min {0 {zero or more cuts}}}
    via3    {kind count min {0 {zero or more cuts}}}
    via4    {kind count min {0 {zero or more cuts}}}
    topvia1 {kind count min {0 {zero or more cuts}}}
    topvia2 {kind count min {0 {zero or more cuts}}}
} ranger::strap::check

# Whole cuts of a pitch that fit along a side inside the enclosure
proc ranger::strap::fit {side enclosure cut space} {
    set room [expr {$side - 2 * $enclosure - $cut}]
    if {$room < -1e-9} {
        return 0
    }
    return [expr {int(floor($room / ($cut + $space) + 1e-6)) + 1}]
}

# Columns and rows of a via layer that fit a footprint
proc ranger::strap::room {key width height} {
    variable vias
    set via [dict get $vias $key]
    set columns [fit $width [dict get $via enclosure] [dict get $via cut] [dict get $via space]]
    set rows [fit $height [dict get $via enclosure] [dict get $via cut] [dict get $via space]]
    return [list $columns $rows]
}

# Most cuts of a via layer that fit a footprint
proc ranger::strap::capacity {key width height} {
    lassign [room $key $width $height] columns rows
    return [expr {$columns * $rows}]
}

# Via layers below and above the bottom metal
proc ranger::strap::layers {bottom} {
    variable vias
    variable metals
    set below {}
    set above {}
    dict for {key via} $vias {
        if {[lsearch -exact $metals [dict get $via below]] < [lsearch -exact $metals $bottom]} {
            lappend below $key
        } else {
            lappend above $key
        }
    }
    return [list $below $above]
}

# Hold each via count to its layer and to the footprint
proc ranger::strap::check {path geometry} {
    dict with geometry {}
    lassign [layers $bottom] below above

    # Refuse cuts below the bottom metal
    foreach key $below {
        if {[dict get $geometry $key] != 0} {
            ranger::geometry::fail $path $key \
                "[dict get $geometry $key] cuts below the bottom metal $bottom, where there is none" \
                "no via under the bottom metal"
        }
    }

    # Require cuts on every layer above it, within the footprint
    foreach key $above {
        set count [dict get $geometry $key]
        if {$count < 1} {
            ranger::geometry::fail $path $key "0 cuts, where the stack from $bottom to TopMetal2 needs one" \
                "at least one cut a layer above the bottom metal"
        }
        set most [capacity $key $width $height]
        if {$count > $most} {
            ranger::geometry::fail $path $key \
                "$count cuts do not fit a footprint of $width um by $height um, which holds $most" \
                [rule $key]
        }
    }
}

# Rules that set a via layer's array
proc ranger::strap::rule {key} {
    switch -- $key {
        topvia1 {return "TV1.a, TV1.b, TV1.c and TV1.d"}
        topvia2 {return "TV2.a, TV2.b, TV2.c and TV2.d"}
        default {return "Vn.a, Vn.b1 and Vn.c1"}
    }
}

# Lower left corner of an array's first cut, centred in the footprint
proc ranger::strap::origin {cut pitch columns rows width height} {
    set grid $ranger::geometry::grid
    set x [expr {floor(($width - ($columns - 1) * $pitch - $cut) / 2.0 / $grid + 1e-6) * $grid}]
    set y [expr {floor(($height - ($rows - 1) * $pitch - $cut) / 2.0 / $grid + 1e-6) * $grid}]
    return [list $x $y]
}

# Paint a via stack under a TopMetal2 run in the current frame
#
# Every metal from the bottom one up covers the footprint of width by
# height from the frame's origin, and TopMetal2 runs on from its top
# edge for the run's length. Each via layer is its count of cuts in
# counts, row by row.
proc ranger::strap::stack {bottom width height length counts} {
    variable vias
    variable metals

    # Draw the metals over the footprint and the run
    foreach metal [lrange $metals [lsearch -exact $metals $bottom] end] {
        rect $metal 0 0 $width $height
    }
    rect metal7 0 0 $width [expr {$height + $length}]

    # Draw each via layer as its count of cuts
    dict for {key via} $vias {
        set count [dict get $counts $key]
        if {$count == 0} {
            continue
        }
        set cut [dict get $via cut]
        set pitch [expr {$cut + [dict get $via space]}]
        set columns [lindex [room $key $width $height] 0]
        set rows [expr {($count + $columns - 1) / $columns}]
        lassign [origin $cut $pitch $columns $rows $width $height] x0 y0
        set border [expr {([dict get $via region] - $cut) / 2.0}]
        for {set index 0} {$index < $count} {incr index} {
            set x [expr {$x0 + ($index % $columns) * $pitch - $border}]
            set y [expr {$y0 + ($index / $columns) * $pitch - $border}]
            rect [dict get $via layer] $x $y [expr {$x + $cut + 2 * $border}] [expr {$y + $cut + 2 * $border}]
        }
    }
}

# Counts of a stack from a bottom metal that fill its footprint
proc ranger::strap::filled {bottom width height} {
    lassign [layers $bottom] below above
    set counts [dict create]
    foreach key $below {
        dict set counts $key 0
    }
    foreach key $above {
        dict set counts $key [capacity $key $width $height]
    }
    return $counts
}

# Draw a strap with ports A (bottom metal) and B (end of the run)
#
# B covers the last 2 um of TopMetal2.
proc ranger::strap::draw {geometry} {
    variable port_length
    dict with geometry {}
    set_frame 0 0 0
    stack $bottom $width $height $length $geometry

    # Label the ports
    set top [expr {$height + $length}]
    pin A $bottom 0 0 $width $height 1
    pin B metal7 0 [expr {max(0.0, $top - $port_length)}] $width $top 2
}
