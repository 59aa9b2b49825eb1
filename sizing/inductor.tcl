# Lumped spiral models

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]

namespace eval inductor {
    # Units
    variable um 1e-6
    variable nh 1e-9
    variable pf 1e-12
    variable ghz 1e9

    # Physical constants
    variable pi [expr {acos(-1)}]
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable eps0 8.8541878128e-12

    # Octagon coefficients of the modified Wheeler formula (K1, K2) and the
    # current-sheet formula (c1 to c4), from Mohan et al., "Simple Accurate
    # Expressions for Planar Spiral Inductances"
    variable wheeler_coefficients {2.25 3.55}
    variable sheet_coefficients {1.07 2.29 0.0 0.19}

    # Disagreement between the two formulas above which a spiral is flagged, in percent
    variable agreement_limit 10.0

    # Frequencies of the ladder fit and of the benches
    variable frequencies {2.4e9 4.8e9}

    # Sheet resistances, minimum, typical and maximum, in ohm per square
    # (SG13G2 Process Specification, section 2.13, RSTM1 and RSTM2)
    variable sheet [dict create metal6 {0.015 0.018 0.021} metal7 {0.0075 0.011 0.0145}]

    # Temperature coefficients of those sheets, per kelvin (section 2.13, TC1RSTM1 and TC1RSTM2)
    variable temperature_coefficient [dict create metal6 3700e-6 metal7 3800e-6]

    # Temperature of the sheet values, in degrees C
    #
    # Attachment A.af of the specification refers the coefficients to
    # 300 K. The model takes 27 C, which is 0.15 K away.
    variable reference_temperature 27.0

    # Resistance sheets of each corner, by index into the sheet triples
    variable corners [dict create bcs 0 typ 1 wcs 2]

    # Layer thicknesses in micrometres (section 2.16)
    variable thickness [dict create \
        sti 0.40 \
        gatpoly 0.16 \
        ild0 0.64 \
        metal1 0.42 \
        ild 0.54 \
        metal 0.49 \
        ildtm1 0.85 \
        metal6 2.0 \
        iltm2 2.8 \
        metal7 3.0]

    # TopMetal2 to TopMetal1 area capacitance in F per square micrometre (section 2.17, CATOPMET2)
    variable topmetal_area_cap 13e-18

    # Relative permittivity of the back-end oxide
    #
    # The specification states no dielectric constant. Dividing CATOPMET2
    # by the plate spacing TILTM2 gives 4.11, and CATOPMET1 over TILDTM1
    # gives 4.08, so the model takes the first for every oxide.
    variable permittivity [expr {$topmetal_area_cap / ($um * $um) * [dict get $thickness iltm2] * $um / $eps0}]

    # TopVia2 resistance in ohm per cut (section 2.14, RTV2)
    variable topvia2 1.1

    # TopVia2 cuts as the kit's Magic style writes a pad: border, size and space in micrometres
    variable topvia2_cut {0.5 0.9 1.06}

    # Salicided n+ GatPoly sheet in ohm per square (section 2.7, Rsil)
    #
    # Section 2.13 refers the salicided GatPoly sheet to another section,
    # and Rsil in section 2.7 is the salicided n-doped GatPoly. The shield
    # fingers carry no pSD and no nSD:block, so they receive the n+
    # implant (SG13G2 Layout Rules, section 5.11).
    variable poly_sheet 7.0

    # Metal1 sheet in ohm per square, typical (section 2.13, RSMET1)
    variable metal1_sheet 0.110

    # Metal1 to salicided n+ GatPoly contact in ohm (section 2.14, RCM1NPLY)
    variable poly_contact 15.0

    # Contact cuts as the kit's Magic style writes them: size and space in micrometres
    variable contact_cut {0.16 0.18}

    # Substrate resistivity in ohm metres (section 2.13, RSBLK, 50 ohm cm)
    variable substrate_resistivity 0.5

    # Relative permittivity of silicon, a textbook value that the specification does not give
    variable silicon_permittivity 11.9

    # Gauss-Legendre points per panel, longest panel in micrometres, and
    # the geometric grading of the panels towards each segment end
    variable gauss_points 4
    variable panel 10.0
    variable grading {0.2 4}

    # Step along the centre line when sharing the oxide capacitance among shield fingers, in micrometres
    variable shield_step 1.0
}

# Read a spiral's geometry file
#
# The spiral family always draws TopMetal1 in parallel under the turns,
# so the geometry file no longer says so and the model sets parallel.
proc inductor::load {path} {
    set geometry [ranger::geometry::read $path]
    if {[dict get $geometry family] ne "spiral"} {
        error "$path: family: '[dict get $geometry family]' is not a spiral"
    }
    dict set geometry parallel 1
    return $geometry
}

# Series inductance by the modified Wheeler formula, in henry
proc inductor::wheeler {outer width spacing turns} {
    variable wheeler_coefficients
    variable mu0
    variable um
    lassign $wheeler_coefficients k1 k2
    lassign [diameters $outer $width $spacing $turns] average fill
    return [expr {$k1 * $mu0 * $turns * $turns * $average * $um / (1.0 + $k2 * $fill)}]
}

# Series inductance by the current-sheet formula, in henry
proc inductor::current_sheet {outer width spacing turns} {
    variable sheet_coefficients
    variable mu0
    variable um
    lassign $sheet_coefficients c1 c2 c3 c4
    lassign [diameters $outer $width $spacing $turns] average fill
    return [expr {$mu0 * $turns * $turns * $average * $um * $c1 / 2.0 \
        * (log($c2 / $fill) + $c3 * $fill + $c4 * $fill * $fill)}]
}

# Average diameter in micrometres and fill ratio of the formulas
proc inductor::diameters {outer width spacing turns} {
    set inner [ranger::spiral::inner_diameter $outer $width $spacing $turns]
    return [list [expr {($outer + $inner) / 2.0}] [expr {($outer - $inner) / ($outer + $inner)}]]
}

# Disagreement between the two formulas, in percent of the current-sheet value
proc inductor::agreement {wheeler sheet} {
    return [expr {100.0 * abs($wheeler - $sheet) / $sheet}]
}

