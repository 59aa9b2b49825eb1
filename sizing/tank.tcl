# Divider tank sizing

source [file join [file dirname [file normalize [info script]]] inductor.tcl]

namespace eval sizing {
    variable pi [expr {acos(-1)}]

    # Output and pump frequencies of the divider, in hertz
    variable f_out 2.4e9
    variable f_in 4.8e9

    # Allowed distance of each resonance from its target, as a fraction
    #
    # The specification's core rows allow 2.28 to 2.52 GHz and 4.56 to
    # 5.04 GHz, which is 5 % either side of both targets.
    variable tolerance 0.05

    # Load that every bench puts on OUT, in farad
    variable bench_load 50e-15

    # Drain capacitance of M3 at OUT, in farad
    #
    # An ngspice AC run of M3 alone (sg13_lv_nmos, 16 um by 0.13 um in 8
    # fingers) at VDS = 1.2 V and VGS = 0.42 V, typical corner, gave
    # 8.7 fF at 2.4 GHz. A caller with a better figure passes it to
    # sizing::size.
    variable drain_estimate 8.7e-15

    # Largest and smallest area of one MIM device in square micrometres
    # (SG13G2 Layout Rules, section 6.11, MIM.g and MIM.f)
    variable mim_largest 5625.0
    variable mim_smallest 1.30

    # Search window of a resonance around its target, as fractions of it,
    # and the steps of the scan that brackets it
    variable window {0.6 1.4}
    variable scan_steps 800
}

# Complex sum of two {re im} pairs
proc sizing::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

# Complex product of two {re im} pairs
proc sizing::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# Complex quotient of two {re im} pairs
proc sizing::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Complex reciprocal of a {re im} pair
proc sizing::invert {a} {
    return [divide {1.0 0.0} $a]
}

