# Spiral model tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. sizing inductor.tcl]

set root [ranger::root]
set cases [file join $root tests cases]
set fixture [file join $root tests cases inductor floorplan.spice]
set scratch [file join $root build tests inductor]
file delete -force $scratch
file mkdir $scratch

# Write a text file in the scratch folder
proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Run a Tcl script as a command with extra environment, and return its exit status and output
#
# Only the named variables change, because unsetting the whole env array
# would cut it from the process environment.
proc run_script {script arguments environment} {
    set saved {}
    dict for {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output]
    dict for {name value} $environment {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    return [list $status $output]
}

# Write the model into the scratch folder through the library
proc scratch_model {} {
    set folder [file join $::scratch library]
    file mkdir $folder
    set path [file join $folder inductor2.spice]
    set handle [open $path w]
    puts -nonewline $handle [inductor::netlist]
    close $handle
    return $path
}

# Check that a value lies within a relative tolerance of a reference
proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# Drawn values of a spiral of the library
proc spiral {name} {
    return [inductor::drawn [inductor::load [file join $::cases $name.geom]]]
}

set spirals {spiral_l1 spiral_l2 spiral_l3 spiral_lout}

# Hold each layer's thickness to the SG13G2 Process Specification, section 2.16
#
# The table gives TILD0 640, TMET1 420, TILD1 to TILD4 540, TMET2 to
# TMET5 490, TILDTM1 850, TTM1 2000, TILTM2 2800 and TTM2 3000 nm.
puts "inductor: layer stack"
foreach {layer nanometres} {
    ild0 640 metal1 420 ild1 540 metal2 490 ild2 540 metal3 490 ild3 540 metal4 490
    ild4 540 metal5 490 ildtm1 850 topmetal1 2000 iltm2 2800 topmetal2 3000
} {
    test thickness-$layer "$layer is $nanometres nm thick" -body {
        expr {round([inductor::thickness $layer] * 1000)}
    } -result $nanometres
}

# Hold each metal's bottom above Activ to the sums of the table
#
#   Metal1     0.64
#   Metal2     0.64 + 0.42 + 0.54                       = 1.60 um
#   Metal3     1.60 + 0.49 + 0.54                       = 2.63 um
#   Metal4     2.63 + 1.03                              = 3.66 um
#   Metal5     3.66 + 1.03                              = 4.69 um
#   TopMetal1  4.69 + 0.49 + 0.85                       = 6.03 um
#   TopMetal2  6.03 + 2.0 + 2.8                         = 10.83 um
foreach {layer bottom} {metal1 0.64 metal2 1.60 metal3 2.63 metal4 3.66 metal5 4.69 topmetal1 6.03 topmetal2 10.83} {
    test height-$layer "$layer lies $bottom um above Activ" -body {
        format %.2f [lindex [inductor::level $layer] 0]
    } -result $bottom
}

# Hold the heights over the shield and the trace's height
#
# The shield's top is Metal1's, 0.64 + 0.42 = 1.06 um. TopMetal1 lies
# 6.03 - 1.06 = 4.97 um over it and TopMetal2 10.83 - 1.06 = 9.77 um.
# The stacked trace runs from 6.03 to 10.83 + 3.0 = 13.83 um, 7.8 um.
test height-shield "heights over the shield and of the trace" -body {
    set values [inductor::evaluate [spiral spiral_l1]]
    lmap key {height_tm1 height_tm2 thick_trace} {format %.2f [expr {[dict get $values $key] * 1e6}]}
} -result {4.97 9.77 7.80}

# Hold the line-over-plane formula at one point
#
# Width 12 um, thickness 2 um, 4.97 um over the plane:
#   area   1.15 * 12 / 4.97                        = 2.776660
#   fringe 2.80 * (2 / 4.97)^0.222
#          = 2.80 * exp(0.222 * ln 0.402414)
#          = 2.80 * exp(-0.202081) = 2.80 * 0.817029 = 2.287682
#   C / eps                                        = 5.064342
test line-over-plane "line over a plane at 12, 2 and 4.97 um" -body {
    set per_eps [inductor::calculate [inductor::line_over_plane w t h] {w 12.0 t 2.0 h 4.97}]
    near $per_eps 5.064342 1e-5
} -result 1

# Compare both inductance formulas with a hand calculation at spiral_l1
#
# w 12, s 2.5, d 283.7 um and two turns:
#   outer = 283.7 + 2 * 2 * 12 + 2 * 1 * 2.5      = 336.7 um
#   davg  = (336.7 + 283.7) / 2                   = 310.2 um
#   rho   = (336.7 - 283.7) / (336.7 + 283.7)     = 53 / 620.4 = 0.0854288
#   mu0 n^2 davg = 1.2566371e-6 * 4 * 310.2e-6    = 1.5592351e-9 H
#   Wheeler = 2.25 * 1.5592351e-9 / (1 + 3.55 * 0.0854288)
#           = 3.5082790e-9 / 1.3032721            = 2.69190 nH
#   sheet   = 1.5592351e-9 * 1.07 / 2 * (ln(2.29 / 0.0854288) + 0.19 * 0.0854288^2)
#           = 8.3419087e-10 * (3.288624 + 0.001387) = 2.74450 nH
puts "inductor: hand calculations at spiral_l1"
test hand-wheeler "modified Wheeler against a hand calculation" -body {
    near [dict get [inductor::evaluate [spiral spiral_l1]] inductance] 2.69190e-9 1e-5
} -result 1
test hand-sheet "current sheet against a hand calculation" -body {
    near [inductor::current_sheet [spiral spiral_l1]] 2.74450e-9 1e-5
} -result 1

# Compare the DC resistance of spiral_l1 with a hand calculation
#
# The turns' centre line is two octagons of the mean diameter,
# 8 tan(pi / 8) * 2 * 310.2 = 2055.825 um. TopMetal1 is cut for the
# underpass over 12 + 2 * 1.64 = 15.28 um at the one crossing. The pair
# is 18 || 11 = 6.827586 mOhm.
#   turns     (2055.825 - 15.28) / 12 = 170.0454 sq at 6.827586 mOhm = 1.161000 Ohm
#             15.28 / 12 = 1.273333 sq at 11 mOhm                    = 0.014007 Ohm
#   underpass (14.5 + 1.64) / 12 = 1.345 sq at 18 mOhm               = 0.024210 Ohm
#   leads     (2 * 6 - 1.64) / 12 = 0.863333 sq at 11 mOhm           = 0.009497 Ohm
#   pads      ((12 - 1 + 1.06) / 1.96)^2 = 37.860 cuts, 2 * 1.1 / 37.860 = 0.058109 Ohm
#   total                                                             = 1.266823 Ohm
test hand-resistance "DC resistance of spiral_l1 against a hand calculation" -body {
    set total [dict get [inductor::evaluate [spiral spiral_l1]] resistance_dc]
    puts "    model [format %.6f $total] Ohm, hand 1.266823 Ohm"
    near $total 1.266823 1e-5
} -result 1

# Compare the turns' capacitance of spiral_l1 with a hand calculation
#
# eps = 4.11 * eps0 = 3.64e-11 F/m, 4.97 um over the shield, trace 7.8 um:
#   area   2 tan(pi / 8) (336.7^2 - 283.7^2) = 0.8284271 * 32881.2 = 27239.68 um2
#          1.15 * 27239.68 / 4.97                                 = 6302.94 um
#   fringe 1.40 * (7.8 / 4.97)^0.222 = 1.547326
#          on 8 tan(pi / 8) (336.7 + 283.7) = 2055.825 um           = 3181.03 um
#   C = 3.64e-11 * (6302.94 + 3181.03) * 1e-6                      = 0.345217 pF
test hand-turns "turn capacitance of spiral_l1 against a hand calculation" -body {
    set turns [dict get [inductor::evaluate [spiral spiral_l1]] turn_capacitance]
    puts "    model [format %.6f [expr {$turns * 1e12}]] pF, hand 0.345217 pF"
    near $turns 0.345217e-12 1e-5
} -result 1

# Compare the shield resistance of spiral_l1 with a hand calculation
#
# Mean apothem a = 310.2 / 2 = 155.1 um, strip reach E = 336.7 / 2 + 6
# - 1.55 = 172.8 um, t = tan(pi / 8) = 0.4142136:
#   fingers (E - a) t a                  = 17.7 * 64.24445    =  1137.13
#           2 (E - sqrt 2 a)(sqrt 0.5 - t) a = 2 * -46.5446 * 45.4277 = -4228.83
#           (0.5 - t^2) a^2             = 0.3284271 * 24056.01 =  7900.65
#           0.11 / 2e-6 * 4.0e-6 * 8 * 4808.95e-12               = 8.46375e-9
#   strip   8 t^3 (7 + sqrt 0.5) / 3 a^3 = 1.460606 * 3731087.2 = 5449648
#           2 E (2 t a)^2               = 345.6 * 16509.44       = 5705661
#           0.11 / 2.1e-6 * 11155309e-18                         = 5.84326e-7
#   charge  (16 t a)^2 = 1027.912^2 um2                           = 1.056604e-6
#   R = (8.46375e-9 + 5.84326e-7) / 1.056604e-6                  = 0.56103 Ohm
puts "inductor: shield resistance"
test hand-shield "shield resistance of spiral_l1 against a hand calculation" -body {
    set shield [dict get [inductor::evaluate [spiral spiral_l1]] shield_resistance]
    puts "    model [format %.5f $shield] Ohm, hand 0.56103 Ohm"
    near $shield 0.56103 1e-4
} -result 1

# Hold the tie strip's loss to hand calculations at segment ends
#
# spiral_l1's strip centre line lies 172.8 um from the centre. From the
# cut's lower end at y = 1.5 it runs 174.3 um down, 345.6 along the
# bottom, 345.6 up, 345.6 along the top and 170.3 down to the cut's
# upper end, 1381.4 um in all. The pins lie at 1.5 (left), 347.1
# (bottom), 692.7 (right) and 1038.3 um (top). The strip is 2.1 um of
# Metal1 at 0.110 ohm per square, 0.0523810 ohm/um.
#   at the path's end, the cut's upper end: 0.052381 * (1381.4 - 1038.3) = 17.9719
#   at the bottom-right corner, 521.5 um:   0.052381 * 174.4 * 171.2 / 345.6 = 4.52533
#   at the path's start, the cut's lower end: 0.052381 * 1.5              = 0.0785714
set strip_parameters [spiral spiral_l1]
foreach {name position expected} {end 1381.4 17.9719 corner 521.5 4.52533 start 0.0 0.0785714} {
    test strip-$name "tie strip loss of an inflow at $position um" -body {
        near [inductor::strip_loss $strip_parameters [list [list $position 1.0]]] $expected 1e-4
    } -result 1
}
test strip-pin "an inflow at a pin loses nothing" -body {
    expr {[inductor::strip_loss $strip_parameters {{692.7 1.0}}] < 1e-9}
} -result 1
test strip-off "an inflow off the strip fails" -body {
    inductor::strip_loss $strip_parameters {{1381.5 1.0}}
} -returnCodes error -match glob -result "an inflow at 1381.5 um lies off the tie strip, 0 to 1381.400 um"

# Hold the closed-form shield resistance to the walk at every divider spiral
#
# The closed form puts all turns at their mean apothem and the left pin
# at the cut, which the walk does not. They differ by 3.1 % at most,
# against the model's tolerance of 5 %.
foreach name $spirals {
    test shield-walk-$name "closed-form shield resistance of $name within 5 % of the walk" -body {
        set parameters [spiral $name]
        set closed [dict get [inductor::evaluate $parameters] shield_resistance]
        set walked [inductor::shield_walk $parameters]
        puts "    $name closed form [format %.4f $closed] Ohm, walk [format %.4f $walked] Ohm"
        near $closed $walked $inductor::shield_tolerance
    } -result 1
}

# Hold the Wheeler value to the summation at every divider spiral
#
# The summation counts the stacked TopMetal1 and TopMetal2 as one bar
# 7.8 um high, which lowers each side's self inductance, and its centre
# line is about two pitches short of two whole turns. It comes out 10 %
# to 14 % under the Wheeler value. A factor of 2 lies far outside 15 %.
puts "inductor: summation"
foreach name $spirals {
    test summation-$name "summation of $name within 15 % of the Wheeler value" -body {
        set parameters [spiral $name]
        set summed [inductor::summation $parameters]
        set wheeler [dict get [inductor::evaluate $parameters] inductance]
        puts "    $name summation [format %.4f [expr {$summed * 1e9}]] nH, Wheeler [format %.4f [expr {$wheeler * 1e9}]] nH"
        near $summed $wheeler 0.15
    } -result 1
}

# Compare the Neumann integration with Grover's closed forms
#
# Two parallel filaments of length l = 100 um at d = 14.5 um:
#   M = mu0 l / (2 pi) (ln(l / d + sqrt(1 + l^2 / d^2)) - sqrt(1 + d^2 / l^2) + d / l)
# Two filaments of 100 um and 50 um leaving one point at 45 degrees,
# with R = sqrt(l^2 + m^2 - 2 l m cos 45) between their far ends:
#   M = mu0 / (4 pi) 2 cos 45 (l atanh(m / (l + R)) + m atanh(l / (m + R)))
test grover-parallel "mutual inductance of parallel filaments against Grover" -body {
    set l 100.0
    set d 14.5
    set grover [expr {2e-7 * $l * 1e-6 * (log($l / $d + sqrt(1 + $l * $l / ($d * $d))) \
        - sqrt(1 + $d * $d / ($l * $l)) + $d / $l)}]
    near [inductor::mutual [list 0 0 $l 0] [list 0 $d $l $d]] $grover 1e-4
} -result 1
test grover-corner "mutual inductance of filaments meeting at 45 degrees against Grover" -body {
    set l 100.0
    set m 50.0
    set angle [expr {acos(-1) / 4}]
    set far [expr {sqrt($l * $l + $m * $m - 2 * $l * $m * cos($angle))}]
    set a [expr {$m / ($l + $far)}]
    set b [expr {$l / ($m + $far)}]
    set grover [expr {1e-7 * 1e-6 * 2 * cos($angle) \
        * ($l * 0.5 * log((1 + $a) / (1 - $a)) + $m * 0.5 * log((1 + $b) / (1 - $b)))}]
    near [inductor::mutual [list 0 0 $l 0] [list 0 0 [expr {$m * cos($angle)}] [expr {$m * sin($angle)}]]] $grover 1e-3
} -result 1

# Reproduce the resistances and the inductance with the fitted ladder
puts "inductor: ladder fit"

# Evaluate the ladder's impedance at a frequency
proc ladder_z {values frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    foreach name {L0 R0 R1 L1} {
        set $name [dict get $values $name]
    }
    set x [expr {$w * $L1}]
    set sum [expr {$R0 + $R1}]
    set norm [expr {$sum * $sum + $x * $x}]
    set real [expr {$R0 * ($R1 * $sum + $x * $x) / $norm}]
    set imaginary [expr {$w * $L0 + $R0 * $R0 * $x / $norm}]
    return [list $real $imaginary]
}
foreach name $spirals {
    test ladder-$name "the ladder of $name gives R at DC, 2.4 and 4.8 GHz and L at 2.4 GHz" -body {
        set values [inductor::evaluate [spiral $name]]
        set checks {}
        foreach frequency {1.0 2.4e9 4.8e9} key {resistance_dc resistance_f1 resistance_f2} {
            lappend checks [near [lindex [ladder_z $values $frequency] 0] [dict get $values $key] 1e-9]
        }
        set inductance [expr {[lindex [ladder_z $values 2.4e9] 1] / (2 * acos(-1) * 2.4e9)}]
        lappend checks [near $inductance [dict get $values inductance] 1e-9]
    } -result {1 1 1 1}
}

# Flag a disagreement just over 10 % and pass one just under
#
# At width 4, spacing 2 and two turns the limit lies between outer
# diameters of 282.72 um (9.9996 %) and 282.73 um (10.00005 %).
puts "inductor: agreement limit"
foreach {name percent verdict} {agreement_over 10.03 1 agreement_under 9.97 0} {
    test $name "the agreement of $name is flagged: $verdict" -body {
        set parameters [inductor::drawn [inductor::load [file join $cases inductor $name.geom]]]
        set figure [inductor::agreement [dict get [inductor::evaluate $parameters] inductance] \
            [inductor::current_sheet $parameters]]
        list [format %.2f $figure] [inductor::flagged $figure]
    } -result [list $percent $verdict]
}

# Pick the worst and the least from unequal values in both orders
puts "inductor: picking"
test worst-rising "the greatest of rising values is picked" -body {
    inductor::worst {spiral_l1 1.5 spiral_l2 2.5}
} -result spiral_l2
test worst-falling "the greatest of falling values is picked" -body {
    inductor::worst {spiral_l2 2.5 spiral_l1 1.5}
} -result spiral_l2
test least-rising "the least of rising values is picked" -body {
    inductor::least {spiral_l1 15.0 spiral_l2 16.0}
} -result spiral_l1
test least-falling "the least of falling values is picked" -body {
    inductor::least {spiral_l2 16.0 spiral_l1 15.0}
} -result spiral_l1
test worst-tie "a tie keeps the first" -body {
    list [inductor::worst {a 2 b 2}] [inductor::least {a 2 b 2}]
} -result {a a}
test worst-empty "no figures fail" -body {
    inductor::worst {}
} -returnCodes error -result "no figures to pick from"

# Refuse a missing, a garbled and a non-spiral geometry file, by name
puts "inductor: broken geometry files"
test geometry-missing "a missing geometry file fails with its name" -body {
    inductor::load [file join $cases inductor absent.geom]
} -returnCodes error -match glob -result "*inductor/absent.geom: file: cannot be read"
test geometry-garbled "a garbled geometry file fails with its name" -body {
    inductor::load [file join $cases inductor garbled.geom]
} -returnCodes error -match glob -result "*inductor/garbled.geom: file: garbled: *"
test geometry-family "a geometry of another family fails with its name" -body {
    inductor::load [file join $cases nmos_8x2.geom]
} -returnCodes error -match glob -result "*nmos_8x2.geom: family: 'mos' is not a spiral"
test command-missing "the generator stops with the missing file's name" -body {
    lassign [run_script [file join $root sizing inductor.tcl] \
        [list [file join $scratch models] [file join $cases inductor absent.geom]] {}] status output
    list $status [string match "*absent.geom: file: cannot be read*" $output]
} -result {1 1}

# Hold the model's drawing constants to the library's
#
# The model sees only w, s, d and nr_r, so the IND margin, the
# TopMetal1 clearance round the underpass, the shield's fingers and its
# tie strip must be the library's.
puts "inductor: the library's drawing"
test library-spiral "IND margin and TopMetal1 clearance are the library's" -body {
    list [expr {$inductor::margin == $ranger::spiral::margin}] [expr {$inductor::clearance == $ranger::spiral::tm1_space}]
} -result {1 1}
test library-strip "the tie strip and its cut are the library's" -body {
    list [expr {$inductor::strip_from == $ranger::shield::tap_from}] \
        [expr {$inductor::strip_to == $ranger::shield::metal_to}] \
        [expr {$inductor::strip_gap == $ranger::shield::gap}]
} -result {1 1 1}
foreach name $spirals {
    test library-shield-$name "the shield fingers of $name are the model's" -body {
        set geometry [inductor::load [file join $cases $name.geom]]
        list [dict get $geometry shield_finger] [dict get $geometry shield_slot]
    } -result [list $inductor::shield_finger $inductor::shield_slot]
}

# Hold each spiral's schematic instance to its geometry file
foreach name $spirals {
    test schematic-$name "the schematic of $name names inductor2 with the drawn values" -body {
        set text [ranger::read_text [file join $root netlists $name.spice] "schematic"]
        if {![regexp -line {^XL1 LA LB VSS inductor2 w=(\S+) s=(\S+) d=(\S+) nr_r=(\S+)$} $text -> w s d nr_r]} {
            error "$name: no inductor2 instance"
        }
        set parameters [spiral $name]
        list [near [ranger::spice_number $w] [dict get $parameters w] 1e-9] \
            [near [ranger::spice_number $s] [dict get $parameters s] 1e-9] \
            [near [ranger::spice_number $d] [dict get $parameters d] 1e-9] \
            [expr {$nr_r == [dict get $parameters nr_r]}]
    } -result {1 1 1 1}
}

# Generate the model with the command and check its form
puts "inductor: generator"
test generate "the generator writes inductor2 with R, L and C elements only" -body {
    set folder [file join $scratch models]
    lassign [run_script [file join $root sizing inductor.tcl] [list $folder] {}] status output
    set handle [open [file join $folder inductor2.spice]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set kinds {}
    foreach line $lines {
        if {![string match {[*.]*} $line]} {
            lappend kinds [string index $line 0]
        }
    }
    list $status [lindex $lines 0] [lsearch -inline $lines .subckt*] [lsort -unique $kinds]
} -result [list 0 \
    "* Parametric spiral model inductor2, written by sizing/inductor.tcl; do not edit" \
    ".subckt inductor2 LA LB VSS w=12u s=2.5u d=212u nr_r=2 cturns=1 rscale=1" {C L R}]
test generate-committed "the committed model is the generator's" -body {
    string equal [ranger::read_text [file join $root models inductor2.spice] "committed model"] [inductor::netlist]
} -result 1

# Leave the turns' capacitance out with cturns = 0
test cturns-off "cturns = 0 leaves the capacitance to the shield out and keeps the feed-through" -body {
    set on [inductor::evaluate [spiral spiral_l1]]
    set off [inductor::evaluate [dict merge [spiral spiral_l1] {cturns 0}]]
    list [expr {[dict get $off CLA] == 0 && [dict get $off CLB] == 0}] [expr {[dict get $on CLA] > 0}] \
        [expr {[dict get $off Cfeed] == [dict get $on Cfeed]}]
} -result {1 1 1}

# Run the written model in ngspice and hold its impedance to the Tcl evaluation
#
# A formula that ngspice reads differently from Tcl's expr moves the
# impedance. Both parts must agree within 1 % at 2.4 GHz, with the
# turns' capacitance in and at rscale 1, and with it out at rscale 1.3.
puts "inductor: ngspice against Tcl"
foreach {label switches} {default {} switched {cturns 0 rscale 1.3}} {
    test ngspice-$label "impedance of spiral_l1 in ngspice within 1 % of Tcl, $label switches" -body {
        set parameters [spiral spiral_l1]
        set folder [file join $scratch ac]
        file mkdir $folder
        set header [write_file header.spice ".temp 27\n"]
        set result [inductor::ac_run $folder spiral_l1_$label [list $header [scratch_model]] $parameters $switches]
        lassign [lindex [dict get $result z] 0] frequency real imaginary
        lassign [inductor::impedance [inductor::evaluate [dict merge $parameters $switches]] $frequency] tcl_real tcl_imaginary
        puts [format "    ngspice %.5f + j%.4f ohm, Tcl %.5f + j%.4f ohm" $real $imaginary $tcl_real $tcl_imaginary]
        list [near $real $tcl_real 0.01] [near $imaginary $tcl_imaginary 0.01]
    } -result {1 1}
}
test ac-header-missing "a missing include fails the ngspice run" -body {
    set folder [file join $scratch ac]
    inductor::ac_run $folder spiral_l1 [list [file join $scratch absent.spice] [scratch_model]] [spiral spiral_l1]
} -returnCodes error -match glob -result "ngspice failed on *spiral_l1.sp, see *spiral_l1.log"

# Read impedance rows, and refuse garbled or missing ones
puts "inductor: impedance data"
set rows " 2.40000000e+09  2.0e+00  2.40000000e+09  4.0e+01\n 3.6e+09 2.5 3.6e+09 60\n 4.8e+09 4.0 4.8e+09 80.0\n"
test impedance-read "L and Q are read at both frequencies" -body {
    set result [inductor::read_impedance [write_file rows.txt $rows]]
    format "%.4f %.1f %.4f %.1f" [expr {[dict get $result l_2g4] * 1e9}] [dict get $result q_2g4] \
        [expr {[dict get $result l_4g8] * 1e9}] [dict get $result q_4g8]
} -result "2.6526 20.0 2.6526 20.0"
test impedance-garbled "a garbled row fails" -body {
    inductor::read_impedance [write_file garbled.txt [string map {4.0e+01 nan?} $rows]]
} -returnCodes error -match glob -result "*garbled.txt: line 1: not four numbers: *"
test impedance-short "a missing frequency fails" -body {
    inductor::read_impedance [write_file short.txt [lindex [split $rows \n] 0]]
} -returnCodes error -match glob -result "*short.txt: no row at 4.8e9 Hz"
test impedance-negative "a negative real part fails" -body {
    inductor::read_impedance [write_file negative.txt [string map {"4.0 " "-4.0 "} $rows]]
} -returnCodes error -match glob -result "*negative.txt: Re(Z) = -4.0 ohm at 4.8e9 Hz is not positive"
test impedance-missing "missing data fails" -body {
    inductor::read_impedance [file join $scratch absent.txt]
} -returnCodes error -match glob -result "*absent.txt: no impedance data"

# Read SPICE numbers
puts "inductor: extracted netlists"
test number-forms "SPICE numbers with and without scale" -body {
    lmap text {0.32511p 1.17e-13 2e-14 1meg 3.3pF 5} {format %.5g [ranger::spice_number $text]}
} -result {3.2511e-13 1.17e-13 2e-14 1e+06 3.3e-12 5}
test number-garbled "a garbled number fails" -body {
    lmap text {1.2.3p p {}} {catch {ranger::spice_number $text}}
} -result {1 1 1}

# Add the capacitance on each spiral's leads in the fixture
#
# L1 is 2 x 0.147555 + 0.03 + 0.0015 pF and L2 0.19647 + 0.02 + 0.0015
# pF, C4 between them counting on both and C6 between L1's own leads on
# neither.
set groups [dict create L1 {L1_LA L1_LB} L2 {L2_LA L2_LB} L3 {L3_LA L3_LB} LOUT {LOUT_LA LOUT_LB}]
test extracted-fixture "capacitance on each spiral's leads in the fixture" -body {
    set totals [inductor::extracted_capacitance $fixture $groups]
    lmap net {L1 L2 L3 LOUT} {format %.5f [expr {[dict get $totals $net] * 1e12}]}
} -result {0.32661 0.21797 0.31826 0.26398}
test extracted-one-lead "a single lead counts the capacitor to its own other lead" -body {
    set totals [inductor::extracted_capacitance $fixture {L1 L1_LA}]
    format %.6f [expr {[dict get $totals L1] * 1e12}]
} -result 0.184555
test extracted-floorplan-nets "the floorplan's spirals with their lead nets" -body {
    inductor::floorplan_nets
} -result {spiral_l1 {L1_LA L1_LB} spiral_l2 {L2_LA L2_LB} spiral_l3 {L3_LA L3_LB} spiral_lout {LOUT_LA LOUT_LB}}
test extracted-missing "a missing netlist fails" -body {
    inductor::extracted_capacitance [file join $scratch absent.spice] {L1 L1_LA}
} -returnCodes error -match glob -result "*absent.spice: no extracted netlist"
test extracted-garbled "a garbled capacitor value fails with its line" -body {
    set path [write_file garbled.spice "* garbled\n.subckt pfd_floorplan VSS\nC0 L1 VSS 0.2x5p\n.ends\n"]
    inductor::extracted_capacitance $path {L1 L1}
} -returnCodes error -match glob -result "*garbled.spice: line 3: capacitor C0 has no value: '0.2x5p'"
test extracted-short "a capacitor line without a value fails" -body {
    set path [write_file short.spice "* short\nC0 L1 VSS\n"]
    inductor::extracted_capacitance $path {L1 L1}
} -returnCodes error -match glob -result "*short.spice: line 2: garbled capacitor 'C0 L1 VSS'"
test extracted-negative "a negative capacitance fails" -body {
    set path [write_file negative.spice "* negative\nC0 L1 VSS -1f\n"]
    inductor::extracted_capacitance $path {L1 L1}
} -returnCodes error -match glob -result "*negative.spice: line 2: capacitor C0 has no value: '-1f'"
test extracted-net "a spiral whose nets hold no capacitor fails" -body {
    inductor::extracted_capacitance $fixture {L1 {L1_LA L1_LB} L4 {L4_LA L4_LB}}
} -returnCodes error -match glob -result "*floorplan.spice: no capacitor on L4_LA, L4_LB of L4"

# Scale the resistance for each corner and temperature
#
# The parts of spiral_l1's DC resistance scale with their sheets, and
# the pads stay at 0.058109 Ohm.
#   wcs, 27 C: TopMetal2 14.5 / 11 = 1.31818, TopMetal1 21 / 18 = 1.16667,
#              the pair 8.577465 / 6.827586 = 1.25630
#              1.161000 * 1.25630 + (0.014007 + 0.009497) * 1.31818
#              + 0.024210 * 1.16667 + 0.058109 = 1.57589, over 1.266823 = 1.244
#   bcs, 27 C: 7.5 / 11 = 0.68182, 15 / 18 = 0.83333, the pair 5 / 6.827586 = 0.73232
#              1.161000 * 0.73232 + 0.023504 * 0.68182 + 0.024210 * 0.83333
#              + 0.058109 = 0.94454, over 1.266823 = 0.746
#   typ, 127 C: TopMetal2 1 + 0.0038 * 100 = 1.38, TopMetal1 1.37,
#              the pair 15.18 || 24.66 = 9.39612 / 6.827586 = 1.37620
#              1.161000 * 1.37620 + 0.023504 * 1.38 + 0.024210 * 1.37
#              + 0.058109 = 1.72147, over 1.266823 = 1.359
puts "inductor: corners"
test rscale-corners "rscale of spiral_l1 at each corner" -body {
    lmap {corner temperature} {typ 27 wcs 27 bcs 27 typ 127} {
        format %.3f [inductor::rscale [spiral spiral_l1] $corner $temperature]
    }
} -result {1.000 1.244 0.746 1.359}
test rscale-unknown "an unknown resistance corner fails" -body {
    inductor::rscale [spiral spiral_l1] nokit 27
} -returnCodes error -result "resistance corner 'nokit' is not one of bcs, typ, wcs"

# Run both benches on the fixture
puts "inductor: benches"
test bench-inductors "the inductors bench prints its figures" -body {
    lassign [run_script [file join $root benches inductors.tcl] {} [list SIGNOFF_NETLIST $fixture]] status output
    list $status [regexp -all -line {^(agreement_pct_spiral_\w+|agreement_pct|cap_agreement_pct) = [0-9.e+-]+$} $output] \
        [regexp -all -line {^(l_2g4_nh|q_2g4|l_4g8_nh|q_4g8)_spiral_\w+ = [0-9.e+-]+$} $output]
} -result {0 6 16}

# Hold the worst capacitance difference to a hand value on the fixture
#
# LOUT carries 0.26398 pF in the fixture. spiral_lout's model puts
# 0.283195 pF on its turns and 0.002495 pF on its leads, 0.285690 pF,
# so the difference is (0.285690 - 0.26398) / 0.26398 = 8.224 % of the
# extracted value. spiral_l3's 0.338978 pF against 0.31826 pF gives
# 6.51 %, and spiral_l1's and spiral_l2's less, so Lout's is the worst.
test bench-inductors-cap-hand "the inductors bench's cap_agreement_pct is the hand value, 8.22 %" -body {
    lassign [run_script [file join $root benches inductors.tcl] {} [list SIGNOFF_NETLIST $fixture]] status output
    if {![regexp -line {^cap_agreement_pct = (\S+)$} $output -> value]} {
        error "no cap_agreement_pct in: $output"
    }
    list $status [expr {abs($value - 8.224) < 0.01}]
} -result {0 1}
test bench-inductors-missing "the inductors bench fails on a missing netlist" -body {
    lassign [run_script [file join $root benches inductors.tcl] {} \
        [list SIGNOFF_NETLIST [file join $scratch absent.spice]]] status output
    list $status [string match "*absent.spice: no extracted netlist*" $output]
} -result {1 1}
test bench-spiral "the spiral bench prints its figures" -body {
    set folder [file join $scratch bench]
    file mkdir $folder
    set header [write_file bench_header.spice ".temp 85\n.include [file join $root models inductor2.spice]\n"]
    lassign [run_script [file join $root benches spiral.tcl] {} [list \
        SIGNOFF_DIR $folder SIGNOFF_NETLIST $fixture SIGNOFF_HEADER $header SIGNOFF_CORNER ss_hot SIGNOFF_RES wcs \
        SIGNOFF_TEMP 85]] status output
    list $status [regexp -all -line {^(l_2g4_nh|q_2g4|l_4g8_nh|q_4g8)_spiral_\w+ = [0-9.e+-]+$} $output] \
        [regexp -line {^q_2g4_min = [0-9.e+-]+$} $output]
} -result {0 16 1}
test bench-spiral-missing "the spiral bench fails on a missing netlist" -body {
    set folder [file join $scratch bench]
    set header [write_file bench_header.spice ".temp 27\n.include [file join $root models inductor2.spice]\n"]
    lassign [run_script [file join $root benches spiral.tcl] {} [list \
        SIGNOFF_DIR $folder SIGNOFF_NETLIST [file join $scratch absent.spice] SIGNOFF_HEADER $header \
        SIGNOFF_CORNER tt SIGNOFF_RES typ SIGNOFF_TEMP 27]] status output
    list $status [string match "*absent.spice: no extracted netlist*" $output]
} -result {1 1}
test bench-spiral-header "the spiral bench fails on a header without the model" -body {
    set folder [file join $scratch bench]
    lassign [run_script [file join $root benches spiral.tcl] {} [list \
        SIGNOFF_DIR $folder SIGNOFF_NETLIST $fixture SIGNOFF_HEADER [write_file bare_header.spice ".temp 27\n"] \
        SIGNOFF_CORNER tt SIGNOFF_RES typ SIGNOFF_TEMP 27]] status output
    list $status [string match "*ngspice failed on *" $output]
} -result {1 1}

cleanupTests