# Flag a disagreement over the limit
proc inductor::flagged {percent} {
    variable agreement_limit
    return [expr {$percent > $agreement_limit}]
}

# Gauss-Legendre nodes and weights on -1 to 1, as a flat list
proc inductor::legendre {count} {
    variable pi
    set rule {}
    for {set i 1} {$i <= $count} {incr i} {

        # Polish the Chebyshev guess of each root by Newton steps
        set x [expr {cos($pi * ($i - 0.25) / ($count + 0.5))}]
        for {set step 0} {$step < 100} {incr step} {
            set previous 1.0
            set value $x
            for {set order 2} {$order <= $count} {incr order} {
                set next [expr {((2 * $order - 1) * $x * $value - ($order - 1) * $previous) / $order}]
                set previous $value
                set value $next
            }
            set slope [expr {$count * ($x * $value - $previous) / ($x * $x - 1.0)}]
            set change [expr {$value / $slope}]
            set x [expr {$x - $change}]
            if {abs($change) < 1e-15} {
                break
            }
        }
        lappend rule $x [expr {2.0 / ((1.0 - $x * $x) * $slope * $slope)}]
    }
    return $rule
}

# Quadrature points of a straight filament from x0 y0 to x1 y1, in micrometres
#
# Returns the unit direction and a flat list of x, y and weight. Panels
# shrink geometrically towards both ends, where a filament that meets
# another one at a corner sees a singular kernel.
proc inductor::filament {segment} {
    variable gauss_points
    variable panel
    variable grading
    lassign $segment x0 y0 x1 y1
    set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
    if {$length <= 0} {
        error "segment $segment has no length"
    }

    # Cut the filament into panels, graded at the ends
    set count [expr {max(1, int(ceil($length / $panel)))}]
    set bounds {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend bounds [expr {$length * $i / $count}]
    }
    lassign $grading ratio levels
    set first [expr {$length / $count}]
    for {set level 1} {$level <= $levels} {incr level} {
        set cut [expr {$first * pow($ratio, $level)}]
        lappend bounds $cut [expr {$length - $cut}]
    }
    set bounds [lsort -real $bounds]

    # Place the points of each panel
    set rule [legendre $gauss_points]
    set ux [expr {($x1 - $x0) / $length}]
    set uy [expr {($y1 - $y0) / $length}]
    set points {}
    foreach low [lrange $bounds 0 end-1] high [lrange $bounds 1 end] {
        set half [expr {($high - $low) / 2.0}]
        foreach {node weight} $rule {
            set s [expr {$low + $half * (1.0 + $node)}]
            lappend points [expr {$x0 + $ux * $s}] [expr {$y0 + $uy * $s}] [expr {$weight * $half}]
        }
    }
    return [list $ux $uy $points]
}

# Mutual inductance of two filaments by the Neumann integral, in henry
proc inductor::neumann {first second} {
    variable mu0
    variable pi
    variable um
    lassign $first ax ay apoints
    lassign $second bx by bpoints
    set cosine [expr {$ax * $bx + $ay * $by}]
    if {abs($cosine) < 1e-12} {
        return 0.0
    }
    set sum 0.0
    foreach {x y w} $apoints {
        foreach {u v q} $bpoints {
            set sum [expr {$sum + $w * $q / hypot($x - $u, $y - $v)}]
        }
    }
    return [expr {$mu0 / (4.0 * $pi) * $cosine * $sum * $um}]
}

# Mutual inductance of two straight filaments given by their end points
proc inductor::mutual {first second} {
    return [neumann [filament $first] [filament $second]]
}

# Self inductance of a straight rectangular bar (Greenhouse), in henry
proc inductor::bar {length width thickness} {
    variable mu0
    variable pi
    variable um
    set section [expr {$width + $thickness}]
    return [expr {$mu0 / (2.0 * $pi) * $length * $um \
        * (log(2.0 * $length / $section) + 0.50049 + $section / (3.0 * $length))}]
}

# Straight segments of the drawn centre line, each as x0 y0 x1 y1
proc inductor::segments {outer width spacing turns} {
    set points [ranger::spiral::centre_line $outer $width $spacing $turns]
    set segments {}
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        lappend segments [list $x0 $y0 $x1 $y1]
    }
    return $segments
}

# Conductor height of the trace in micrometres, the stacked pair where parallel
proc inductor::trace_thickness {parallel} {
    variable thickness
    if {$parallel} {
        return [expr {[dict get $thickness metal6] + [dict get $thickness iltm2] + [dict get $thickness metal7]}]
    }
    return [dict get $thickness metal7]
}

# Series inductance by summation over the centre line's segments, in henry
#
# Each segment counts as a bar of the trace width and the trace's
# conductor height for its self inductance, and as a filament on the
# centre line for its mutual inductance with every other segment. The
# underpass and the leads are left out, as in both formulas.
proc inductor::summation {outer width spacing turns parallel} {
    set height [trace_thickness $parallel]
    set filaments {}
    set total 0.0
    foreach segment [segments $outer $width $spacing $turns] {
        lassign $segment x0 y0 x1 y1
        set total [expr {$total + [bar [expr {hypot($x1 - $x0, $y1 - $y0)}] $width $height]}]
        lappend filaments [filament $segment]
    }

    # Add every pair twice
    set count [llength $filaments]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set total [expr {$total + 2.0 * [neumann [lindex $filaments $i] [lindex $filaments $j]]}]
        }
    }
    return $total
}

# Height of a layer's bottom above the Activ surface, in micrometres
#
# Metal1 lies on ILD0, Metal2 to Metal5 each on a 0.54 um isolator, and
# TopMetal1 on ILDTM1 over Metal5.
proc inductor::bottom {layer} {
    variable thickness
    set stack $thickness
    set metal6 [expr {[dict get $stack ild0] + [dict get $stack metal1] \
        + 4 * ([dict get $stack ild] + [dict get $stack metal]) + [dict get $stack ildtm1]}]
    switch $layer {
        metal6 {return $metal6}
        metal7 {return [expr {$metal6 + [dict get $stack metal6] + [dict get $stack iltm2]}]}
    }
    error "no height for layer $layer"
}

