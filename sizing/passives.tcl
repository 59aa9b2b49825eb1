# Passive part sizing

source [file join [file dirname [file normalize [info script]]] tank.tcl]

namespace eval sizing {
    # Gate bias resistor Rbias in ohm (the divider paper, Table III)
    variable rbias 10e3

    # Replica and gate-bias feed resistors in ohm
    #
    # Each passes about 4 uA from VDD into its diode at 1.2 V.
    variable feed 178e3

    # Width of a bias resistor's bar and the longest bar, in um
    #
    # The narrowest bar (Rppd.a) gives the least area. A longer
    # resistor is split into bars of at most the longest length.
    variable rppd_width 0.5
    variable rppd_longest 60.0

    # Output coupling capacitor Cdc2 in farad
    #
    # With Rbias it passes everything above 159 MHz.
    variable cdc2 0.1e-12

    # Gate bias bypass in farad, 66 ohm at f_out, under 1 % of Rbias
    variable cvbg 1.0e-12

    # VVAR bypass against the varactor's largest capacitance, at least
    variable bypass_ratio 10.0

    # Gate area of varactor_c3 in square micrometres, 150 fingers of 2 um by 0.5 um
    variable varactor_area 150.0

    # Trim bank unit capacitance in farad
    variable trim_unit 50e-15

    # Trim switch of one unit, sg13_lv_nmos fingers of a fixed width
    #
    # An ngspice operating point of sg13_lv_nmos, 20 um by 0.13 um in 8
    # fingers, at 10 mV drain to source with the gate at 1.14 V, ss, 85 C,
    # gave 41.63 ohm, the highest on-resistance of the locked corners.
    # tests/sizing.test runs it again.
    variable switch_finger 2.5
    variable switch_ron_um [expr {41.63 * 20.0}]

    # Largest share of L3's loss that the switches may add at code 7
    variable switch_loss 0.20
}

# Kit's rppd figures: typical sheet in ohm, width offset and head resistance in um and ohm um
#
# The rppd subcircuit of the kit's resistor models widens w by an
# offset, and its model card res_rppd widens it again by xw, so the bar
# is w plus both wide. Each head is rzspec over w, and the corner
# library's res_typ section gives the sheet. The SG13G2 Process
# Specification, section 2.8, gives 6 nm of width offset, one of the two.
proc sizing::read_rppd {folder} {
    set path [file join $folder resistors_mod.lib]
    set content [ranger::read_text $path "resistor models"]
    if {![regexp -nocase {\.subckt\s+rppd\s[^\n]*\n(.*?)\n\s*NR} $content -> body]} {
        error "$path: no subcircuit rppd"
    }
    if {![regexp {weff=w\+([0-9.eE+-]+)} $body -> offset] || ![string is double -strict $offset]} {
        error "$path: rppd has no weff=w+offset"
    }
    if {![regexp {rzspec=([0-9.eE+-]+)} $body -> head] || ![string is double -strict $head]} {
        error "$path: rppd has no rzspec"
    }
    if {![regexp -nocase {\.model\s+res_rppd\s[^\n]*\n(.*?)\n\s*\.ends} $content -> card]
            || ![regexp {xw=([0-9.eE+-]+)} $card -> widening] || ![string is double -strict $widening]} {
        error "$path: the model res_rppd has no xw"
    }
    set corners [file join $folder cornerRES.lib]
    set text [ranger::read_text $corners "resistor corner library"]
    if {![regexp -nocase {\.LIB\s+res_typ\s*\n(.*?)\.ENDL\s+res_typ} $text -> section]
            || ![regexp -nocase {\.param\s+rsh_rppd\s*=\s*(\S+)} $section -> sheet]
            || ![string is double -strict $sheet]} {
        error "$corners: no number for rsh_rppd in section res_typ"
    }
    return [dict create sheet $sheet offset [expr {$offset * 1e6 + $widening}] head [expr {$head * 1e6}]]
}

# Resistance of rppd bars in series, in ohm, from width and length in um
proc sizing::rppd_resistance {rppd width length segments} {
    set body [expr {[dict get $rppd sheet] * $length / ($width + [dict get $rppd offset])}]
    return [expr {$segments * ($body + 2.0 * [dict get $rppd head] / $width)}]
}

# Fewest rppd bars of the width for a resistance, each no longer than the longest
#
# Each bar's length is rounded to the 5 nm grid.
proc sizing::rppd_bars {rppd resistance width longest} {
    set grid $ranger::geometry::grid
    if {![string is double -strict $resistance] || $resistance <= 0} {
        error "resistance $resistance ohm is not positive"
    }
    set head [expr {2.0 * [dict get $rppd head] / $width}]
    for {set segments 1} {$segments <= 1000} {incr segments} {
        set body [expr {$resistance / $segments - $head}]
        if {$body <= 0} {
            error "[format %.4g $resistance] ohm is under the heads of $segments bars of $width um"
        }
        set exact [expr {$body * ($width + [dict get $rppd offset]) / [dict get $rppd sheet]}]
        set length [expr {round($exact / $grid) * $grid}]
        if {$length <= $longest + 1e-9} {
            if {$length < 0.5} {
                error "[format %.4g $resistance] ohm needs bars of [format %.3f $length] um, under the smallest SalBlock length of 0.5 um (Rppd.e)"
            }
            return [dict create segments $segments width $width length [format %.3f $length] \
                resistance [rppd_resistance $rppd $width $length $segments]]
        }
    }
    error "[format %.4g $resistance] ohm needs more than 1000 bars"
}

