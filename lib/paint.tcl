# Painting helpers

namespace eval ranger {
    # Place every shape relative to an origin, optionally mirrored in y
    variable frame {0 0 1}

    # GDS edits that Magic cannot make, kept for the export step
    variable extra {}

    # Areas that the fill step fills and keeps clear
    variable fill {}

    # Spirals drawn in the cell, for the extraction step
    variable spirals {}
}

# Round a coordinate to the 5 nm manufacturing grid
proc ranger::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Set the frame that later shapes are drawn in
proc ranger::set_frame {dx dy {mirror 0}} {
    variable frame
    set frame [list $dx $dy [expr {$mirror ? -1 : 1}]]
}

# Map a local rectangle to cell coordinates
proc ranger::place {x0 y0 x1 y1} {
    variable frame
    lassign $frame dx dy sy
    set ya [expr {$dy + $sy * $y0}]
    set yb [expr {$dy + $sy * $y1}]
    set xa [expr {$dx + $x0}]
    set xb [expr {$dx + $x1}]
    return [list [snap [expr {min($xa, $xb)}]] [snap [expr {min($ya, $yb)}]] \
                 [snap [expr {max($xa, $xb)}]] [snap [expr {max($ya, $yb)}]]]
}

# Paint one rectangle
proc ranger::rect {layer x0 y0 x1 y1} {
    box values {*}[place $x0 $y0 $x1 $y1]
    paint $layer
}

# Paint a polygon of axis-parallel and 45-degree edges
proc ranger::polygon {layer points} {
    variable frame
    lassign $frame dx dy sy
    set placed {}
    foreach {x y} $points {
        lappend placed [snap [expr {$dx + $x}]] [snap [expr {$dy + $sy * $y}]]
    }
    magic::polygon $layer {*}$placed
}

# Erase one layer from a rectangle
proc ranger::clear {layer x0 y0 x1 y1} {
    box values {*}[place $x0 $y0 $x1 $y1]
    erase $layer
}

# Keep a GDS box for the export step
proc ranger::extra_box {layer datatype x0 y0 x1 y1} {
    variable extra
    lappend extra [list box $layer $datatype {*}[place $x0 $y0 $x1 $y1]]
}

# Ask the export step to drop a GDS layer that Magic writes
proc ranger::extra_drop {layer datatype} {
    variable extra
    if {[list drop $layer $datatype] ni $extra} {
        lappend extra [list drop $layer $datatype]
    }
}

# Keep a GDS text for the export step
proc ranger::extra_text {layer datatype text x y} {
    variable extra
    lassign [place $x $y $x $y] px py
    lappend extra [list text $layer $datatype $text $px $py]
}

# Paint a via stack from metal1 up to the named top metal, centred on a point
#
# The metal1 pad is only the via's own landing, so the caller's bar must
# run past it to give the endcap. Upper pads are 0.38 um square, the
# smallest that meets the Metal(n) minimum area (Mn.d).
proc ranger::via_stack {x y top} {
    set cut 0.10
    set levels {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    foreach layer $levels {
        if {[string match via* $layer]} {
            set half $cut
        } elseif {$layer eq "metal1"} {
            set half 0.13
        } else {
            set half 0.19
        }
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$layer eq $top} {
            return
        }
    }
    error "via_stack: unknown top metal $top"
}

# Label a port on metal
proc ranger::pin {name layer x0 y0 x1 y1 index {use signal}} {
    box values {*}[place $x0 $y0 $x1 $y1]
    label $name c $layer
    port make $index
    port use $use
    port class inout
}

# Label a net on metal, without making it a port
proc ranger::tag {name layer x0 y0 x1 y1} {
    box values {*}[place $x0 $y0 $x1 $y1]
    label $name c $layer
}

# Keep the fill step's areas, each a kind and a box in cell coordinates
proc ranger::fill_request {requests} {
    variable fill
    set fill $requests
}

# Keep a drawn spiral for the extraction step
#
# Each entry names the spiral's geometry file, the nets of its LA and
# LB leads as labelled in the cell, and its IND box in cell coordinates.
proc ranger::spiral_record {geometry la lb x0 y0 x1 y1} {
    variable spirals
    lappend spirals [list $geometry $la $lb {*}[place $x0 $y0 $x1 $y1]]
}

# Write a list of lines beside the saved cell, or delete a stale one
proc ranger::sidecar {name suffix title lines} {
    set path [file join [ranger::build_folder] mag $name.$suffix]
    file delete $path
    if {[llength $lines] == 0} {
        return
    }
    set handle [open $path w]
    puts $handle "# $title for cell $name, written by lib/paint.tcl"
    foreach line $lines {
        puts $handle $line
    }
    close $handle
    puts "cell $name: [llength $lines] lines written to $path"
}

# Save the edit cell under the build tree
proc ranger::save_cell {name} {
    set folder [file join [ranger::build_folder] mag]
    file mkdir $folder
    save [file join $folder $name]
    puts "cell $name: written to [file join $folder $name.mag]"

    # Write what the export step does to the GDS
    variable extra
    variable fill
    variable spirals
    sidecar $name extra "GDS edits" $extra
    sidecar $name fill "Fill areas" $fill
    sidecar $name spirals "Spirals" $spirals
}
