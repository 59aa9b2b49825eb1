# Divider sizing

source [file join [file dirname [file normalize [info script]]] passives.tcl]
source [file join [file dirname [file normalize [info script]]] straps.tcl]

namespace eval size {
    # Output tank of the divider paper, Table III, and its quality factors (section III-B)
    variable paper_tank {1.1e-9 4e-12 19.23 431.7}

    # Figures the paper gives for that tank, in GHz and dB
    variable paper_band {2.337 2.467}
    variable paper_suppression 28.91

    # Capacitors built as MIM plates, by their key in the sized values
    variable plates {c1 c2 cdc1 cout}
}

# Print a labelled value with its unit
proc size::row {label value unit} {
    puts [string trimright [format "  %-44s %12s  %s" $label $value $unit]]
}

# Print the reproduction of the paper's output tank
proc size::paper {} {
    variable paper_tank
    variable paper_band
    variable paper_suppression
    lassign $paper_tank inductance capacitance ql qc
    set band [sizing::bandwidth {*}$paper_tank]
    puts "size: output tank of the divider paper, L 1.1 nH, C 4 pF, QL $ql, QC $qc"
    row "centre, largest |Zeq| of equation (5)" [format %.4f [expr {[dict get $band centre] / 1e9}]] GHz
    row "lower 3 dB edge (paper [lindex $paper_band 0])" [format %.4f [expr {[dict get $band low] / 1e9}]] GHz
    row "upper 3 dB edge (paper [lindex $paper_band 1])" [format %.4f [expr {[dict get $band high] / 1e9}]] GHz
    row "3 dB bandwidth (paper 130)" [format %.1f [expr {[dict get $band width] / 1e6}]] MHz
    row "F of equation (7) (paper $paper_suppression)" \
        [format %.2f [sizing::decibels [sizing::suppression $ql $qc]]] dB
}

# Print the sized values and the MIM plates
proc size::values {values plates} {
    puts "size: capacitors in pF"
    row "C1, condition 1" [format %.4f [expr {[dict get $values c1] * 1e12}]] pF
    row "C2, condition 2" [format %.4f [expr {[dict get $values c2] * 1e12}]] pF
    row "C3 needed at VARG, condition 4" [format %.4f [expr {[dict get $values c3_need] * 1e12}]] pF
    row "Cdc1, condition 3" [format %.4f [expr {[dict get $values cdc1] * 1e12}]] pF
    row "total at OUT" [format %.4f [expr {[dict get $values cout_total] * 1e12}]] pF
    row "M3 drain, an estimate" [format %.1f [expr {[dict get $values drain] * 1e15}]] fF
    row "Cout, less the bench load and M3's drain" [format %.4f [expr {[dict get $values cout] * 1e12}]] pF
    puts "size: MIM plates, square, on the 5 nm grid"
    dict for {name plate} $plates {
        row "$name plates" [dict get $plate count] {}
        row "$name side" [dict get $plate side] um
        row "$name as drawn" [format %.4f [expr {[dict get $plate capacitance] * 1e12}]] pF
    }
}

# Print the passive parts and the trim switch's loss budget
proc size::passives {passives} {
    puts "size: VVAR bypass"
    row "varactor_c3 at the thinnest oxide, gate area times Cox" [format %.4f [expr {[dict get $passives varactor_max] * 1e12}]] pF
    row "low cap corner's MIM factor" [format %.4f [dict get $passives bypass_low]] {}
    puts "size: MIM plates of the other capacitors, square, on the 5 nm grid"
    dict for {name plate} [dict get $passives capacitors] {
        row "$name needed" [format %.4f [expr {[dict get $plate need] * 1e12}]] pF
        row "$name plates of [dict get $plate side] um" [dict get $plate count] {}
        row "$name as drawn" [format %.4f [expr {[dict get $plate capacitance] * 1e12}]] pF
    }
    puts "size: rppd bars, typical sheet"
    dict for {name bars} [dict get $passives resistors] {
        row "$name needed" [format %.1f [expr {[dict get $bars need] / 1e3}]] kohm
        row "$name bars of [dict get $bars width] um by [dict get $bars length] um" [dict get $bars segments] {}
        row "$name as drawn" [format %.2f [expr {[dict get $bars resistance] / 1e3}]] kohm
    }
    set switch [dict get $passives switch]
    puts "size: trim switch of one unit, loss budget at code 7, ss, 85 C, 1.14 V"
    row "bank's share of the capacitance at VARG" [format %.3f [dict get $switch share]] {}
    row "Q of L3 at f_out" [format %.2f [dict get $switch q_l3]] {}
    row "width needed" [format %.2f [dict get $switch need]] um
    row "fingers of [dict get $switch finger] um" [dict get $switch fingers] {}
    row "switches' loss over L3's (limit $sizing::switch_loss)" [format %.3f [dict get $switch loss]] {}
}