# Magnitude of a {re im} pair
proc sizing::magnitude {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

# Imaginary part of a {re im} pair
proc sizing::imaginary {a} {
    return [lindex $a 1]
}

# Admittance j w C of a capacitance
proc sizing::capacitor {capacitance frequency} {
    variable pi
    return [list 0.0 [expr {2 * $pi * $frequency * $capacitance}]]
}

# Angular frequency
proc sizing::omega {frequency} {
    variable pi
    return [expr {2 * $pi * $frequency}]
}

# Tank impedance Zeq with finite QL and QC, equation (5) of the divider paper
proc sizing::tank_impedance {inductance capacitance ql qc frequency} {
    set w [omega $frequency]
    set lc [expr {$w * $w * $inductance * $capacitance}]
    set numerator [list [expr {$ql * $qc * $w * $inductance}] 0.0]
    set denominator [list [expr {$ql * $lc + $qc}] [expr {$ql * $qc * ($lc - 1.0)}]]
    return [divide $numerator $denominator]
}

# Suppression factor F of equation (7) of the divider paper, as a ratio
proc sizing::suppression {ql qc} {
    set numerator [list [expr {4.0 * $ql + $qc}] [expr {3.0 * $ql * $qc}]]
    return [expr {[magnitude $numerator] / (2.0 * ($ql + $qc))}]
}

# A ratio in decibels
proc sizing::decibels {ratio} {
    return [expr {20.0 * log10($ratio)}]
}

# Frequency of the largest |Zeq|, by golden-section search
#
# The search runs from half to twice the lossless resonance of
# equation (4), where |Zeq| has a single peak.
proc sizing::tank_peak {inductance capacitance ql qc} {
    set centre [expr {1.0 / ([omega 1.0] * sqrt($inductance * $capacitance))}]
    set low [expr {$centre / 2.0}]
    set high [expr {$centre * 2.0}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set i 0} {$i < 200} {incr i} {
        set a [expr {$high - $golden * ($high - $low)}]
        set b [expr {$low + $golden * ($high - $low)}]
        if {[magnitude [tank_impedance $inductance $capacitance $ql $qc $a]] \
                < [magnitude [tank_impedance $inductance $capacitance $ql $qc $b]]} {
            set low $a
        } else {
            set high $b
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Frequency between inside and outside where |Zeq| falls to a level, by bisection
proc sizing::tank_edge {inductance capacitance ql qc inside outside level} {
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($inside + $outside) / 2.0}]
        if {[magnitude [tank_impedance $inductance $capacitance $ql $qc $middle]] >= $level} {
            set inside $middle
        } else {
            set outside $middle
        }
    }
    return [expr {($inside + $outside) / 2.0}]
}

# Centre and 3 dB band edges of the tank, in hertz
proc sizing::bandwidth {inductance capacitance ql qc} {
    set centre [tank_peak $inductance $capacitance $ql $qc]
    set level [expr {[magnitude [tank_impedance $inductance $capacitance $ql $qc $centre]] / sqrt(2.0)}]
    set low [tank_edge $inductance $capacitance $ql $qc $centre [expr {$centre / 2.0}] $level]
    set high [tank_edge $inductance $capacitance $ql $qc $centre [expr {$centre * 2.0}] $level]
    return [dict create centre $centre low $low high $high width [expr {$high - $low}]]
}

# Model of one spiral at the drawn w, s, d and nr_r of its geometry file
#
# Returns l0, r0, r1, l1, cfeed, rla, rlb and cox of inductor2 with the
# turns' capacitance in, as sizing/inductor.tcl evaluates it at typical
# sheets. cox is the whole capacitance to the shield, half at each end.
proc sizing::read_spiral {path} {
    set values [inductor::model [inductor::load $path]]
    set spiral [dict create]
    foreach {key name} {l0 L0 r0 R0 r1 R1 l1 L1 cfeed Cfeed rla RLA rlb RLB cox shield_capacitance} {
        dict set spiral $key [dict get $values $name]
    }
    return $spiral
}

# Series admittance of a spiral between its ends
#
# Ys = 1 / (j w L0 + 1 / (1/R0 + 1/(R1 + j w L1))) + j w Cfeed
proc sizing::series_admittance {model frequency} {
    set w [omega $frequency]
    set ladder [add [list [expr {1.0 / [dict get $model r0]}] 0.0] \
        [invert [list [dict get $model r1] [expr {$w * [dict get $model l1]}]]]]
    set branch [add [list 0.0 [expr {$w * [dict get $model l0]}]] [invert $ladder]]
    return [add [invert $branch] [capacitor [dict get $model cfeed] $frequency]]
}

# Shunt admittance of one end of a spiral to VSS, cox/2 in series with RLA or RLB
proc sizing::shunt_admittance {model end frequency} {
    set w [omega $frequency]
    set resistance [dict get $model [expr {$end eq "la" ? "rla" : "rlb"}]]
    set capacitive [list 0.0 [expr {-2.0 / ($w * [dict get $model cox])}]]
    return [invert [add $capacitive [list $resistance 0.0]]]
}

# Admittance at CORE besides the Z1 and Z3 series branches, without C2
#
# L2's series branch goes to VSS, and the LA shunt of L2, the LB shunt
# of L1 and the LA shunt of L3 sit at CORE.
proc sizing::core_admittance {spirals frequency} {
    set total [series_admittance [dict get $spirals l2] $frequency]
    set total [add $total [shunt_admittance [dict get $spirals l2] la $frequency]]
    set total [add $total [shunt_admittance [dict get $spirals l1] lb $frequency]]
    return [add $total [shunt_admittance [dict get $spirals l3] la $frequency]]
}

# Z1, L1's series branch parallel to C1
proc sizing::z1 {spirals c1 frequency} {
    return [invert [add [series_admittance [dict get $spirals l1] $frequency] [capacitor $c1 $frequency]]]
}

# Z2, everything at CORE to VSS besides Z1 and Z3, with C2
proc sizing::z2 {spirals c2 frequency} {
    return [invert [add [core_admittance $spirals $frequency] [capacitor $c2 $frequency]]]
}

# Z3, L3's series branch and then VARG to AC ground
#
# L3's LB shunt sits at VARG beside C3, the other capacitance there.
proc sizing::z3 {spirals c3 frequency} {
    set shunt [add [shunt_admittance [dict get $spirals l3] lb $frequency] [capacitor $c3 $frequency]]
    return [add [invert [series_admittance [dict get $spirals l3] $frequency]] [invert $shunt]]
}

# C1 that opens L1's series branch at a frequency, condition 1
proc sizing::size_c1 {spirals {frequency {}}} {
    variable f_out
    if {$frequency eq ""} {
        set frequency $f_out
    }
    set c1 [expr {-[imaginary [series_admittance [dict get $spirals l1] $frequency]] / [omega $frequency]}]
    if {$c1 <= 0} {
        error "condition 1: L1 needs no capacitance to open at [format %.4g [expr {$frequency / 1e9}]] GHz"
    }
    return $c1
}

# C2 that opens Z2 at a frequency, condition 2
proc sizing::size_c2 {spirals {frequency {}}} {
    variable f_in
    if {$frequency eq ""} {
        set frequency $f_in
    }
    set c2 [expr {-[imaginary [core_admittance $spirals $frequency]] / [omega $frequency]}]
    if {$c2 <= 0} {
        error "condition 2: CORE needs no capacitance to open at [format %.4g [expr {$frequency / 1e9}]] GHz"
    }
    return $c2
}

# C3 that makes Z2 + Z3 series-resonant at a frequency, condition 4, by bisection
#
# Im(Z3) rises with C3, so the bracket from 1 fF to 100 pF must change sign.
proc sizing::size_c3 {spirals c2 {frequency {}}} {
    variable f_out
    if {$frequency eq ""} {
        set frequency $f_out
    }
    set low 1e-15
    set high 100e-12
    set z2 [z2 $spirals $c2 $frequency]
    if {[imaginary [add $z2 [z3 $spirals $low $frequency]]] >= 0
            || [imaginary [add $z2 [z3 $spirals $high $frequency]]] <= 0} {
        error "condition 4: no C3 between $low and $high F makes Z2 + Z3 resonant at [format %.4g [expr {$frequency / 1e9}]] GHz"
    }

    # Bisect on the capacitance's logarithm
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[imaginary [add $z2 [z3 $spirals $middle $frequency]]] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Cdc1 that makes Cdc1 + Z1 + Z3 series-resonant at a frequency, condition 3
proc sizing::size_cdc1 {spirals c1 c3 {frequency {}}} {
    variable f_in
    if {$frequency eq ""} {
        set frequency $f_in
    }
    set reactance [imaginary [add [z1 $spirals $c1 $frequency] [z3 $spirals $c3 $frequency]]]
    if {$reactance <= 0} {
        error "condition 3: Im(Z1 + Z3) is [format %.4g $reactance] ohm at [format %.4g [expr {$frequency / 1e9}]] GHz, so no Cdc1 can resonate with it"
    }
    return [expr {1.0 / ([omega $frequency] * $reactance)}]
}

# Total capacitance at OUT that opens Lout at a frequency
proc sizing::size_cout {spirals {frequency {}}} {
    variable f_out
    if {$frequency eq ""} {
        set frequency $f_out
    }
    set lout [dict get $spirals lout]
    set total [add [series_admittance $lout $frequency] [shunt_admittance $lout la $frequency]]
    set cout [expr {-[imaginary $total] / [omega $frequency]}]
    if {$cout <= 0} {
        error "Lout needs no capacitance to open at [format %.4g [expr {$frequency / 1e9}]] GHz"
    }
    return $cout
}

# Models of the four divider spirals from the geometry files in a folder
proc sizing::read_spirals {folder} {
    set spirals [dict create]
    foreach name {l1 l2 l3 lout} {
        dict set spirals $name [read_spiral [file join $folder spiral_$name.geom]]
    }
    return $spirals
}

# Size every capacitor of the core and the output tank, in farad
proc sizing::size {spirals {drain {}}} {
    variable bench_load
    variable drain_estimate
    if {$drain eq ""} {
        set drain $drain_estimate
    }
    set c1 [size_c1 $spirals]
    set c2 [size_c2 $spirals]
    set c3 [size_c3 $spirals $c2]
    set cdc1 [size_cdc1 $spirals $c1 $c3]
    set total [size_cout $spirals]
    set cout [expr {$total - $bench_load - $drain}]
    if {$cout <= 0} {
        error "the bench load and M3's drain already exceed the [format %.4g $total] F that OUT needs"
    }
    return [dict create c1 $c1 c2 $c2 c3_need $c3 cdc1 $cdc1 cout_total $total cout $cout drain $drain]
}

# Imaginary part whose rising zero marks each condition's resonance
proc sizing::condition_reactance {condition spirals values c3 frequency} {
    switch $condition {
        1 {
            return [imaginary [add [series_admittance [dict get $spirals l1] $frequency] \
                [capacitor [dict get $values c1] $frequency]]]
        }
        2 {
            return [imaginary [add [core_admittance $spirals $frequency] \
                [capacitor [dict get $values c2] $frequency]]]
        }
        3 {
            set series [invert [capacitor [dict get $values cdc1] $frequency]]
            set series [add $series [z1 $spirals [dict get $values c1] $frequency]]
            return [imaginary [add $series [z3 $spirals $c3 $frequency]]]
        }
        4 {
            return [imaginary [add [z2 $spirals [dict get $values c2] $frequency] [z3 $spirals $c3 $frequency]]]
        }
    }
    error "no condition $condition"
}

# Target frequency of each condition
proc sizing::condition_target {condition} {
    variable f_out
    variable f_in
    return [expr {$condition in {1 4} ? $f_out : $f_in}]
}

# Resonant frequency of a condition nearest its target, or an empty string
#
# A resonance is a zero where the imaginary part rises through zero.
# Near a pole it falls through zero instead, and that crossing is
# skipped. The scan brackets every rising crossing in the window and
# bisects the one nearest the target.
proc sizing::resonance {condition spirals values c3} {
    variable window
    variable scan_steps
    set target [condition_target $condition]
    lassign $window from to
    set step [expr {($to - $from) * $target / $scan_steps}]

    # Bracket the rising crossings
    set best {}
    set low [expr {$from * $target}]
    set before [condition_reactance $condition $spirals $values $c3 $low]
    for {set k 1} {$k <= $scan_steps} {incr k} {
        set high [expr {$from * $target + $k * $step}]
        set after [condition_reactance $condition $spirals $values $c3 $high]
        if {$before < 0 && $after >= 0} {
            set distance [expr {min(abs($low - $target), abs($high - $target))}]
            if {$best eq "" || $distance < [lindex $best 0]} {
                set best [list $distance $low $high]
            }
        }
        set low $high
        set before $after
    }
    if {$best eq ""} {
        return ""
    }

    # Bisect the nearest one
    lassign $best - low high
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[condition_reactance $condition $spirals $values $c3 $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Judge a resonant frequency against its target and the tolerance
#
# A resonance that was not found fails.
proc sizing::judge {frequency target} {
    variable tolerance
    if {$frequency eq ""} {
        return [dict create frequency {} offset {} pass 0]
    }
    set offset [expr {($frequency - $target) / $target}]
    return [dict create frequency $frequency offset $offset pass [expr {abs($offset) <= $tolerance}]]
}

# Resonance of each of the four conditions, judged, with C3 at VARG given by the caller
proc sizing::check {spirals values c3} {
    set result [dict create]
    foreach condition {1 2 3 4} {
        set target [condition_target $condition]
        set judged [judge [resonance $condition $spirals $values $c3] $target]
        dict set result $condition [dict merge [dict create target $target] $judged]
    }
    return $result
}

# Worst corner of a dict of corner and value, as a pair
#
# Sense least picks the smallest value and greatest the largest. On a
# tie the first corner in the dict's order wins.
proc sizing::worst {values sense} {
    if {$sense ni {least greatest}} {
        error "sense '$sense' is not least or greatest"
    }
    if {[dict size $values] == 0} {
        error "no corners to pick from"
    }
    set best {}
    dict for {corner value} $values {
        if {![string is double -strict $value]} {
            error "corner $corner: '$value' is not a number"
        }
        if {$best eq ""
                || ($sense eq "least" && $value < [lindex $best 1])
                || ($sense eq "greatest" && $value > [lindex $best 1])} {
            set best [list $corner $value]
        }
    }
    return $best
}

# Read one value of the MIM model, resolving a parameter name
#
# The MIM model line gives CJ as the parameter cap_carea, whose typical
# value lives in the kit's corner library beside it, in section cap_typ.
proc sizing::mim_value {folder name text} {
    if {[string is double -strict $text]} {
        return $text
    }
    set path [file join $folder cornerCAP.lib]
    set content [ranger::read_text $path "corner library for $name = $text"]
    if {![regexp -nocase {\.LIB\s+cap_typ\s*\n(.*?)\.ENDL\s+cap_typ} $content -> section]
            || ![regexp -nocase "\\.param\\s+$text\\s*=\\s*(\\S+)" $section -> value]
            || ![string is double -strict $value]} {
        error "$path: no number for $text in section cap_typ"
    }
    return $value
}

# Area and edge capacitance of the kit's MIM model, in F per um2 and F per um
proc sizing::read_mim {folder} {
    set path [file join $folder capacitors_mod.lib]
    set content [ranger::read_text $path "MIM model"]
    if {![regexp -nocase {\.model\s+cmim_core\s+C\s*\(([^)]*)\)} $content -> body]} {
        error "$path: no model cmim_core"
    }
    foreach name {CJ CJSW} {
        if {![regexp -nocase "(^|\\s)$name=(\\S+)" $body -> - text]} {
            error "$path: cmim_core has no $name"
        }
        set $name [mim_value $folder $name $text]
    }

    # Keep the units as they are
    #
    # The subcircuit cap_cmim hands the core l/sf and w/sf with
    # sf = 1e-6, so CJ is per square micrometre and CJSW per micrometre.
    return [dict create area $CJ edge $CJSW]
}

# Capacitance of a square MIM plate of a side in micrometres
proc sizing::plate {mim side} {
    return [expr {[dict get $mim area] * $side * $side + [dict get $mim edge] * 4.0 * $side}]
}

# Square MIM plates for a capacitance: count, side in micrometres and capacitance
#
# One plate takes the capacitance when its side stays within the
# largest area, and otherwise the capacitance splits over equal squares.
# The side is rounded to the nearest point of the 5 nm grid, or up to
# the next one for a capacitance that is a least value.
proc sizing::mim_side {mim capacitance {rounding nearest}} {
    variable mim_largest
    variable mim_smallest
    set grid $ranger::geometry::grid
    set area [dict get $mim area]
    set edge [dict get $mim edge]
    if {![string is double -strict $capacitance] || $capacitance <= 0} {
        error "capacitance $capacitance F is not positive"
    }

    # Start from the fewest plates of the largest area
    set largest [plate $mim [expr {sqrt($mim_largest)}]]
    for {set count [expr {max(1, int(ceil($capacitance / $largest)))}]} {1} {incr count} {

        # Solve area s^2 + 4 edge s = C / count
        set share [expr {$capacitance / $count}]
        set exact [expr {(-4.0 * $edge + sqrt(16.0 * $edge * $edge + 4.0 * $area * $share)) / (2.0 * $area)}]
        if {$rounding eq "up"} {
            set side [expr {ceil($exact / $grid - 1e-9) * $grid}]
        } else {
            set side [expr {round($exact / $grid) * $grid}]
        }
        if {$side * $side <= $mim_largest} {
            break
        }
    }
    if {$side * $side < $mim_smallest} {
        error "[format %.4g $capacitance] F needs a plate of [format %.3f $side] um, under the smallest MIM area of $mim_smallest um2"
    }
    return [dict create count $count side [format %.3f $side] capacitance [expr {$count * [plate $mim $side]}]]
}
