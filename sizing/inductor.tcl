# Parametric spiral model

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
    variable sheet [dict create topmetal1 {0.015 0.018 0.021} topmetal2 {0.0075 0.011 0.0145}]

    # Temperature coefficients of those sheets, per kelvin (section 2.13, TC1RSTM1 and TC1RSTM2)
    variable temperature_coefficient [dict create topmetal1 3700e-6 topmetal2 3800e-6]

    # Temperature of the sheet values, in degrees C
    #
    # Attachment A.af of the specification refers the coefficients to
    # 300 K. The model takes 27 C, which is 0.15 K away.
    variable reference_temperature 27.0

    # Resistance sheets of each corner, by index into the sheet triples
    variable corners [dict create bcs 0 typ 1 wcs 2]

    # Back-end stack from the Activ surface up, thicknesses in micrometres (section 2.16)
    variable stack {
        ild0 0.64 metal1 0.42
        ild1 0.54 metal2 0.49
        ild2 0.54 metal3 0.49
        ild3 0.54 metal4 0.49
        ild4 0.54 metal5 0.49
        ildtm1 0.85 topmetal1 2.0
        iltm2 2.8 topmetal2 3.0
    }

    # TopMetal2 to TopMetal1 area capacitance in F per square micrometre (section 2.17, CATOPMET2)
    variable topmetal_area_cap 13e-18

    # Relative permittivity of the back-end oxide
    #
    # The specification states no dielectric constant. Dividing CATOPMET2
    # by the plate spacing TILTM2 gives 4.11, and CATOPMET1 over TILDTM1
    # gives 4.08, so the model takes the first for every oxide.
    variable permittivity [expr {$topmetal_area_cap / ($um * $um) * [dict get $stack iltm2] * $um / $eps0}]

    # TopVia2 resistance in ohm per cut (section 2.14, RTV2)
    variable topvia2 1.1

    # TopVia2 cuts in a pad: border, size and space in micrometres (TV2.a to TV2.d)
    variable topvia2_cut {0.5 0.9 1.06}

    # Metal1 sheet of the shield in ohm per square, typical (section 2.13, RSMET1)
    variable metal1_sheet 0.110

    # The spiral as the library draws it, in micrometres
    #
    # The model sees only w, s, d and nr_r, so it takes these from the
    # library's drawing, and tests/inductor.test holds each one to
    # lib/spiral.tcl and lib/shield.tcl.
    variable margin 6.0
    variable clearance 1.64
    variable shield_finger 2.0
    variable shield_slot 2.0
    variable strip_from 0.5
    variable strip_to 2.6
    variable strip_gap 1.0

    # Gauss-Legendre points per panel, longest panel in micrometres, and
    # the geometric grading of the panels towards each segment end
    variable gauss_points 4
    variable panel 10.0
    variable grading {0.2 4}

    # Step along the centre line of the shield walk, in micrometres
    variable shield_step 1.0

    # Largest difference between the closed-form shield resistance and the walk, as a fraction
    variable shield_tolerance 0.10

    # Formulas and element lines, filled in once by inductor::formulas
    variable formula_list {}
}

# Read a spiral's geometry file
proc inductor::load {path} {
    set geometry [ranger::geometry::read $path]
    if {[dict get $geometry family] ne "spiral"} {
        error "$path: family: '[dict get $geometry family]' is not a spiral"
    }
    return $geometry
}

# The four numbers that LVS compares, in metres, from a spiral's geometry
#
# d is the inner diameter that the kit's deck measures, the outer
# diameter less 2 nr_r w and 2 (nr_r - 1) s.
proc inductor::drawn {geometry} {
    variable um
    dict with geometry {}
    set inner [expr {$outer - 2.0 * $turns * $width - 2.0 * ($turns - 1) * $spacing}]
    return [dict create w [expr {$width * $um}] s [expr {$spacing * $um}] \
        d [expr {$inner * $um}] nr_r [expr {double($turns)}]]
}

# Bottom and top of a layer above the Activ surface, in micrometres
proc inductor::level {layer} {
    variable stack
    set height 0.0
    foreach {name thickness} $stack {
        if {$name eq $layer} {
            return [list $height [expr {$height + $thickness}]]
        }
        set height [expr {$height + $thickness}]
    }
    error "no layer $layer in the stack"
}

# Thickness of a layer in micrometres
proc inductor::thickness {layer} {
    lassign [level $layer] bottom top
    return [expr {$top - $bottom}]
}

# Height of a layer's bottom over the top of the Metal1 shield, in micrometres
proc inductor::over_shield {layer} {
    return [expr {[lindex [level $layer] 0] - [lindex [level metal1] 1]}]
}

# Capacitance per length over permittivity of a line over a plane (Sakurai and Tamaru)
#
# Returns an expression in the formulas' form for a width, a thickness
# and a height above the plane, each a name or a number.
proc inductor::line_over_plane {width thickness height} {
    return "(1.15*$width/$height + 2.80*pow($thickness/$height, 0.222))"
}