# Sheet resistance of a layer at a corner and temperature, at DC
proc inductor::sheet_at {layer corner temperature} {
    variable sheet
    variable temperature_coefficient
    variable reference_temperature
    variable corners
    if {![dict exists $corners $corner]} {
        error "resistance corner '$corner' is not one of [join [dict keys $corners] {, }]"
    }
    set value [lindex [dict get $sheet $layer] [dict get $corners $corner]]
    return [expr {$value * (1.0 + [dict get $temperature_coefficient $layer] * ($temperature - $reference_temperature))}]
}

# Rise of a layer's resistance over DC at a frequency, by its skin depth
#
# The current is taken to flow within one skin depth of one face, so
# R_ac / R_dc = t / (delta (1 - exp(-t / delta))).
proc inductor::skin_ratio {sheet thickness frequency} {
    variable pi
    variable mu0
    variable um
    if {$frequency == 0} {
        return 1.0
    }
    set t [expr {$thickness * $um}]
    set depth [expr {sqrt($sheet * $t / ($pi * $frequency * $mu0))}]
    return [expr {$t / ($depth * (1.0 - exp(-$t / $depth)))}]
}

# TopVia2 cuts in a square pad of the trace width
proc inductor::pad_cuts {width} {
    variable topvia2_cut
    lassign $topvia2_cut border size space
    set row [expr {int(floor(($width - 2 * $border + $space) / ($size + $space) + 1e-9))}]
    if {$row < 1} {
        error "a pad $width um wide holds no TopVia2"
    }
    return [expr {$row * $row}]
}

# Series resistance of the drawn conductor between the IND edges, in ohm
#
# Where TopMetal1 runs in parallel it is cut away for the underpass over
# its width and the clearance on each side, and only TopMetal2 carries
# the current there.
proc inductor::resistance {geometry frequency {corner typ} {temperature 27.0}} {
    variable thickness
    variable topvia2
    dict with geometry {}
    set lengths [ranger::spiral::lengths $outer $width $spacing $turns]
    set crossings [dict get [ranger::spiral::frame $outer $width $spacing $turns] crossings]

    # Take each layer's sheet at the frequency
    foreach layer {metal6 metal7} {
        set dc [sheet_at $layer $corner $temperature]
        set at($layer) [expr {$dc * [skin_ratio $dc [dict get $thickness $layer] $frequency]}]
    }
    set pair [expr {$at(metal6) * $at(metal7) / ($at(metal6) + $at(metal7))}]

    # Add the turns, the underpass, the leads and the two pads
    set length [dict get $lengths turns]
    if {$parallel} {
        set cleared [expr {$crossings * ($width + 2 * $ranger::spiral::tm1_space)}]
        set turns_ohm [expr {(($length - $cleared) * $pair + $cleared * $at(metal7)) / $width}]
    } else {
        set turns_ohm [expr {$length * $at(metal7) / $width}]
    }
    set underpass_ohm [expr {[dict get $lengths underpass] * $at(metal6) / $width}]
    set leads_ohm [expr {[dict get $lengths leads] * $at(metal7) / $width}]
    set vias_ohm [expr {2.0 * $topvia2 / [pad_cuts $width]}]
    return [dict create \
        turns $turns_ohm \
        underpass $underpass_ohm \
        leads $leads_ohm \
        vias $vias_ohm \
        total [expr {$turns_ohm + $underpass_ohm + $leads_ohm + $vias_ohm}]]
}

# Fit the ladder Z = j w L0 + R0 || (R1 + j w L1) to three resistances
#
# With S = R0 + R1, the real part at DC is R0 R1 / S = Rdc, and at a
# frequency it is R(w) = Rdc + (R0 - Rdc) x / (S^2 + x), x = (w L1)^2.
# Solving for x gives (w L1)^2 = S^2 (R(w) - Rdc) / (R0 - R(w)). Both
# frequencies give the same L1 when
#   A (R0 - R(w1)) = B (R0 - R(w2)),
# with A = (R(w2) - Rdc) / w2^2 and B = (R(w1) - Rdc) / w1^2, which is
# linear in R0, so R0 = (B R(w2) - A R(w1)) / (B - A). A fit exists when
# Rdc < R(w1) < R(w2) and A < B. L0 then sets the inductance at w1 to
# the target, as Im(Z) / w = L0 + R0^2 L1 / (S^2 + (w L1)^2).
proc inductor::ladder {rdc r1 r2 f1 f2 inductance} {
    variable pi
    if {!($rdc > 0 && $r1 > $rdc && $r2 > $r1 && $f2 > $f1 && $f1 > 0)} {
        error "no ladder fit: resistances $rdc, $r1, $r2 ohm at 0, $f1, $f2 Hz do not rise with frequency"
    }
    set w1 [expr {2 * $pi * $f1}]
    set w2 [expr {2 * $pi * $f2}]
    set a [expr {($r2 - $rdc) / ($w2 * $w2)}]
    set b [expr {($r1 - $rdc) / ($w1 * $w1)}]
    if {$a >= $b} {
        error "no ladder fit: the resistance rises faster than the square of the frequency ($r1 to $r2 ohm)"
    }

    # Solve for R0, then R1 and L1
    set resistance0 [expr {($b * $r2 - $a * $r1) / ($b - $a)}]
    set resistance1 [expr {$resistance0 * $rdc / ($resistance0 - $rdc)}]
    set sum [expr {$resistance0 + $resistance1}]
    set inductance1 [expr {$sum * sqrt(($r1 - $rdc) / ($resistance0 - $r1)) / $w1}]

    # Set L0 for the inductance at the first frequency
    set x [expr {$w1 * $inductance1}]
    set inductance0 [expr {$inductance - $resistance0 * $resistance0 * $inductance1 / ($sum * $sum + $x * $x)}]
    if {$inductance0 <= 0} {
        error "no ladder fit: L0 would be [format %.4g $inductance0] H for a target of $inductance H"
    }
    return [dict create l0 $inductance0 r0 $resistance0 r1 $resistance1 l1 $inductance1]
}

