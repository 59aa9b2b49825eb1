# Spiral model tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. sizing inductor.tcl]

set root [ranger::root]
set cases [file join $root tests cases]
set fixture [file join $root tests fixtures pfd_floorplan.spice]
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

# Write the model of a library spiral into the scratch folder through the library
proc scratch_model {name} {
    set folder [file join $::scratch library]
    file mkdir $folder
    set path [file join $folder $name.spice]
    set model [inductor::model [inductor::load [file join $::cases $name.geom]]]
    set handle [open $path w]
    puts -nonewline $handle [inductor::netlist $name tests/cases/$name.geom $model]
    close $handle
    return $path
}

# Check that a value lies within a relative tolerance of a reference
proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# Compare both formulas with a hand calculation
#
# Outer 200, width 10, spacing 2.5, turns 2.5:
#   din  = 200 - 2 * 2.5 * 10 - 2 * 1.5 * 2.5 = 142.5 um
#   davg = (200 + 142.5) / 2 = 171.25 um
#   rho  = (200 - 142.5) / (200 + 142.5) = 57.5 / 342.5 = 0.167883
#   mu0 n^2 davg = 1.256637e-6 * 6.25 * 171.25e-6 = 1.344994e-9 H
#   Wheeler = 2.25 * 1.344994e-9 / (1 + 3.55 * 0.167883)
#           = 3.026237e-9 / 1.595985 = 1.8962 nH
#   sheet   = 1.344994e-9 * 1.07 / 2 * (ln(2.29 / 0.167883) + 0.19 * 0.167883^2)
#           = 7.195718e-10 * (2.613042 + 0.005355) = 1.8841 nH
puts "inductor: formulas against a hand calculation"
test hand-wheeler "modified Wheeler against a hand calculation" -body {
    near [inductor::wheeler 200.0 10.0 2.5 2.5] 1.8962e-9 1e-4
} -result 1
test hand-sheet "current sheet against a hand calculation" -body {
    near [inductor::current_sheet 200.0 10.0 2.5 2.5] 1.8841e-9 1e-4
} -result 1