# Thinnest PMOS oxide's capacitance over the kit's corners, in F per um2
proc sizing::read_oxide {folder} {
    set path [file join $folder sg13g2_moslv_parm.lib]
    set content [ranger::read_text $path "MOS parameters"]
    set found [lsort -unique [lmap {whole value} [regexp -all -inline {toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_pmos_toxo'} $content] {set value}]]
    if {[llength $found] != 1 || ![string is double -strict [lindex $found 0]]} {
        error "$path: the PMOS oxide thickness is not given once: '$found'"
    }
    set corners [file join $folder cornerMOSlv.lib]
    set text [ranger::read_text $corners "MOS corner library"]
    set factors [lmap {whole value} [regexp -all -inline {sg13g2_lv_pmos_toxo\s*=\s*([0-9.eE+-]+)} $text] {set value}]
    if {[llength $factors] == 0} {
        error "$corners: no sg13g2_lv_pmos_toxo factor"
    }
    set thinnest [tcl::mathfunc::min {*}$factors]
    return [expr {3.9 * 8.8541878e-12 / ([lindex $found 0] * $thinnest) * 1e-12}]
}

# Low cap corner's factor on the MIM area capacitance
#
# The corner library gives cap_carea in sections cap_typ and cap_bcs,
# each a number or a product of numbers such as 0.9*1.5E-15.
proc sizing::read_mim_low {folder} {
    set path [file join $folder cornerCAP.lib]
    set content [ranger::read_text $path "capacitor corner library"]
    set number {[0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?}
    foreach corner {typ bcs} {
        if {![regexp -nocase "\\.LIB\\s+cap_$corner\\s*\n(.*?)\\.ENDL\\s+cap_$corner" $content -> section]
                || ![regexp -nocase {\.param\s+cap_carea\s*=\s*(\S+)} $section -> text]
                || ![regexp "^($number)(?:\\*($number))?\$" $text -> first second]} {
            error "$path: no number for cap_carea in section cap_$corner"
        }
        set area($corner) [expr {$second eq "" ? double($first) : $first * $second}]
    }
    if {$area(typ) <= 0} {
        error "$path: cap_carea of section cap_typ is not positive"
    }
    return [expr {$area(bcs) / $area(typ)}]
}

# Switch fingers of one trim unit that hold its share of L3's loss
#
# At the highest code the bank carries the fraction share of the
# capacitive current at VARG. A unit with its switch has Q = 1 / (w R C),
# and adds share / Q to the tank's loss, against 1 / Q_L3 for L3. The
# fingers are the fewest even count that keeps the ratio within limit.
proc sizing::switch_fingers {unit share q_l3 ron_um finger limit} {
    variable f_out
    set wc [expr {[omega $f_out] * $unit}]
    set need [expr {$ron_um * $share * $q_l3 * $wc / $limit}]
    set fingers [expr {2 * int(ceil($need / $finger / 2.0 - 1e-9))}]
    set fingers [expr {max(2, $fingers)}]
    set width [expr {$fingers * $finger}]
    set loss [expr {$share * $q_l3 * $wc * $ron_um / $width}]
    return [dict create need $need fingers $fingers width $width loss $loss]
}

# Q of a spiral's series branch at a frequency
proc sizing::spiral_q {model frequency} {
    set impedance [invert [series_admittance $model $frequency]]
    return [expr {[imaginary $impedance] / [lindex $impedance 0]}]
}

# Size the passive parts from the core's values
#
# Returns a dict of capacitors (farad, with their MIM plates), resistors
# (ohm, with their bars) and the trim switch.
proc sizing::passives {spirals values mim kit} {
    variable rbias
    variable feed
    variable rppd_width
    variable rppd_longest
    variable cdc2
    variable cvbg
    variable bypass_ratio
    variable varactor_area
    variable trim_unit
    variable switch_finger
    variable switch_ron_um
    variable switch_loss

    # Size the VVAR bypass for the largest varactor at the low cap corner
    set cox [read_oxide $kit]
    set low [read_mim_low $kit]
    set varactor [expr {$varactor_area * $cox}]
    set bypass [expr {$bypass_ratio * $varactor / $low}]

    # Size the trim switch at code 7
    set c3 [dict get $values c3_need]
    set share [expr {7.0 * $trim_unit / ($c3 + 3.0 * $trim_unit)}]
    set q_l3 [spiral_q [dict get $spirals l3] $sizing::f_out]
    set switch [switch_fingers $trim_unit $share $q_l3 $switch_ron_um $switch_finger $switch_loss]
    dict set switch share $share
    dict set switch q_l3 $q_l3
    dict set switch finger $switch_finger

    # Lay out the plates and bars
    set rppd [read_rppd $kit]
    set result [dict create varactor_max $varactor bypass_low $low switch $switch]
    foreach {name capacitance rounding} [list cdc2 $cdc2 nearest cvbg $cvbg nearest bypass $bypass up trim_unit $trim_unit nearest] {
        dict set result capacitors $name [dict merge [mim_side $mim $capacitance $rounding] [dict create need $capacitance]]
    }
    foreach {name resistance} [list rbias $rbias feed $feed] {
        dict set result resistors $name [dict merge [rppd_bars $rppd $resistance $rppd_width $rppd_longest] [dict create need $resistance]]
    }
    return $result
}