# Capacitance of a line over a plane per unit length, over permittivity (Sakurai and Tamaru)
proc inductor::line_to_plane {width thickness height} {
    return [expr {[area_term $width $height] + 2 * [edge_term $thickness $height]}]
}

# Area term of a line over a plane, for a width
proc inductor::area_term {width height} {
    return [expr {1.15 * $width / $height}]
}

# Fringe term of one edge of a line over a plane
proc inductor::edge_term {thickness height} {
    return [expr {1.40 * pow($thickness / $height, 0.222)}]
}

# Capacitance between two neighbouring lines per unit length, over permittivity (Sakurai and Tamaru)
proc inductor::line_to_line {width thickness height spacing} {
    set ratio [expr {$thickness / $height}]
    return [expr {(0.03 * $width / $height + 0.83 * $ratio - 0.07 * pow($ratio, 0.222)) \
        * pow($spacing / $height, -1.34)}]
}

# Capacitance of the trace to a plane at a depth under the Activ surface, in farad
#
# The depth is negative for a plane above that surface, such as the top
# of the shield's GatPoly. Each side of the turns takes the
# Sakurai-Tamaru area term over its width and half the gap to each
# neighbouring turn, and the fringe term only on an edge with no
# neighbouring turn, because an edge that faces the next turn across a
# narrow gap sheds little field to the plane. The underpass and the
# leads count as lone lines on their own layers.
proc inductor::trace_capacitance {geometry depth} {
    variable eps0
    variable permittivity
    variable thickness
    variable um
    dict with geometry {}
    set eps [expr {$eps0 * $permittivity}]
    set lowest [expr {$parallel ? "metal6" : "metal7"}]
    set height [expr {[bottom $lowest] + $depth}]
    set fringe [edge_term [trace_thickness $parallel] $height]

    # Add each side of the turns
    set segments [segments $outer $width $spacing $turns]
    set last [expr {[llength $segments] - 1}]
    set turns_f 0.0
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lindex $segments $i] x0 y0 x1 y1
        set length [expr {hypot($x1 - $x0, $y1 - $y0) * $um}]
        set neighbours [expr {($i >= 8) + ($i + 8 <= $last)}]
        set per_eps [expr {[area_term [expr {$width + $neighbours * $spacing / 2.0}] $height] \
            + (2 - $neighbours) * $fringe}]
        set turns_f [expr {$turns_f + $eps * $per_eps * $length}]
    }

    # Add the underpass on TopMetal1 and the leads on TopMetal2
    set lengths [ranger::spiral::lengths $outer $width $spacing $turns]
    set under_height [expr {[bottom metal6] + $depth}]
    set lead_height [expr {[bottom metal7] + $depth}]
    set underpass_f [expr {$eps * [line_to_plane $width [dict get $thickness metal6] $under_height] \
        * [dict get $lengths underpass] * $um}]
    set leads_f [expr {$eps * [line_to_plane $width [dict get $thickness metal7] $lead_height] \
        * [dict get $lengths leads] * $um}]
    return [dict create turns $turns_f underpass $underpass_f leads $leads_f \
        total [expr {$turns_f + $underpass_f + $leads_f}]]
}

# Feed-through capacitance between LA and LB, in farad
#
# The underpass crossings count in full, as TopMetal1 under TopMetal2
# over the width squared. Neighbouring turns couple by the
# Sakurai-Tamaru side term, but they differ only by the voltage that one
# turn drops. With the voltage falling evenly along the centre line, a
# pair of sides whose midpoints lie a path length d apart on a line of
# length S stores the energy of its capacitance at (d / S)^2 of the
# voltage between LA and LB, and that share goes between them.
proc inductor::feed_through {geometry depth} {
    variable eps0
    variable permittivity
    variable topmetal_area_cap
    variable um
    dict with geometry {}
    set crossings [dict get [ranger::spiral::frame $outer $width $spacing $turns] crossings]
    set crossing_f [expr {$crossings * $width * $width * $topmetal_area_cap}]

    # Find each side's length and the path length to its midpoint
    set lengths {}
    set middles {}
    set walked 0.0
    foreach segment [segments $outer $width $spacing $turns] {
        lassign $segment x0 y0 x1 y1
        set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
        lappend lengths $length
        lappend middles [expr {$walked + $length / 2.0}]
        set walked [expr {$walked + $length}]
    }

    # Weight each side and its neighbour one turn out by their voltage
    set lowest [expr {$parallel ? "metal6" : "metal7"}]
    set height [expr {[bottom $lowest] + $depth}]
    set per_eps [line_to_line $width [trace_thickness $parallel] $height $spacing]
    set turn_f 0.0
    for {set i 8} {$i < [llength $lengths]} {incr i} {
        set facing [expr {min([lindex $lengths $i], [lindex $lengths $i-8]) * $um}]
        set share [expr {([lindex $middles $i] - [lindex $middles $i-8]) / $walked}]
        set turn_f [expr {$turn_f + $eps0 * $permittivity * $per_eps * $facing * $share * $share}]
    }
    return [dict create crossings $crossing_f turns $turn_f total [expr {$crossing_f + $turn_f}]]
}

# Sector of the shield under a point, and the point in that sector's coordinates
#
# The sectors meet on the diagonals through the centre. In a sector, u
# runs along its IND edge and v from the centre out to that edge, as in
# lib/shield.tcl.
proc inductor::sector_of {x y} {
    if {-$y >= abs($x)} {
        return [list bottom $x [expr {-$y}]]
    } elseif {$y >= abs($x)} {
        return [list top $x $y]
    } elseif {$x > 0} {
        return [list right $y $x]
    }
    return [list left $y [expr {-$x}]]
}