# Print the straps of Z3 against the least r_stop
proc size::straps {straps} {
    puts "size: straps of Z3 against runs/strapsweep.txt"
    dict for {corner stop} [dict get $straps stops] {
        row "r_stop at $corner" [format %.4f $stop] ohm
    }
    row "pair's limit, a quarter of the least r_stop" [format %.4f [dict get $straps limit]] ohm
    row "width, L3's trace" [format %.3f [dict get $straps width]] um
    row "height, [dict get $straps rows] rows of TopVia2" [dict get $straps height] um
    row "TopMetal2 run" [format %.3f [dict get $straps length]] um
    dict for {name cell} [dict get $straps cells] {
        row "$name cuts, Via1 to TopVia2" [join [dict values [dict get $cell counts]] { }] {}
        row "$name at typical values" [format %.4f [dict get $cell typical]] ohm
        row "$name at maximum values" [format %.4f [dict get $cell maximum]] ohm
    }
    row "pair at typical values" [format %.4f [dict get $straps typical]] ohm
    row "pair at maximum values" [format %.4f [dict get $straps maximum]] ohm
}

# Print the four conditions
proc size::conditions {check} {
    puts "size: resonances at the sized values, C3 at VARG as needed"
    dict for {condition result} $check {
        set frequency [dict get $result frequency]
        set verdict [expr {[dict get $result pass] ? "pass" : "FAIL"}]
        if {$frequency eq ""} {
            set shown "none found"
        } else {
            set shown [format "%.4f GHz (%+.2f %%)" [expr {$frequency / 1e9}] [expr {100 * [dict get $result offset]}]]
        }
        puts [format "  condition %s, target %.1f GHz: %s, %s" \
            $condition [expr {[dict get $result target] / 1e9}] $shown $verdict]
    }
}

# Text of the parameter file
proc size::parameters {values plates passives straps} {
    set lines [list \
        "* Generated by sizing/size.tcl; do not edit" \
        "* Capacitors of the divider core and output tank, in farad, from the" \
        "* model inductor2 at each spiral's drawn w, s, d and nr_r and the kit's" \
        "* MIM model." \
        "* c3_need is the capacitance at VARG besides L3's shunt that condition 4 needs." \
        "* cout_total is all of OUT; cout leaves out the 50 fF bench load and" \
        "* M3's drain, taken as an estimated [format %.1f [expr {[dict get $values drain] * 1e15}]] fF." \
        "* Each MIM capacitor is plates of the side in micrometres, each rppd" \
        "* resistor bars of the width and length in micrometres in series, and" \
        "* the trim switch of one unit fingers of the width in micrometres." \
        "* Both straps of Z3 are a footprint of width by height in micrometres" \
        "* with the counts of cuts of each via layer under a TopMetal2 run of" \
        "* the length, sized against strap_least_r_stop, the least r_stop of" \
        "* runs/strapsweep.txt, with their resistance in ohm at typical and" \
        "* maximum values."]
    foreach name {c1 c2 c3_need cdc1 cout_total cout} {
        lappend lines ".param $name=[format %.6e [dict get $values $name]]"
    }
    dict for {name plate} $plates {
        lappend lines ".param ${name}_side_um=[dict get $plate side]"
        lappend lines ".param ${name}_plates=[dict get $plate count]"
    }
    dict for {name plate} [dict get $passives capacitors] {
        lappend lines ".param $name=[format %.6e [dict get $plate need]]"
        lappend lines ".param ${name}_side_um=[dict get $plate side]"
        lappend lines ".param ${name}_plates=[dict get $plate count]"
    }
    dict for {name bars} [dict get $passives resistors] {
        lappend lines ".param $name=[format %.6e [dict get $bars need]]"
        lappend lines ".param ${name}_width_um=[dict get $bars width]"
        lappend lines ".param ${name}_length_um=[dict get $bars length]"
        lappend lines ".param ${name}_segments=[dict get $bars segments]"
    }
    set switch [dict get $passives switch]
    lappend lines ".param trim_switch_finger_um=[dict get $switch finger]"
    lappend lines ".param trim_switch_fingers=[dict get $switch fingers]"
    lappend lines ".param strap_least_r_stop=[format %.4f [dict get $straps least]]"
    lappend lines ".param strap_width_um=[format %.3f [dict get $straps width]]"
    lappend lines ".param strap_height_um=[dict get $straps height]"
    lappend lines ".param strap_length_um=[format %.3f [dict get $straps length]]"
    dict for {name cell} [dict get $straps cells] {
        dict for {key count} [dict get $cell counts] {
            lappend lines ".param ${name}_$key=$count"
        }
        lappend lines ".param ${name}_typical=[format %.6e [dict get $cell typical]]"
        lappend lines ".param ${name}_maximum=[format %.6e [dict get $cell maximum]]"
    }
    lappend lines ".param strap_pair_maximum=[format %.6e [dict get $straps maximum]]"
    return [join $lines \n]\n
}