# Capacitance per length over permittivity between two neighbouring lines (Sakurai and Tamaru)
proc inductor::line_to_line {width thickness height spacing} {
    return "(0.03*$width/$height + 0.83*$thickness/$height - 0.07*pow($thickness/$height, 0.222))*pow($spacing/$height, -1.34)"
}

# Resistance of the conductor between the IND edges, as an expression in a sheet pair
#
# TopMetal1 runs under the turns but for the underpass crossings, where
# it is cut away over the trace width and the clearance on each side.
# The underpass runs on TopMetal1 alone from the inner turn to the
# clearance beyond the outer turn, and each lead on TopMetal2 alone to
# the IND edge. Two TopVia2 pads of the trace width join the layers at
# the underpass's ends.
proc inductor::resistance_formula {tag} {
    set one sheet_tm1_$tag
    set two sheet_tm2_$tag
    return [join [list \
        "((length - cleared)*$one*$two/($one + $two) + cleared*$two" \
        "+ underpass*$one + leads*$two)/w + 2.0*topvia2/cuts"] " "]
}

# Formulas of the model in order, as a flat list of name and expression
#
# Each expression is read by both Tcl's expr and ngspice, so it uses
# only sqrt, exp, log and pow, and every literal carries a decimal
# point, since Tcl divides integers as integers. All values are in SI
# units, as LVS writes w, s and d.
proc inductor::formulas {} {
    variable formula_list
    variable um
    variable mu0
    variable eps0
    variable pi
    variable permittivity
    variable wheeler_coefficients
    variable sheet
    variable corners
    variable frequencies
    variable topvia2
    variable topvia2_cut
    variable topmetal_area_cap
    variable metal1_sheet
    variable margin
    variable clearance
    variable shield_finger
    variable shield_slot
    variable strip_from
    variable strip_to
    if {[llength $formula_list]} {
        return $formula_list
    }
    lassign $wheeler_coefficients k1 k2
    lassign $topvia2_cut border size space
    lassign $frequencies f1 f2
    set typical [dict get $corners typ]

    # Take the constants as numbers
    set list [list \
        mu0 $mu0 \
        eps [expr {$eps0 * $permittivity}] \
        wheeler_k1 $k1 \
        wheeler_k2 $k2 \
        sheet_tm1_dc [lindex [dict get $sheet topmetal1] $typical] \
        sheet_tm2_dc [lindex [dict get $sheet topmetal2] $typical] \
        thick_tm1 [expr {[thickness topmetal1] * $um}] \
        thick_tm2 [expr {[thickness topmetal2] * $um}] \
        thick_trace [expr {([lindex [level topmetal2] 1] - [lindex [level topmetal1] 0]) * $um}] \
        height_tm1 [expr {[over_shield topmetal1] * $um}] \
        height_tm2 [expr {[over_shield topmetal2] * $um}] \
        omega1 [expr {2.0 * $pi * $f1}] \
        omega2 [expr {2.0 * $pi * $f2}] \
        topvia2 $topvia2 \
        via_border [expr {$border * $um}] \
        via_size [expr {$size * $um}] \
        via_space [expr {$space * $um}] \
        area_cap [expr {$topmetal_area_cap / ($um * $um)}] \
        margin [expr {$margin * $um}] \
        clearance [expr {$clearance * $um}] \
        sheet_m1 $metal1_sheet \
        finger [expr {$shield_finger * $um}] \
        pitch [expr {($shield_finger + $shield_slot) * $um}] \
        strip_width [expr {($strip_to - $strip_from) * $um}] \
        strip_inset [expr {($strip_from + $strip_to) / 2.0 * $um}]]

    # Add the outline and the inductance
    lappend list \
        tan8 {sqrt(2.0) - 1.0} \
        outer {d + 2.0*nr_r*w + 2.0*(nr_r - 1.0)*s} \
        davg {0.5*(outer + d)} \
        fill {(outer - d)/(outer + d)} \
        inductance {wheeler_k1*mu0*nr_r*nr_r*davg/(1.0 + wheeler_k2*fill)}

    # Add the lengths of the conductor and the TopVia2 cuts of a pad
    lappend list \
        length {8.0*tan8*nr_r*davg} \
        cleared {(nr_r - 1.0)*(w + 2.0*clearance)} \
        underpass {(nr_r - 1.0)*(w + s) + clearance} \
        leads {2.0*margin - clearance} \
        cuts {pow((w - 2.0*via_border + via_space)/(via_size + via_space), 2.0)}

    # Add each layer's sheet at both frequencies, raised by the skin effect
    #
    # The current is taken to flow within one skin depth of one face, so
    # R_ac / R_dc = t / (delta (1 - exp(-t / delta))).
    foreach tag {f1 f2} omega {omega1 omega2} {
        foreach layer {tm1 tm2} {
            lappend list \
                depth_${layer}_$tag "sqrt(2.0*sheet_${layer}_dc*thick_$layer/($omega*mu0))" \
                sheet_${layer}_$tag "sheet_${layer}_dc*thick_$layer/depth_${layer}_$tag/(1.0 - exp(-thick_$layer/depth_${layer}_$tag))"
        }
    }
    foreach tag {dc f1 f2} {
        lappend list resistance_$tag [resistance_formula $tag]
    }

    # Fit the ladder Z = j w L0 + R0 || (R1 + j w L1) to the three resistances
    #
    # With S = R0 + R1, the real part at DC is R0 R1 / S = Rdc, and at a
    # frequency it is Rdc + (R0 - Rdc) x / (S^2 + x), x = (w L1)^2. Both
    # frequencies give the same L1 when R0 = (B R2 - A R1) / (B - A),
    # with A = (R2 - Rdc) / w2^2 and B = (R1 - Rdc) / w1^2. L0 then sets
    # the inductance at the first frequency to the Wheeler value.
    lappend list \
        rise_f1 {(resistance_f1 - resistance_dc)/(omega1*omega1)} \
        rise_f2 {(resistance_f2 - resistance_dc)/(omega2*omega2)} \
        ladder_r0 {(rise_f1*resistance_f2 - rise_f2*resistance_f1)/(rise_f1 - rise_f2)} \
        ladder_r1 {ladder_r0*resistance_dc/(ladder_r0 - resistance_dc)} \
        ladder_l1 {(ladder_r0 + ladder_r1)*sqrt((resistance_f1 - resistance_dc)/(ladder_r0 - resistance_f1))/omega1} \
        ladder_l0 {inductance - ladder_r0*ladder_r0*ladder_l1/(pow(ladder_r0 + ladder_r1, 2.0) + pow(omega1*ladder_l1, 2.0))}

    # Add the capacitance to the shield
    #
    # The turns take the area term over the octagonal ring from d to the
    # outer diameter, gaps included, and the fringe term on the outer
    # and inner edges only, since an edge that faces the next turn
    # across a narrow gap sheds little field to the shield. The shield
    # counts as a plane at the top of Metal1. Each lead is a lone line
    # over the margin, LA on TopMetal2 and LB on TopMetal1.
    lappend list \
        turn_capacitance "eps*(1.15*2.0*tan8*(outer*outer - d*d)/height_tm1 + 1.40*pow(thick_trace/height_tm1, 0.222)*8.0*tan8*(outer + d))" \
        lead_capacitance "eps*margin*([line_over_plane w thick_tm2 height_tm2] + [line_over_plane w thick_tm1 height_tm1])" \
        shield_capacitance {turn_capacitance + lead_capacitance}

    # Add the feed-through capacitance between LA and LB
    #
    # Each underpass crossing counts in full, TopMetal1 under TopMetal2
    # over the width squared. Neighbouring turns couple across each gap,
    # whose run is the octagon of the gap's mean diameter, but they
    # differ by the voltage of one turn only. With the voltage falling
    # evenly along the turns, that is 1 / nr_r of the voltage between LA
    # and LB, and the gap's capacitance counts at its square.
    lappend list \
        crossing_capacitance {(nr_r - 1.0)*w*w*area_cap} \
        gap_capacitance "eps*[line_to_line w thick_trace height_tm1 s]*(nr_r - 1.0)*8.0*tan8*(davg - w - s)/(nr_r*nr_r)" \
        feed_through {crossing_capacitance + gap_capacitance}

    # Add the resistance in series with the capacitance to the shield
    #
    # All turns are taken at their mean apothem a. Charge lands on the
    # fingers under the trace, w per unit of length along a side and
    # w sqrt(2) along a diagonal, runs out along each finger to the tie
    # strip at depth E, and along the strip to the VSS pins at the
    # middle of each side. The loss of a charge Q(x) flowing along a
    # length dx of resistance r dx is r Q^2 dx, and the resistance is the
    # total loss over the total charge squared. Half a side carries
    # Q(x) = w (2 tan8 a - x) to its pin from x < tan8 a and
    # w (a - sqrt(2) x) from there to a / sqrt(2), whose square
    # integrates to w^2 a^3 tan8^3 (7 + sqrt(0.5)) / 3. Three quarters
    # of the strip are grounded at both ends. The quarter that the cut
    # ends at the left pin is grounded at the top pin only, and carries
    # the whole charge of the left half side 2 E more.
    lappend list \
        apothem {0.5*davg} \
        reach {0.5*outer + margin - strip_inset} \
        finger_loss {sheet_m1/finger*pitch*8.0*((reach - apothem)*tan8*apothem + 2.0*(reach - sqrt(2.0)*apothem)*(sqrt(0.5) - tan8)*apothem + (0.5 - tan8*tan8)*apothem*apothem)} \
        strip_loss {sheet_m1/strip_width*(8.0*pow(tan8, 3.0)*(7.0 + sqrt(0.5))/3.0*pow(apothem, 3.0) + 2.0*reach*pow(2.0*tan8*apothem, 2.0))} \
        shield_resistance {(finger_loss + strip_loss)/pow(16.0*tan8*apothem, 2.0)}

    # Check the literals
    foreach {name expression} $list {
        if {[string is double -strict $expression]} {
            continue
        }
        foreach token [regexp -all -inline {[a-z_][a-z0-9_]*|[0-9][0-9.eE]*} $expression] {
            if {[string is digit -strict $token]} {
                error "formula $name: the literal $token has no decimal point"
            }
        }
    }
    set formula_list $list
    return $formula_list
}