# Resistance in series with the oxide capacitance through the shield, in ohm
#
# The oxide capacitance lands on the fingers under the turns in
# proportion to the trace area over each finger's pitch, and its charge
# runs out along the finger to the contacts at the outer end. For
# branches C_k in series with R_k the loss equals that of the total C in
# series with the sum of (C_k / C)^2 R_k. Along one finger, charge
# landing at several distances gives the integral of the enclosed
# charge squared times the finger's resistance per micrometre. The
# charge then runs along the Metal1 tie strip to the VSS pins.
proc inductor::shield_resistance {geometry} {
    variable poly_sheet
    variable poly_contact
    variable contact_cut
    variable shield_step
    dict with geometry {}
    lassign [dict get [ranger::spiral::frame $outer $width $spacing $turns] ind] x0 y0 x1 y1
    set pitch [expr {$shield_finger + $shield_slot}]

    # Take the charge out where each finger joins the tie strip
    set contact_depth $ranger::shield::metal_to

    # Count the contacts of a finger, whose row lies 0.07 um inside each finger edge
    lassign $contact_cut size space
    set cuts [expr {int(floor(($shield_finger - 0.14 + $space) / ($size + $space) + 1e-9))}]
    if {$cuts < 1} {
        error "a shield finger $shield_finger um wide holds no contact"
    }

    # Land the trace area on the fingers, step by step along the centre line
    set landed [dict create]
    set total 0.0
    foreach segment [segments $outer $width $spacing $turns] {
        lassign $segment xa ya xb yb
        set length [expr {hypot($xb - $xa, $yb - $ya)}]
        set steps [expr {max(1, int(ceil($length / $shield_step)))}]
        set area [expr {$width * $length / $steps}]
        for {set k 0} {$k < $steps} {incr k} {
            set t [expr {($k + 0.5) / $steps}]
            lassign [sector_of [expr {$xa + ($xb - $xa) * $t}] [expr {$ya + ($yb - $ya) * $t}]] sector u v
            set depth [lindex [ranger::shield::reach $sector $x0 $y0 $x1 $y1] 0]
            set distance [expr {$depth - $contact_depth - $v}]
            dict lappend landed [list $sector [expr {round($u / $pitch)}]] [list $distance $area]
            set total [expr {$total + $area}]
        }
    }

    # Sum each finger's share of the loss
    set loss 0.0
    set inflow {}
    dict for {finger charges} $landed {
        set enclosed 0.0
        foreach charge $charges {
            set enclosed [expr {$enclosed + [lindex $charge 1]}]
        }
        lassign $finger sector index
        lappend inflow [list [strip_position $geometry $sector [expr {$index * $pitch}]] $enclosed]
        set loss [expr {$loss + $poly_contact / $cuts * $enclosed * $enclosed}]
        set reached 0.0
        foreach charge [lsort -real -index 0 $charges] {
            lassign $charge distance area
            set loss [expr {$loss + $poly_sheet / $shield_finger * ($distance - $reached) * $enclosed * $enclosed}]
            set reached $distance
            set enclosed [expr {$enclosed - $area}]
        }
    }
    set loss [expr {$loss + [strip_loss $geometry $inflow]}]
    return [expr {$loss / ($total * $total)}]
}

# The tie strip's centre line as a path that starts and ends at the cut
#
# The strip is cut on the left side, half a pitch above the centre, and
# runs from there down, along the bottom, up the right side, along the
# top and down the left side back to the cut. Returns the path's corner
# points, from the cut's lower end to its upper end.
proc inductor::strip_path {geometry} {
    dict with geometry {}
    lassign [dict get [ranger::spiral::frame $outer $width $spacing $turns] ind] x0 y0 x1 y1
    set inset [expr {($ranger::shield::tap_from + $ranger::shield::metal_to) / 2.0}]
    set cut [expr {($shield_finger + $shield_slot) / 2.0}]
    set half [expr {$ranger::shield::gap / 2.0}]
    set left [expr {$x0 + $inset}]
    set right [expr {$x1 - $inset}]
    set bottom [expr {$y0 + $inset}]
    set top [expr {$y1 - $inset}]
    return [list $left [expr {$cut - $half}] $left $bottom $right $bottom $right $top $left $top $left [expr {$cut + $half}]]
}

# Distance along the strip path to the point nearest a given point
proc inductor::along {path x y} {
    set best {}
    set walked 0.0
    foreach {xa ya} [lrange $path 0 end-2] {xb yb} [lrange $path 2 end] {
        set length [expr {hypot($xb - $xa, $yb - $ya)}]
        set t [expr {(($x - $xa) * ($xb - $xa) + ($y - $ya) * ($yb - $ya)) / ($length * $length)}]
        set t [expr {min(1.0, max(0.0, $t))}]
        set gap [expr {hypot($xa + $t * ($xb - $xa) - $x, $ya + $t * ($yb - $ya) - $y)}]
        if {$best eq "" || $gap < [lindex $best 0]} {
            set best [list $gap [expr {$walked + $t * $length}]]
        }
        set walked [expr {$walked + $length}]
    }
    return [lindex $best 1]
}

# Position along the strip of the contacts of a sector's finger
proc inductor::strip_position {geometry sector u} {
    dict with geometry {}
    lassign [dict get [ranger::spiral::frame $outer $width $spacing $turns] ind] x0 y0 x1 y1
    set depth [lindex [ranger::shield::reach $sector $x0 $y0 $x1 $y1] 0]
    lassign [ranger::shield::to_cell $sector $u $depth] x y
    return [along [strip_path $geometry] $x $y]
}