# Size the divider, print it and write OUTDIR/sizes.spice
proc size::main {arguments} {
    variable plates
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh sizing/size.tcl OUTDIR ?M3_DRAIN_FF?"
    }
    lassign $arguments folder drain
    if {$drain ne ""} {
        if {![string is double -strict $drain] || $drain < 0} {
            error "M3's drain capacitance '$drain' fF is not a number of zero or more"
        }
        set drain [expr {$drain * 1e-15}]
    }
    paper

    # Evaluate inductor2 at each spiral's geometry and read the MIM model
    puts "size: evaluating inductor2 at the spirals of tests/cases"
    set spirals [sizing::read_spirals [file join [ranger::root] tests cases]]
    dict for {name spiral} $spirals {
        puts [format "size: spiral_%s, L0 %.4f nH, R0 %.4f ohm, R1 %.4f ohm, L1 %.4f nH, Cfeed %.2f fF, cox %.2f fF, RLA %.4f ohm" \
            $name [expr {[dict get $spiral l0] * 1e9}] [dict get $spiral r0] [dict get $spiral r1] \
            [expr {[dict get $spiral l1] * 1e9}] [expr {[dict get $spiral cfeed] * 1e15}] \
            [expr {[dict get $spiral cox] * 1e15}] [dict get $spiral rla]]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the MIM model cannot be read"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    puts "size: reading the MIM model in [file join $kit capacitors_mod.lib]"
    set mim [sizing::read_mim $kit]
    puts [format "size: MIM %.4g F/um2 and %.4g F/um" [dict get $mim area] [dict get $mim edge]]

    # Size and check
    set values [sizing::size $spirals $drain]
    set sides [dict create]
    foreach name $plates {
        dict set sides $name [sizing::mim_side $mim [dict get $values $name]]
    }
    values $values $sides
    set check [sizing::check $spirals $values [dict get $values c3_need]]
    conditions $check
    set passives [sizing::passives $spirals $values $mim $kit]
    passives $passives

    # Size the straps against the recorded sweep
    set record [file join [ranger::root] runs strapsweep.txt]
    puts "size: reading r_stop in $record"
    set straps [sizing::straps $record [file join [ranger::root] tests cases spiral_l3.geom]]
    straps $straps

    # Write the parameters
    file mkdir $folder
    set path [file join $folder sizes.spice]
    set handle [open $path w]
    puts -nonewline $handle [parameters $values $sides $passives $straps]
    close $handle
    puts "size: wrote $path"

    # Fail on a condition out of tolerance
    dict for {condition result} $check {
        if {![dict get $result pass]} {
            error "condition $condition is out of tolerance"
        }
    }
}

# Run the script when called as a command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $argv} message]} {
        puts stderr "size: $message"
        exit 1
    }
}