# Elements of the subcircuit: name, nodes and value expression
#
# The series branch is Z = j w L0 + R0 || (R1 + j w L1). The ground
# branch at each end is half of the capacitance to the shield in series
# with twice the shield resistance, which dissipates as the whole
# capacitance in series with it. cturns = 0 leaves that capacitance out.
proc inductor::elements {} {
    return {
        L0 LA series ladder_l0
        R0 series LB ladder_r0*rscale
        R1 series ladder ladder_r1*rscale
        L1 ladder LB ladder_l1
        Cfeed LA LB feed_through
        CLA LA shield_la cturns*shield_capacitance/2.0
        RLA shield_la VSS 2.0*shield_resistance
        CLB LB shield_lb cturns*shield_capacitance/2.0
        RLB shield_lb VSS 2.0*shield_resistance
    }
}

# Evaluate one expression of the formulas' form over a dict of values
proc inductor::calculate {expression values} {
    set body [regsub -all {\m([a-z_][a-z0-9_]*)\M(?!\s*\()} $expression {[dict get $values \1]}]
    return [expr [subst -nobackslashes -novariables $body]]
}

# Every value of the model for one spiral, as a dict
#
# The parameters are w, s, d and nr_r in metres, and optionally cturns
# and rscale. An override replaces a constant by name, as the
# resistance corners replace the sheets. Each element's value is added
# under its name.
proc inductor::evaluate {parameters {overrides {}}} {
    set values [dict create cturns 1.0 rscale 1.0]
    dict for {name value} $parameters {
        dict set values $name [expr {double($value)}]
    }
    foreach {name expression} [formulas] {
        if {[dict exists $overrides $name]} {
            dict set values $name [expr {double([dict get $overrides $name])}]
        } else {
            dict set values $name [calculate $expression $values]
        }
    }
    foreach {name - - expression} [elements] {
        dict set values $name [calculate $expression $values]
    }
    return $values
}

# Model of one spiral's geometry file, at typical sheets
proc inductor::model {geometry {switches {}}} {
    return [evaluate [dict merge [drawn $geometry] $switches]]
}

# Series inductance by the current-sheet formula, in henry
proc inductor::current_sheet {parameters} {
    variable sheet_coefficients
    variable mu0
    lassign $sheet_coefficients c1 c2 c3 c4
    dict with parameters {}
    set outer [expr {$d + 2.0 * $nr_r * $w + 2.0 * ($nr_r - 1.0) * $s}]
    set average [expr {($outer + $d) / 2.0}]
    set fill [expr {($outer - $d) / ($outer + $d)}]
    return [expr {$mu0 * $nr_r * $nr_r * $average * $c1 / 2.0 \
        * (log($c2 / $fill) + $c3 * $fill + $c4 * $fill * $fill)}]
}

# Disagreement between two inductances, in percent of the second
proc inductor::agreement {wheeler sheet} {
    return [expr {100.0 * abs($wheeler - $sheet) / $sheet}]
}

# Flag a disagreement over the limit
proc inductor::flagged {percent} {
    variable agreement_limit
    return [expr {$percent > $agreement_limit}]
}

# Centre line of the turns in micrometres, as a flat list of points
#
# Each turn is a regular octagon one pitch inside the last, walked
# anticlockwise. The outer turn starts on the bottom side one and a half
# pitches right of the centre, where LA leaves. Each turn steps to the
# next by a 45-degree jog from the bottom centre to one pitch right of
# it, and the inner turn ends one pitch left of the centre, where the
# underpass takes LB out. The line holds nr_r turns less about two
# pitches.
proc inductor::centre_line {parameters} {
    variable um
    variable pi
    dict with parameters {}
    set turns [expr {int(round($nr_r))}]
    set width [expr {$w / $um}]
    set pitch [expr {($w + $s) / $um}]
    set outer [expr {($d + 2.0 * $nr_r * $w + 2.0 * ($nr_r - 1.0) * $s) / $um}]
    set start [expr {($outer - $width) / 2.0}]

    # Walk each turn from its entry round its eight corners
    set points [list [expr {1.5 * $pitch}] -$start]
    for {set k 0} {$k < $turns} {incr k} {
        set apothem [expr {$start - $k * $pitch}]
        set radius [expr {$apothem / cos($pi / 8.0)}]
        if {$k > 0} {
            lappend points $pitch -$apothem
        }
        for {set j 0} {$j < 8} {incr j} {
            set angle [expr {-$pi / 2.0 + $j * $pi / 4.0 + $pi / 8.0}]
            lappend points [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
        }
        if {$k < $turns - 1} {
            lappend points 0.0 -$apothem
        } else {
            lappend points -$pitch -$apothem
        }
    }
    return $points
}

# Straight segments of the centre line, each as x0 y0 x1 y1
proc inductor::segments {parameters} {
    set points [centre_line $parameters]
    set segments {}
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        lappend segments [list $x0 $y0 $x1 $y1]
    }
    return $segments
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
            set position [expr {$low + $half * (1.0 + $node)}]
            lappend points [expr {$x0 + $ux * $position}] [expr {$y0 + $uy * $position}] [expr {$weight * $half}]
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
    foreach {x y weight} $apoints {
        foreach {u v other} $bpoints {
            set sum [expr {$sum + $weight * $other / hypot($x - $u, $y - $v)}]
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

# Series inductance by summation over the centre line's segments, in henry
#
# This is the generator's check on the Wheeler value. Each segment
# counts as a bar of the trace width and the stacked TopMetal1 and
# TopMetal2 height for its self inductance, and as a filament on the
# centre line for its mutual inductance with every other segment. The
# underpass and the leads are left out, as in both formulas.
proc inductor::summation {parameters} {
    variable um
    set width [expr {[dict get $parameters w] / $um}]
    set height [expr {[lindex [level topmetal2] 1] - [lindex [level topmetal1] 0]}]
    set filaments {}
    set total 0.0
    foreach segment [segments $parameters] {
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

# Sheet resistance of a layer at a corner and temperature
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

# Scale of a spiral's resistance for a resistance corner and temperature
#
# The scale is the DC resistance with both TopMetal sheets at the
# corner and temperature, over its value at typical sheets and 27 C.
# The vias stay at their typical value, and the skin-effect rise keeps
# its typical shape.
proc inductor::rscale {parameters corner temperature} {
    set reference [dict get [evaluate $parameters] resistance_dc]
    set sheets [dict create \
        sheet_tm1_dc [sheet_at topmetal1 $corner $temperature] \
        sheet_tm2_dc [sheet_at topmetal2 $corner $temperature]]
    return [expr {[dict get [evaluate $parameters $sheets] resistance_dc] / $reference}]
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

# A sector's point in cell coordinates
proc inductor::to_cell {sector u v} {
    switch $sector {
        bottom {return [list $u [expr {-$v}]]}
        right  {return [list $v $u]}
        top    {return [list $u $v]}
        left   {return [list [expr {-$v}] $u]}
    }
}

# Distance of the tie strip's centre line from the centre, in micrometres
proc inductor::strip_reach {parameters} {
    variable um
    variable margin
    variable strip_from
    variable strip_to
    dict with parameters {}
    set outer [expr {($d + 2.0 * $nr_r * $w + 2.0 * ($nr_r - 1.0) * $s) / $um}]
    return [expr {$outer / 2.0 + $margin - ($strip_from + $strip_to) / 2.0}]
}

# The tie strip's centre line as a path that starts and ends at the cut
#
# The strip is cut on the left side, half a finger pitch above the
# centre, and runs from there down, along the bottom, up the right
# side, along the top and down the left side back to the cut.
proc inductor::strip_path {parameters} {
    variable shield_finger
    variable shield_slot
    variable strip_gap
    set reach [strip_reach $parameters]
    set cut [expr {($shield_finger + $shield_slot) / 2.0}]
    set half [expr {$strip_gap / 2.0}]
    return [list -$reach [expr {$cut - $half}] -$reach -$reach $reach -$reach $reach $reach \
        -$reach $reach -$reach [expr {$cut + $half}]]
}

# Distance along a path to the point nearest a given point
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

# Positions along the strip path of the VSS pins, at the middle of each side
proc inductor::strip_pins {parameters} {
    set reach [strip_reach $parameters]
    set path [strip_path $parameters]
    set stops {}
    foreach {x y} [list 0.0 -$reach $reach 0.0 0.0 $reach -$reach 0.0] {
        lappend stops [along $path $x $y]
    }
    return [lsort -real $stops]
}

# Loss in the tie strip, for inflows given as position and current
#
# Between two pins the strip is a line grounded at both ends, and an
# inflow splits between them in inverse proportion to its distance from
# each. Between a pin and the cut all of it reaches the one pin. The
# result is the sum over the strip's pieces of their resistance times
# the square of the current they carry, in the inflows' units squared
# times ohm.
proc inductor::strip_loss {parameters inflow} {
    variable metal1_sheet
    variable strip_from
    variable strip_to
    set path [strip_path $parameters]
    set per_um [expr {$metal1_sheet / ($strip_to - $strip_from)}]
    set length [along $path {*}[lrange $path end-1 end]]
    set bounds [concat 0.0 [strip_pins $parameters] $length]

    # Put each inflow on a stop that it lies within rounding of
    #
    # A position computed along the path can miss a stop or the path's
    # end by the last digit, and would then fall in no stretch.
    set placed {}
    set slack [expr {1e-9 * $length}]
    foreach flow $inflow {
        lassign $flow position current
        if {$position < -$slack || $position > $length + $slack} {
            error "an inflow at $position um lies off the tie strip, 0 to [format %.3f $length] um"
        }
        foreach stop $bounds {
            if {abs($position - $stop) <= $slack} {
                set position $stop
            }
        }
        lappend placed [list $position $current]
    }

    # Sum the loss of each stretch between stops
    #
    # An inflow at a pin belongs to the stretch that starts there, and
    # one at the cut's upper end, the path's end, to the last stretch.
    set loss 0.0
    foreach from [lrange $bounds 0 end-1] to [lrange $bounds 1 end] {
        set grounded_from [expr {$from > 0.0}]
        set grounded_to [expr {$to < $length}]

        # Find the current that each inflow sends towards the lower end
        set points {}
        foreach flow $placed {
            lassign $flow position current
            if {$position < $from || $position > $to || ($position == $to && $grounded_to)} {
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

# Shield resistance by walking the centre line over the fingers, in ohm
#
# This is the generator's check on the closed form. Each step of the
# centre line lands its trace area on the finger under it, a Metal1
# finger on the pitch of its sector, at its distance from the tie
# strip. Along one finger, charge landing at several distances gives
# the sum of the enclosed charge squared times the finger's resistance
# over each stretch. The charge then runs along the strip to the pins.
proc inductor::shield_walk {parameters} {
    variable um
    variable metal1_sheet
    variable shield_finger
    variable shield_slot
    variable shield_step
    set width [expr {[dict get $parameters w] / $um}]
    set pitch [expr {$shield_finger + $shield_slot}]
    set reach [strip_reach $parameters]
    set path [strip_path $parameters]

    # Land the trace area on the fingers, step by step along the centre line
    set landed [dict create]
    set total 0.0
    foreach segment [segments $parameters] {
        lassign $segment xa ya xb yb
        set length [expr {hypot($xb - $xa, $yb - $ya)}]
        set steps [expr {max(1, int(ceil($length / $shield_step)))}]
        set area [expr {$width * $length / $steps}]
        for {set k 0} {$k < $steps} {incr k} {
            set t [expr {($k + 0.5) / $steps}]
            lassign [sector_of [expr {$xa + ($xb - $xa) * $t}] [expr {$ya + ($yb - $ya) * $t}]] sector u v
            dict lappend landed [list $sector [expr {round($u / $pitch)}]] [list [expr {$reach - $v}] $area]
            set total [expr {$total + $area}]
        }
    }

    # Sum each finger's share of the loss and find where it meets the strip
    set loss 0.0
    set inflow {}
    dict for {finger charges} $landed {
        set enclosed 0.0
        foreach charge $charges {
            set enclosed [expr {$enclosed + [lindex $charge 1]}]
        }
        lassign $finger sector index
        lappend inflow [list [along $path {*}[to_cell $sector [expr {$index * $pitch}] $reach]] $enclosed]
        set reached 0.0
        foreach charge [lsort -real -index 0 $charges] {
            lassign $charge distance area
            set loss [expr {$loss + $metal1_sheet / $shield_finger * ($distance - $reached) * $enclosed * $enclosed}]
            set reached $distance
            set enclosed [expr {$enclosed - $area}]
        }
    }
    set loss [expr {$loss + [strip_loss $parameters $inflow]}]
    return [expr {$loss / ($total * $total)}]
}

# Divide two complex numbers given as real and imaginary parts
proc inductor::divide {a b c d} {
    set norm [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}

# Input impedance at LA with LB and VSS grounded, as real and imaginary parts
proc inductor::impedance {values frequency} {
    variable pi
    set w [expr {2 * $pi * $frequency}]
    foreach name {L0 R0 R1 L1 Cfeed CLA RLA} {
        set $name [dict get $values $name]
    }

    # Build the series branch
    set x1 [expr {$w * $L1}]
    lassign [divide [expr {$R0 * $R1}] [expr {$R0 * $x1}] [expr {$R0 + $R1}] $x1] zr zi
    set zi [expr {$zi + $w * $L0}]

    # Add the series branch, the feed-through and the LA ground branch as admittances
    lassign [divide 1.0 0.0 $zr $zi] yr yi
    set yi [expr {$yi + $w * $Cfeed}]
    if {$CLA > 0} {
        lassign [divide 1.0 0.0 $RLA [expr {-1.0 / ($w * $CLA)}]] gr gi
        set yr [expr {$yr + $gr}]
        set yi [expr {$yi + $gi}]
    }
    return [divide 1.0 0.0 $yr $yi]
}

# Inductance Im(Z) / omega at a frequency, in henry
proc inductor::inductance_at {values frequency} {
    variable pi
    return [expr {[lindex [impedance $values $frequency] 1] / (2 * $pi * $frequency)}]
}

# Quality factor Im(Z) / Re(Z) at a frequency
proc inductor::quality {values frequency} {
    lassign [impedance $values $frequency] real imaginary
    return [expr {$imaginary / $real}]
}

# Self-resonant frequency with LB grounded, where Im(Z) falls through zero, in hertz
proc inductor::resonance {values} {
    set low 1e8
    set high $low
    while {[lindex [impedance $values $high] 1] > 0} {
        set low $high
        set high [expr {$high * 1.05}]
        if {$high > 1e12} {
            error "no self-resonance under 1 THz"
        }
    }

    # Bisect the last step
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [impedance $values $middle] 1] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# A SPICE value in micrometres, as LVS writes it
proc inductor::micrometres {metres} {
    variable um
    return [format %gu [expr {round($metres / $um * 1000.0) / 1000.0}]]
}

# Text of the model file
proc inductor::netlist {} {
    set lines [list \
        "* Parametric spiral model inductor2, written by sizing/inductor.tcl; do not edit" \
        "*" \
        "* w, s and d in metres and nr_r as the kit's LVS deck measures them." \
        "* cturns = 1 puts the turns' capacitance to the shield in, 0 leaves it" \
        "* out. rscale scales the series resistance." \
        ".subckt inductor2 LA LB VSS w=12u s=2.5u d=212u nr_r=2 cturns=1 rscale=1"]
    foreach {name expression} [formulas] {
        if {[string is double -strict $expression]} {
            lappend lines ".param $name = [format %.10g $expression]"
        } else {
            lappend lines ".param $name = \{$expression\}"
        }
    }
    foreach {name first second expression} [elements] {
        lappend lines "$name $first $second \{$expression\}"
    }
    lappend lines ".ends inductor2"
    return [join $lines \n]\n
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
proc inductor::report {name parameters} {
    variable nh
    variable pf
    variable ghz
    variable um
    variable frequencies
    lassign $frequencies f1 f2
    set values [evaluate $parameters]
    set wheeler [dict get $values inductance]
    set sheet [current_sheet $parameters]
    set walked [shield_walk $parameters]
    set rows [list \
        "w" [expr {[dict get $parameters w] / $um}] um \
        "s" [expr {[dict get $parameters s] / $um}] um \
        "d" [expr {[dict get $parameters d] / $um}] um \
        "nr_r" [dict get $parameters nr_r] {} \
        "inductance, modified Wheeler" [expr {$wheeler / $nh}] nH \
        "inductance, current sheet" [expr {$sheet / $nh}] nH \
        "agreement of the two" [agreement $wheeler $sheet] % \
        "inductance, summation" [expr {[summation $parameters] / $nh}] nH \
        "resistance at DC" [dict get $values resistance_dc] Ohm \
        "resistance at [expr {$f1 / $ghz}] GHz" [dict get $values resistance_f1] Ohm \
        "resistance at [expr {$f2 / $ghz}] GHz" [dict get $values resistance_f2] Ohm \
        "ladder L0" [expr {[dict get $values L0] / $nh}] nH \
        "ladder R0" [dict get $values R0] Ohm \
        "ladder R1" [dict get $values R1] Ohm \
        "ladder L1" [expr {[dict get $values L1] / $nh}] nH \
        "capacitance to the shield, turns" [expr {[dict get $values turn_capacitance] / $pf}] pF \
        "capacitance to the shield, leads" [expr {[dict get $values lead_capacitance] / $pf}] pF \
        "shield resistance, closed form" [dict get $values shield_resistance] Ohm \
        "shield resistance, walk" $walked Ohm \
        "feed-through, crossings" [expr {[dict get $values crossing_capacitance] / $pf}] pF \
        "feed-through, turn to turn" [expr {[dict get $values gap_capacitance] / $pf}] pF \
        "L at [expr {$f1 / $ghz}] GHz" [expr {[inductance_at $values $f1] / $nh}] nH \
        "Q at [expr {$f1 / $ghz}] GHz" [quality $values $f1] {} \
        "L at [expr {$f2 / $ghz}] GHz" [expr {[inductance_at $values $f2] / $nh}] nH \
        "Q at [expr {$f2 / $ghz}] GHz" [quality $values $f2] {} \
        "self-resonant frequency" [expr {[resonance $values] / $ghz}] GHz]
    puts [format "%-42s %10s  %s" $name value unit]
    foreach {label value unit} $rows {
        puts [string trimright [format "  %-40s %10.4g  %s" $label $value $unit]]
    }
}

# Write the model into a folder and print the table of each geometry file
proc inductor::main {arguments} {
    if {[llength $arguments] < 1} {
        error "usage: tclsh sizing/inductor.tcl OUTDIR ?GEOM...?"
    }
    set folder [lindex $arguments 0]
    file mkdir $folder

    # Write the model
    set target [file join $folder inductor2.spice]
    set handle [open $target w]
    puts -nonewline $handle [netlist]
    close $handle
    puts "inductor: wrote $target"

    # Print each spiral's table
    foreach path [lrange $arguments 1 end] {
        set name [file rootname [file tail $path]]
        puts "inductor: reading [relative $path]"
        set parameters [drawn [load $path]]
        report $name $parameters
        puts ""
    }
}

# Total capacitance on each group of nets of an extracted netlist, in farad
#
# Groups maps a name to its nets, such as a spiral to the nets of its
# two leads. Every capacitor with one end on a group's nets counts for
# it, whatever the other end is, and one with both ends there does not.
# A group with no capacitor fails, as does any garbled capacitor.
proc inductor::extracted_capacitance {path groups} {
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

    # Add each capacitor to the groups at its ends
    set totals [dict create]
    foreach entry $lines {
        lassign $entry number line
        regsub {\s\$.*$} [string trim $line] {} line
        if {![string match -nocase "c*" $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count < 4} {
            error "$path: line $number: garbled capacitor '$line'"
        }
        lassign $line name first second text
        if {[catch {ranger::spice_number $text} value] || $value < 0} {
            error "$path: line $number: capacitor $name has no value: '$text'"
        }
        dict for {group nets} $groups {
            set here [expr {([lsearch -nocase $nets $first] >= 0) + ([lsearch -nocase $nets $second] >= 0)}]
            if {$here == 1} {
                if {![dict exists $totals $group]} {
                    dict set totals $group 0.0
                }
                dict set totals $group [expr {[dict get $totals $group] + $value}]
            }
        }
    }
    dict for {group nets} $groups {
        if {![dict exists $totals $group]} {
            error "$path: no capacitor on [join $nets {, }] of $group"
        }
    }
    return $totals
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

# Spirals of the floorplan, each with the nets of its two leads there
proc inductor::floorplan_nets {} {
    set path [file join [ranger::root] tests cases pfd_floorplan.geom]
    set floorplan [ranger::geometry::read $path]
    set nets [dict create]
    foreach position {lower_left lower_right upper_left upper_right} {
        set cell [dict get $floorplan $position]
        set net [ranger::floorplan::net $cell]
        dict set nets $cell [list ${net}_LA ${net}_LB]
    }
    return $nets
}

# Run the model's input impedance in ngspice
#
# The deck includes the given files, which must define inductor2 once,
# drives LA with LB and VSS grounded, and writes Z = V(LA) / I(LA) at
# both bench frequencies. Returns L in henry and Q at each, and the
# impedance as rows of frequency, Re(Z) and Im(Z).
proc inductor::ac_run {folder name includes parameters {switches {}} {shunt 0.0}} {
    variable frequencies
    lassign $frequencies f1 f2
    set deck [file join $folder $name.sp]
    set data [file join $folder $name.txt]
    set log [file join $folder $name.log]
    file delete $data

    # Write the instance with LVS's values and the switches
    set instance "Xspiral la 0 0 inductor2"
    foreach key {w s d} {
        append instance " $key=[micrometres [dict get $parameters $key]]"
    }
    append instance " nr_r=[format %g [dict get $parameters nr_r]]"
    dict for {key value} $switches {
        append instance " $key=[format %.6g $value]"
    }

    # Write the deck, with half of any given shunt capacitance at LA
    #
    # The other half lies at LB, which the deck grounds.
    set lines [list "* AC input impedance of $name, LB and VSS grounded"]
    foreach include $includes {
        lappend lines ".include [file normalize $include]"
    }
    if {$shunt > 0.0} {
        lappend lines [format "Cshunt la 0 %.6g" [expr {$shunt / 2.0}]]
    }
    set handle [open $deck w]
    puts $handle [join [list {*}$lines \
        $instance \
        "Vdrive la 0 dc 0 ac 1" \
        ".ac lin 3 $f1 $f2" \
        ".control" \
        "run" \
        "let z = v(la) / (-i(vdrive))" \
        "wrdata $name.txt real(z) imag(z)" \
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
    return [read_impedance $data]
}

# Read the impedance rows that ngspice wrote, frequency, Re(Z), frequency, Im(Z)
#
# Returns L in henry and Q at each of the bench frequencies, under
# l_2g4, q_2g4, l_4g8 and q_4g8, and the rows under z.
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
    set result [dict create z {}]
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
        dict lappend result z [list $frequency $real $imaginary]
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