# Loss in the tie strip, for inflows given as position and current
#
# Between two pins the strip is a line grounded at both ends, and an
# inflow splits between them in inverse proportion to its distance from
# each. Between a pin and the cut all of it reaches the one pin. The
# result is the sum over the strip's pieces of their resistance times
# the square of the current they carry, in the inflows' units squared
# times ohm.
proc inductor::strip_loss {geometry inflow} {
    variable metal1_sheet
    dict with geometry {}
    lassign [dict get [ranger::spiral::frame $outer $width $spacing $turns] ind] x0 y0 x1 y1
    set path [strip_path $geometry]
    set per_um [expr {$metal1_sheet / ($ranger::shield::metal_to - $ranger::shield::tap_from)}]

    # Find the pins along the strip, and its two ends at the cut
    set stops {}
    foreach box [ranger::shield::tie_pins $x0 $y0 $x1 $y1 [expr {$shield_finger + $shield_slot}]] {
        lassign $box bx0 by0 bx1 by1
        lappend stops [along $path [expr {($bx0 + $bx1) / 2.0}] [expr {($by0 + $by1) / 2.0}]]
    }
    set stops [lsort -real $stops]
    set length [along $path {*}[lrange $path end-1 end]]

    # Sum the loss of each stretch between stops
    set loss 0.0
    set bounds [concat 0.0 $stops $length]
    foreach from [lrange $bounds 0 end-1] to [lrange $bounds 1 end] {
        set grounded_from [expr {$from > 0.0}]
        set grounded_to [expr {$to < $length}]

        # Find the current that each inflow sends towards the lower end
        set points {}
        foreach flow $inflow {
            lassign $flow position current
            if {$position < $from || $position >= $to} {
                continue
            }
            if {$grounded_from && $grounded_to} {
                set share [expr {($to - $position) / ($to - $from)}]
            } else {
                set share [expr {$grounded_from ? 1.0 : 0.0}]
            }
            lappend points [list $position [expr {$current * $share}] [expr {$current * (1.0 - $share)}]]
        }

        # Walk up the stretch, carrying the current that flows down and up
        set down 0.0
        set up 0.0
        foreach point $points {
            set down [expr {$down + [lindex $point 1]}]
        }
        set at $from
        foreach point [lsort -real -index 0 $points] {
            lassign $point position lower upper
            set loss [expr {$loss + $per_um * ($position - $at) * ($down - $up) ** 2}]
            set down [expr {$down - $lower}]
            set up [expr {$up + $upper}]
            set at $position
        }
        set loss [expr {$loss + $per_um * ($to - $at) * ($down - $up) ** 2}]
    }
    return $loss
}

# Resistance and capacitance of the bare substrate under the oxide capacitance
#
# With no shield the capacitance lands on the substrate under the
# spiral. The model takes the spreading resistance rho / (4 a) of a disk
# of the octagon's area on a half-space of the specification's
# resistivity, returning to substrate ties far away. The same path
# holds the capacitance eps rho / R in parallel, since silicon at
# 50 ohm cm relaxes at about 3 GHz.
proc inductor::substrate {geometry} {
    variable substrate_resistivity
    variable silicon_permittivity
    variable eps0
    variable pi
    variable um
    set outer [dict get $geometry outer]
    set area [expr {2.0 * (sqrt(2.0) - 1.0) * $outer * $outer * $um * $um}]
    set resistance [expr {$substrate_resistivity / (4.0 * sqrt($area / $pi))}]
    set capacitance [expr {$silicon_permittivity * $eps0 * $substrate_resistivity / $resistance}]
    return [list $resistance $capacitance]
}

# All element values and figures of a spiral's model
proc inductor::model {geometry} {
    variable frequencies
    variable thickness
    dict with geometry {}
    lassign $frequencies f1 f2

    # Take the inductance from both formulas and the summation
    set wheeler [wheeler $outer $width $spacing $turns]
    set sheet [current_sheet $outer $width $spacing $turns]
    set summed [summation $outer $width $spacing $turns $parallel]

    # Fit the ladder to the resistance at DC and at both frequencies
    set rdc [dict get [resistance $geometry 0] total]
    set r1 [dict get [resistance $geometry $f1] total]
    set r2 [dict get [resistance $geometry $f2] total]
    set ladder [ladder $rdc $r1 $r2 $f1 $f2 $wheeler]

    # Find the capacitances to the shield and, for comparison, to the substrate
    set shield_depth [expr {-[dict get $thickness gatpoly]}]
    set oxide [trace_capacitance $geometry $shield_depth]
    set bare [trace_capacitance $geometry [dict get $thickness sti]]
    set feed [feed_through $geometry $shield_depth]
    lassign [substrate $geometry] rsubstrate csubstrate
    return [dict merge $ladder [dict create \
        wheeler $wheeler \
        current_sheet $sheet \
        agreement [agreement $wheeler $sheet] \
        summation $summed \
        rdc $rdc \
        r_f1 $r1 \
        r_f2 $r2 \
        cox [dict get $oxide total] \
        cox_substrate [dict get $bare total] \
        feed [dict get $feed total] \
        feed_crossings [dict get $feed crossings] \
        feed_turns [dict get $feed turns] \
        rshield [shield_resistance $geometry] \
        rsubstrate $rsubstrate \
        csubstrate $csubstrate]]
}