# Flag a disagreement just over 10 % and pass one just under
#
# A search over outer diameters on the 10 nm grid at width 4, spacing 2
# and 2 turns puts the limit between outer 282.72 um (9.99963 %) and
# 282.73 um (10.00005 %).
puts "inductor: agreement limit"
foreach {name percent verdict} {agreement_over 10.00005 1 agreement_under 9.99963 0} {
    test $name "the agreement of $name is flagged: $verdict" -body {
        set geometry [inductor::load [file join $cases inductor $name.geom]]
        dict with geometry {}
        set figure [inductor::agreement [inductor::wheeler $outer $width $spacing $turns] \
            [inductor::current_sheet $outer $width $spacing $turns]]
        list [format %.5f $figure] [inductor::flagged $figure]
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

# Compare the summation with the Wheeler value of spiral_l1
#
# The summation counts the stacked TopMetal1 and TopMetal2 as one bar
# 7.8 um high, which lowers each side's self inductance, and comes out
# 10 % under the Wheeler value. A factor of 2 lies far outside 15 %.
puts "inductor: summation"
test summation-wheeler "summation of spiral_l1 within 15 % of the Wheeler value" -body {
    set geometry [inductor::load [file join $cases spiral_l1.geom]]
    dict with geometry {}
    set summed [inductor::summation $outer $width $spacing $turns $parallel]
    set wheeler [inductor::wheeler $outer $width $spacing $turns]
    puts "    summation [format %.4f [expr {$summed * 1e9}]] nH, Wheeler [format %.4f [expr {$wheeler * 1e9}]] nH"
    near $summed $wheeler 0.15
} -result 1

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
proc ladder_z {fit frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    dict with fit {}
    set x [expr {$w * $l1}]
    set sum [expr {$r0 + $r1}]
    set norm [expr {$sum * $sum + $x * $x}]
    set real [expr {$r0 * ($r1 * $sum + $x * $x) / $norm}]
    set imaginary [expr {$w * $l0 + $r0 * $r0 * $x / $norm}]
    return [list $real $imaginary]
}
test ladder-spiral_l1 "the ladder of spiral_l1 gives R at DC, 2.4 and 4.8 GHz and L at 2.4 GHz" -body {
    set geometry [inductor::load [file join $cases spiral_l1.geom]]
    set model [inductor::model $geometry]
    set fit [dict filter $model key l0 r0 r1 l1]
    set checks {}
    foreach frequency {1.0 2.4e9 4.8e9} key {rdc r_f1 r_f2} {
        lappend checks [near [lindex [ladder_z $fit $frequency] 0] [dict get $model $key] 1e-9]
    }
    set inductance [expr {[lindex [ladder_z $fit 2.4e9] 1] / (2 * acos(-1) * 2.4e9)}]
    lappend checks [near $inductance [dict get $model wheeler] 1e-9]
} -result {1 1 1 1}

# Fit a rise just under four times the first step, and refuse one just over
#
# With R = 1 ohm at DC and 2 ohm at 2.4 GHz, a fit exists while the rise
# to 4.8 GHz stays under (4.8 / 2.4)^2 = 4 times the first rise, that
# is R(4.8 GHz) under 5 ohm. Near the limit R0 grows to 1.2 kOhm and L1
# to 2.3 nH, so the target is 10 nH.
test ladder-under "a rise just under the limit fits" -body {
    dict size [inductor::ladder 1.0 2.0 4.99 2.4e9 4.8e9 1e-8]
} -result 4
test ladder-over "a rise just over the limit fails" -body {
    inductor::ladder 1.0 2.0 5.01 2.4e9 4.8e9 1e-8
} -returnCodes error -match glob -result "no ladder fit: the resistance rises faster than the square of the frequency*"
test ladder-flat "a resistance that does not rise fails" -body {
    inductor::ladder 1.0 1.0 2.0 2.4e9 4.8e9 1e-9
} -returnCodes error -match glob -result "no ladder fit: resistances * do not rise with frequency"
test ladder-negative "an inductance too small for the ladder fails" -body {
    inductor::ladder 1.0 2.0 3.0 2.4e9 4.8e9 1e-12
} -returnCodes error -match glob -result "no ladder fit: L0 would be *"

# Compare the DC resistance of spiral_l1 with a hand calculation
#
# The centre line of the turns runs round two regular octagons of
# apothem (336.7 - 12) / 2 = 162.35 um and 162.35 - 14.5 = 147.85 um,
# each 16 tan(22.5 deg) = 6.62742 apothems round. The gaps of one pitch
# between LA and the jog and between the jog and the inner end come off,
# and the jog of one pitch goes on:
#   6.62742 * (162.35 + 147.85) - 14.5 = 2041.325 um
# TopMetal1 is cut for the underpass over 12 + 2 * 1.64 = 15.28 um at
# its one crossing. The underpass runs from the inner turn at -147.85 um
# to the LB pad's centre at -168.35 - 2.5 - 6 = -176.85 um, 29.0 um.
# LA runs 26.5 um from the IND edge at -188.85 um to the outer turn and
# LB 12.0 um to its pad's centre, 38.5 um in all.
#   turns     (2041.325 - 15.28) / 12 = 168.837 sq at 11 || 18 = 6.82759 mOhm = 1.15275 Ohm
#             15.28 / 12 = 1.27333 sq at 11 mOhm                              = 0.01401 Ohm
#   underpass 29.0 / 12 = 2.41667 sq at 18 mOhm                               = 0.04350 Ohm
#   leads     38.5 / 12 = 3.20833 sq at 11 mOhm                               = 0.03529 Ohm
#   pads      6 x 6 TopVia2 each, 2 * 1.1 / 36                                = 0.06111 Ohm
#   total                                                                      = 1.30666 Ohm
puts "inductor: DC resistance"
test resistance-hand "DC resistance of spiral_l1 against a hand calculation" -body {
    set geometry [inductor::load [file join $cases spiral_l1.geom]]
    set total [dict get [inductor::resistance $geometry 0] total]
    puts "    model [format %.5f $total] Ohm, hand 1.30666 Ohm"
    near $total 1.30666 1e-4
} -result 1

# Cut a pad just wide enough for one TopVia2, and refuse one just narrower
#
# One 0.9 um cut with a 0.5 um border each side needs 1.9 um. The
# generator still takes a shield finger as GatPoly with a contact row,
# 0.16 um of contact and 0.07 um each side, 0.30 um, although the reader
# now takes Metal1 fingers from 0.2 um, so both cases go in as a dict.
puts "inductor: cut limits"
test pad-one "a pad 1.90 um wide holds one TopVia2" -body {
    inductor::pad_cuts 1.90
} -result 1
test pad-none "a pad 1.89 um wide fails" -body {
    inductor::pad_cuts 1.89
} -returnCodes error -result "a pad 1.89 um wide holds no TopVia2"
test finger-one "a finger 0.30 um wide holds a contact" -body {
    set geometry [dict replace [inductor::load [file join $cases spiral_lout.geom]] shield_finger 0.30]
    expr {[inductor::shield_resistance $geometry] > 0}
} -result 1
test finger-none "a finger 0.29 um wide fails" -body {
    set geometry [dict replace [inductor::load [file join $cases spiral_lout.geom]] shield_finger 0.29]
    inductor::shield_resistance $geometry
} -returnCodes error -result "a shield finger 0.29 um wide holds no contact"

# Generate a model with the command and check its form
puts "inductor: generator"
test generate "the generator writes a marked pi subcircuit of R, L and C only" -body {
    set folder [file join $scratch models]
    lassign [run_script [file join $root sizing inductor.tcl] \
        [list $folder [file join $cases spiral_l1.geom]] {}] status output
    set handle [open [file join $folder spiral_l1.spice]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set kinds {}
    foreach line $lines {
        if {![string match {[*.]*} $line]} {
            lappend kinds [string index $line 0]
        }
    }
    list $status [lindex $lines 0] [lindex $lines 2 0] [lindex $lines 2 1] [lrange [lindex $lines 2] 2 5] \
        [lsort -unique $kinds]
} -match glob -result [list 0 \
    "* Generated by sizing/inductor.tcl from tests/cases/spiral_l1.geom; do not edit" \
    .subckt spiral_l1 {LA LB VSS rscale=1} {C L R}]

# Compare the model's Q in ngspice with omega L / R at 2.4 GHz
#
# ngspice runs the bench's deck on the generated model of spiral_l1 with
# cox from the model. The capacitance and the shield loss lower the Q
# below omega L / R from the Wheeler L and the resistance at 2.4 GHz,
# by about 10 %, so the ratio must lie between 0.8 and 1.01. Half or
# twice the Q falls outside.
test q-ngspice "Q of spiral_l1 in ngspice against omega L / R" -body {
    set geometry [inductor::load [file join $cases spiral_l1.geom]]
    set model [inductor::model $geometry]
    set folder [file join $scratch ac]
    file mkdir $folder
    set header [write_file header.spice ".temp 27\n"]
    set result [inductor::ac_run $folder spiral_l1 [scratch_model spiral_l1] $header 1.0 [dict get $model cox]]
    set hand [expr {2 * acos(-1) * 2.4e9 * [dict get $model wheeler] / [dict get $model r_f1]}]
    set ratio [expr {[dict get $result q_2g4] / $hand}]
    puts "    ngspice Q [format %.3f [dict get $result q_2g4]], omega L / R [format %.3f $hand], ratio [format %.3f $ratio]"
    expr {$ratio >= 0.8 && $ratio <= 1.01}
} -result 1
test ac-header-missing "a missing header fails the ngspice run" -body {
    set folder [file join $scratch ac]
    inductor::ac_run $folder spiral_l1 [scratch_model spiral_l1] [file join $scratch absent.spice] 1.0 1e-13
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
    lmap text {0.32511p 1.17e-13 2e-14 1meg 3.3pF 5} {format %.5g [inductor::spice_number $text]}
} -result {3.2511e-13 1.17e-13 2e-14 1e+06 3.3e-12 5}
test number-garbled "a garbled number fails" -body {
    lmap text {1.2.3p p {}} {catch {inductor::spice_number $text}}
} -result {1 1 1}

# Add the capacitance on each spiral's net in the fixture
#
# L1 is 0.29511 + 0.03 + 0.0015 pF and L2 0.19647 + 0.02 + 0.0015 pF,
# C4 between them counting on both.
test extracted-fixture "capacitance on each net of the fixture" -body {
    set totals [inductor::extracted_capacitance $fixture {L1 L2 L3 LOUT}]
    lmap net {L1 L2 L3 LOUT} {format %.5f [expr {[dict get $totals $net] * 1e12}]}
} -result {0.32661 0.21797 0.31826 0.26398}
test extracted-missing "a missing netlist fails" -body {
    inductor::extracted_capacitance [file join $scratch absent.spice] {L1}
} -returnCodes error -match glob -result "*absent.spice: no extracted netlist"
test extracted-garbled "a garbled capacitor value fails with its line" -body {
    set path [write_file garbled.spice "* garbled\n.subckt pfd_floorplan VSS\nC0 L1 VSS 0.2x5p\n.ends\n"]
    inductor::extracted_capacitance $path {L1}
} -returnCodes error -match glob -result "*garbled.spice: line 3: capacitor C0 has no value: '0.2x5p'"
test extracted-short "a capacitor line without a value fails" -body {
    set path [write_file short.spice "* short\nC0 L1 VSS\n"]
    inductor::extracted_capacitance $path {L1}
} -returnCodes error -match glob -result "*short.spice: line 2: garbled capacitor 'C0 L1 VSS'"
test extracted-negative "a negative capacitance fails" -body {
    set path [write_file negative.spice "* negative\nC0 L1 VSS -1f\n"]
    inductor::extracted_capacitance $path {L1}
} -returnCodes error -match glob -result "*negative.spice: line 2: capacitor C0 has no value: '-1f'"
test extracted-net "a missing net fails" -body {
    inductor::extracted_capacitance $fixture {L1 L4}
} -returnCodes error -match glob -result "*pfd_floorplan.spice: no capacitor on net L4"

# Read the model's cox, and refuse a model without one
test cox-read "cox of a generated model" -body {
    set geometry [inductor::load [file join $cases spiral_l1.geom]]
    near [inductor::model_cox [scratch_model spiral_l1]] [dict get [inductor::model $geometry] cox] 1e-6
} -result 1
test cox-missing "a model without cox fails" -body {
    inductor::model_cox [write_file nocox.spice ".subckt spiral_l1 LA LB VSS rscale=1\n.ends\n"]
} -returnCodes error -match glob -result "*nocox.spice: no .subckt line with cox"
test cox-absent "a missing model fails" -body {
    inductor::model_cox [file join $scratch absent.spice]
} -returnCodes error -match glob -result "*absent.spice: no spiral model"

# Scale the resistance for each corner and temperature
#
# The parts of the DC resistance above scale with their sheets, and the
# pads stay at 0.06111 Ohm.
#   wcs, 27 C: TopMetal2 14.5 / 11 = 1.31818, TopMetal1 21 / 18 = 1.16667,
#              the pair 8.57746 / 6.82759 = 1.25630
#              1.15275 * 1.25630 + (0.01401 + 0.03529) * 1.31818
#              + 0.04350 * 1.16667 + 0.06111 = 1.62504, over 1.30666 = 1.244
#   bcs, 27 C: 7.5 / 11 = 0.68182, 15 / 18 = 0.83333, the pair 5 / 6.82759 = 0.73232
#              1.15275 * 0.73232 + 0.04930 * 0.68182 + 0.04350 * 0.83333
#              + 0.06111 = 0.97516, over 1.30666 = 0.746
#   typ, 127 C: TopMetal2 1 + 0.0038 * 100 = 1.38, TopMetal1 1.37,
#              the pair 15.18 || 24.66 = 9.39612 / 6.82759 = 1.37620
#              1.15275 * 1.37620 + 0.04930 * 1.38 + 0.04350 * 1.37
#              + 0.06111 = 1.77514, over 1.30666 = 1.359
puts "inductor: corners"
test rscale-corners "rscale of spiral_l1 at each corner" -body {
    set geometry [inductor::load [file join $cases spiral_l1.geom]]
    lmap {corner temperature} {typ 27 wcs 27 bcs 27 typ 127} {
        format %.3f [inductor::rscale $geometry $corner $temperature]
    }
} -result {1.000 1.244 0.746 1.359}
test rscale-unknown "an unknown resistance corner fails" -body {
    inductor::rscale [inductor::load [file join $cases spiral_l1.geom]] nokit 27
} -returnCodes error -result "resistance corner 'nokit' is not one of bcs, typ, wcs"

# Run both benches on the fixture
puts "inductor: benches"
test bench-inductors "the inductors bench prints its figures" -body {
    lassign [run_script [file join $root benches inductors.tcl] {} [list SIGNOFF_NETLIST $fixture]] status output
    list $status [regexp -all -line {^(agreement_pct_spiral_\w+|agreement_pct|cap_agreement_pct) = [0-9.e+-]+$} $output]
} -result {0 6}

# Hold the worst capacitance difference to a hand value on the fixture
#
# L1 carries 0.29511 pF to VSS, 30 fF to the untied substrate and 1.5 fF
# to L2, 0.32661 pF in all. spiral_l1's committed model has cox 0.2683147
# pF, so the difference is (0.32661 - 0.2683147) / 0.32661 = 17.849 % of
# the extracted value. spiral_l3's 0.31826 pF against 0.2626227 pF gives
# 17.48 %, spiral_l2's and spiral_lout's less, so L1's is the worst.
test bench-inductors-cap-hand "the inductors bench's cap_agreement_pct is the hand value, 17.85 %" -body {
    lassign [run_script [file join $root benches inductors.tcl] {} [list SIGNOFF_NETLIST $fixture]] status output
    if {![regexp -line {^cap_agreement_pct = (\S+)$} $output -> value]} {
        error "no cap_agreement_pct in: $output"
    }
    list $status [expr {abs($value - 17.849) < 0.05}]
} -result {0 1}
test bench-inductors-missing "the inductors bench fails on a missing netlist" -body {
    lassign [run_script [file join $root benches inductors.tcl] {} \
        [list SIGNOFF_NETLIST [file join $scratch absent.spice]]] status output
    list $status [string match "*absent.spice: no extracted netlist*" $output]
} -result {1 1}
test bench-spiral "the spiral bench prints its figures" -body {
    set folder [file join $scratch bench]
    file mkdir $folder
    lassign [run_script [file join $root benches spiral.tcl] {} [list \
        SIGNOFF_DIR $folder SIGNOFF_NETLIST $fixture SIGNOFF_HEADER [write_file header.spice ".temp 85\n"] \
        SIGNOFF_CORNER ss_hot SIGNOFF_RES wcs SIGNOFF_TEMP 85]] status output
    list $status [regexp -all -line {^(l_2g4_nh|q_2g4|l_4g8_nh|q_4g8)_spiral_\w+ = [0-9.e+-]+$} $output] \
        [regexp -line {^q_2g4_min = [0-9.e+-]+$} $output]
} -result {0 16 1}
test bench-spiral-header "the spiral bench fails on a missing header" -body {
    set folder [file join $scratch bench]
    lassign [run_script [file join $root benches spiral.tcl] {} [list \
        SIGNOFF_DIR $folder SIGNOFF_NETLIST $fixture SIGNOFF_HEADER [file join $scratch absent.spice] \
        SIGNOFF_CORNER tt SIGNOFF_RES typ SIGNOFF_TEMP 27]] status output
    list $status [string match "*ngspice failed on *" $output]
} -result {1 1}

# Hold the tie strip's loss to hand calculations on spiral_l1
#
# The strip's centre line lies 1.55 um inside the IND box of -174.35 to
# 174.35 by -188.85 to 174.35 um. From the cut's lower end at y = 1.5 it
# runs 188.8 um down, 345.6 along the bottom, 360.1 up, 345.6 along the
# top and 170.3 down to the cut's upper end, 1410.4 um in all. The pins
# lie at 6.0 (left), 361.6 (bottom), 721.7 (right) and 1067.3 um (top).
# The strip is 2.1 um of Metal1 at 0.110 ohm per square, 0.052381 ohm/um.
#   midway between the bottom and right pins: 0.052381 * 360.1 / 4 = 4.7156
#   at 1400 um, beyond the top pin:           0.052381 * 332.7     = 17.427
#   at the cut's lower end:                   0.052381 * 6.0       = 0.31429
set strip_geometry [inductor::load [file join [ranger::root] tests cases spiral_l1.geom]]
foreach {name position expected} {midway 541.65 4.7156 beyond 1400.0 17.427 cut 0.0 0.31429} {
    test strip-$name "tie strip loss of an inflow at $position um" -body {
        near [inductor::strip_loss $strip_geometry [list [list $position 1.0]]] $expected 0.002
    } -result 1
}
test strip-pin "an inflow at a pin loses nothing" -body {
    expr {[inductor::strip_loss $strip_geometry {{721.7 1.0}}] < 1e-6}
} -result 1

cleanupTests