# Divide two complex numbers given as real and imaginary parts
proc inductor::divide {a b c d} {
    set norm [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}

# Input impedance at LA with LB and VSS grounded, as real and imaginary parts
#
# The ground branch is the shield's unless ground is substrate, which
# puts the bare substrate's capacitance, resistance and silicon
# capacitance in its place.
proc inductor::impedance {model frequency {ground shield}} {
    variable pi
    set w [expr {2 * $pi * $frequency}]
    if {$ground eq "shield"} {
        set c [dict get $model cox]
        set r [dict get $model rshield]
        set silicon 0.0
    } else {
        set c [dict get $model cox_substrate]
        set r [dict get $model rsubstrate]
        set silicon [dict get $model csubstrate]
    }

    # Build the series branch
    set r0 [dict get $model r0]
    set r1 [dict get $model r1]
    set x1 [expr {$w * [dict get $model l1]}]
    lassign [divide [expr {$r0 * $r1}] [expr {$r0 * $x1}] [expr {$r0 + $r1}] $x1] zr zi
    set zi [expr {$zi + $w * [dict get $model l0]}]

    # Add the series branch, the feed-through and the LA half of the ground branch as admittances
    lassign [divide 1.0 0.0 $zr $zi] yr yi
    set yi [expr {$yi + $w * [dict get $model feed]}]
    lassign [divide [expr {2.0 * $r}] 0.0 1.0 [expr {$w * $r * $silicon}]] br bi
    lassign [divide 1.0 0.0 $br [expr {$bi - 2.0 / ($w * $c)}]] gr gi
    return [divide 1.0 0.0 [expr {$yr + $gr}] [expr {$yi + $gi}]]
}

# Quality factor Im(Z) / Re(Z) at a frequency
proc inductor::quality {model frequency {ground shield}} {
    lassign [impedance $model $frequency $ground] real imaginary
    return [expr {$imaginary / $real}]
}

# Self-resonant frequency with LB grounded, where Im(Z) falls through zero, in hertz
proc inductor::resonance {model {ground shield}} {
    set low 1e8
    set high $low
    while {[lindex [impedance $model $high $ground] 1] > 0} {
        set low $high
        set high [expr {$high * 1.05}]
        if {$high > 1e12} {
            error "no self-resonance under 1 THz"
        }
    }

    # Bisect the last step
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [impedance $model $middle $ground] 1] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Format an element value with enough digits
proc inductor::number {value} {
    return [format %.6e $value]
}

# SPICE subcircuit of a model
#
# The series branch is Z = j w L0 + R0 || (R1 + j w L1). The ground
# branch at each end is half of cox in series with twice the shield
# resistance, which dissipates as the whole cox in series with it.
proc inductor::netlist {name source model} {
    set rshield [number [expr {2.0 * [dict get $model rshield]}]]
    return [join [list \
        "* Generated by sizing/inductor.tcl from $source; do not edit" \
        "* Pi model of $name over its patterned ground shield" \
        ".subckt $name LA LB VSS rscale=1 cox=[number [dict get $model cox]]" \
        "L0 LA series [number [dict get $model l0]]" \
        "R0 series LB \{[number [dict get $model r0]]*rscale\}" \
        "R1 series ladder \{[number [dict get $model r1]]*rscale\}" \
        "L1 ladder LB [number [dict get $model l1]]" \
        "Cfeed LA LB [number [dict get $model feed]]" \
        "CLA LA shield_la \{cox/2\}" \
        "RLA shield_la VSS $rshield" \
        "CLB LB shield_lb \{cox/2\}" \
        "RLB shield_lb VSS $rshield" \
        ".ends $name"] \n]\n
}

# Path of a file relative to the project root, when it lies inside it
proc inductor::relative {path} {
    set root [file split [ranger::root]]
    set parts [file split [file normalize $path]]
    if {[lrange $parts 0 [llength $root]-1] eq $root} {
        return [file join {*}[lrange $parts [llength $root] end]]
    }
    return $path
}

# Print the table of one spiral
proc inductor::report {name model} {
    variable nh
    variable pf
    variable ghz
    variable frequencies
    lassign $frequencies f1 f2
    set rows [list \
        "inductance, modified Wheeler" [expr {[dict get $model wheeler] / $nh}] nH \
        "inductance, current sheet" [expr {[dict get $model current_sheet] / $nh}] nH \
        "agreement of the two" [dict get $model agreement] % \
        "inductance, summation" [expr {[dict get $model summation] / $nh}] nH \
        "resistance at DC" [dict get $model rdc] Ohm \
        "resistance at [expr {$f1 / $ghz}] GHz" [dict get $model r_f1] Ohm \
        "resistance at [expr {$f2 / $ghz}] GHz" [dict get $model r_f2] Ohm \
        "ladder L0" [expr {[dict get $model l0] / $nh}] nH \
        "ladder R0" [dict get $model r0] Ohm \
        "ladder R1" [dict get $model r1] Ohm \
        "ladder L1" [expr {[dict get $model l1] / $nh}] nH \
        "capacitance to the shield, cox" [expr {[dict get $model cox] / $pf}] pF \
        "shield resistance" [dict get $model rshield] Ohm \
        "feed-through, crossings" [expr {[dict get $model feed_crossings] / $pf}] pF \
        "feed-through, turn to turn" [expr {[dict get $model feed_turns] / $pf}] pF \
        "Q at [expr {$f1 / $ghz}] GHz" [quality $model $f1] {} \
        "Q at [expr {$f2 / $ghz}] GHz" [quality $model $f2] {} \
        "self-resonant frequency" [expr {[resonance $model] / $ghz}] GHz \
        "no shield: capacitance to the substrate" [expr {[dict get $model cox_substrate] / $pf}] pF \
        "no shield: substrate resistance" [dict get $model rsubstrate] Ohm \
        "no shield: silicon capacitance" [expr {[dict get $model csubstrate] / $pf}] pF \
        "no shield: Q at [expr {$f1 / $ghz}] GHz" [quality $model $f1 substrate] {} \
        "no shield: Q at [expr {$f2 / $ghz}] GHz" [quality $model $f2 substrate] {} \
        "no shield: self-resonant frequency" [expr {[resonance $model substrate] / $ghz}] GHz]
    puts [format "%-42s %10s  %s" $name value unit]
    foreach {label value unit} $rows {
        puts [string trimright [format "  %-40s %10.4g  %s" $label $value $unit]]
    }
}

# Write the model of each geometry file into a folder and print its table
proc inductor::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh sizing/inductor.tcl OUTDIR GEOM..."
    }
    set folder [lindex $arguments 0]
    file mkdir $folder
    foreach path [lrange $arguments 1 end] {
        set name [file rootname [file tail $path]]
        set source [relative $path]
        puts "inductor: reading $source"
        set geometry [load $path]
        puts "inductor: computing the model of $name"
        set model [model $geometry]

        # Write the model and print its table
        set target [file join $folder $name.spice]
        set handle [open $target w]
        puts -nonewline $handle [netlist $name $source $model]
        close $handle
        puts "inductor: wrote $target"
        report $name $model
        puts ""
    }
}

# Read a SPICE number with an optional scale suffix
#
# Letters after the scale are ignored, as SPICE does, so 0.3p and 0.3pF
# are both 0.3e-12.
proc inductor::spice_number {text} {
    if {![regexp -nocase {^([+-]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text \
            -> number mantissa exponent scale]} {
        error "'$text' is not a number"
    }
    set factors {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set factor 1.0
    if {$scale ne ""} {
        set factor [dict get $factors [string tolower $scale]]
    }
    return [expr {double($number) * $factor}]
}

# Total capacitance on each named net of an extracted netlist, in farad
#
# Every capacitor with one end on the net counts, whatever the other
# end is. A net with no capacitor fails, as does any garbled capacitor.
proc inductor::extracted_capacitance {path nets} {
    set text [ranger::read_text $path "extracted netlist"]

    # Join continuation lines, keeping the number of each line's start
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    # Add each capacitor to the nets at its ends
    set totals [dict create]
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]
        if {![string match -nocase "c*" $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count < 4} {
            error "$path: line $number: garbled capacitor '$line'"
        }
        lassign $line name first second text
        if {[catch {spice_number $text} value] || $value < 0} {
            error "$path: line $number: capacitor $name has no value: '$text'"
        }
        foreach net $nets {
            set here [expr {[string equal -nocase $first $net] + [string equal -nocase $second $net]}]
            if {$here == 1} {
                if {![dict exists $totals $net]} {
                    dict set totals $net 0.0
                }
                dict set totals $net [expr {[dict get $totals $net] + $value}]
            }
        }
    }
    foreach net $nets {
        if {![dict exists $totals $net]} {
            error "$path: no capacitor on net $net"
        }
    }
    return $totals
}

# Capacitance to ground that a model file sets, its cox
proc inductor::model_cox {path} {
    set text [ranger::read_text $path "spiral model"]
    if {![regexp -nocase -line {^\.subckt\s.*\scox=(\S+)} $text -> value]} {
        error "$path: no .subckt line with cox"
    }
    if {[catch {spice_number $value} farads] || $farads <= 0} {
        error "$path: cox '$value' is not a capacitance"
    }
    return $farads
}

# Name of the value in a dict of figures that beats every other one by a
# comparison, the first on a tie
proc inductor::pick {figures beats} {
    if {[dict size $figures] == 0} {
        error "no figures to pick from"
    }
    set best {}
    dict for {name value} $figures {
        if {$best eq "" || [::tcl::mathop::$beats $value [dict get $figures $best]]} {
            set best $name
        }
    }
    return $best
}

# Name of the greatest value, the first on a tie
proc inductor::worst {figures} {
    return [pick $figures >]
}

# Name of the least value, the first on a tie
proc inductor::least {figures} {
    return [pick $figures <]
}

# Spirals of the floorplan, each with the net of its metal there
proc inductor::floorplan_nets {} {
    set path [file join [ranger::root] tests cases pfd_floorplan.geom]
    set floorplan [ranger::geometry::read $path]
    set nets [dict create]
    foreach position {lower_left lower_right upper_left upper_right} {
        set cell [dict get $floorplan $position]
        dict set nets $cell [ranger::floorplan::net $cell]
    }
    return $nets
}

# Scale of a model's resistances for a resistance corner and temperature
#
# The scale is the spiral's DC resistance with both TopMetal sheets at
# the corner and temperature, over its value at typical sheets and
# 27 C. The vias stay at their typical value, and the skin-effect rise
# keeps its typical shape.
proc inductor::rscale {geometry corner temperature} {
    set reference [dict get [resistance $geometry 0] total]
    return [expr {[dict get [resistance $geometry 0 $corner $temperature] total] / $reference}]
}

# Run a model's input impedance at both frequencies in ngspice
#
# The deck includes the header and the model, drives LA with LB and VSS
# grounded, and writes Z = V(LA) / I(LA). Returns L in henry and Q at
# each frequency.
proc inductor::ac_run {folder cell model header rscale cox} {
    variable frequencies
    lassign $frequencies f1 f2
    set deck [file join $folder $cell.sp]
    set data [file join $folder $cell.txt]
    set log [file join $folder $cell.log]
    file delete $data

    # Write the deck
    set handle [open $deck w]
    puts $handle [join [list \
        "* AC input impedance of $cell, LB and VSS grounded" \
        ".include [file normalize $header]" \
        ".include [file normalize $model]" \
        "Xspiral la 0 0 $cell rscale=[format %.6f $rscale] cox=[number $cox]" \
        "Vdrive la 0 dc 0 ac 1" \
        ".ac lin 3 $f1 $f2" \
        ".control" \
        "run" \
        "let z = v(la) / (-i(vdrive))" \
        "wrdata $cell.txt real(z) imag(z)" \
        ".endc" \
        ".end"] \n]
    close $handle

    # Run ngspice in the folder, one thread
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file tail $deck] >& [file tail $log]}]
    cd $here
    if {$failed || ![file isfile $data]} {
        error "ngspice failed on $deck, see $log"
    }

    # Read L and Q at both frequencies
    return [read_impedance $data]
}

# Read the impedance rows that ngspice wrote, frequency, Re(Z), frequency, Im(Z)
#
# Returns L in henry and Q at each of the bench frequencies.
proc inductor::read_impedance {path} {
    variable frequencies
    variable pi
    set rows [split [string trim [ranger::read_text $path "impedance data"]] \n]

    # Check every row
    set table {}
    set number 0
    foreach row $rows {
        incr number
        if {[catch {llength $row} count] || $count != 4} {
            error "$path: line $number: not four numbers: '$row'"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "$path: line $number: not four numbers: '$row'"
            }
        }
        lappend table $row
    }

    # Take the rows at the bench frequencies
    set result [dict create]
    foreach frequency $frequencies key {2g4 4g8} {
        set found {}
        foreach row $table {
            if {abs([lindex $row 0] - $frequency) <= 1e-6 * $frequency} {
                set found $row
                break
            }
        }
        if {$found eq ""} {
            error "$path: no row at $frequency Hz"
        }
        lassign $found - real - imaginary
        if {$real <= 0} {
            error "$path: Re(Z) = $real ohm at $frequency Hz is not positive"
        }
        dict set result l_$key [expr {$imaginary / (2 * $pi * $frequency)}]
        dict set result q_$key [expr {$imaginary / $real}]
    }
    return $result
}

# Run the generator when called as a command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {inductor::main $argv} message]} {
        puts stderr "inductor: $message"
        exit 1
    }
}
