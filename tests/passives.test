# Passive part sizing tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. sizing passives.tcl]
source [file join [ranger::root] sizing budgets.tcl]

set root [ranger::root]
set scratch [file join $root build tests passives]
file delete -force $scratch
file mkdir $scratch
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# Write a text file in the scratch folder
proc write_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Read the kit's rppd figures
puts "passives: the kit's rppd figures"
test rppd-kit "the kit's rppd gives 260 ohm, 12 nm and 35 ohm um" -body {
    set rppd [sizing::read_rppd $kit]
    list [dict get $rppd sheet] [format %.4f [dict get $rppd offset]] [format %.1f [dict get $rppd head]]
} -result {260.0 0.0120 35.0}
test rppd-missing "a folder without the resistor models fails" -body {
    sizing::read_rppd [file join $scratch nokit]
} -returnCodes error -match glob -result "*nokit/resistors_mod.lib: no resistor models"
test rppd-no-offset "an rppd without its width offset fails" -body {
    write_file offset/resistors_mod.lib ".subckt rppd 1 2 bn\n.param w=0.5e-6\n+rzspec=35e-6\nNR1 1 bn 2 dt res_rppd\n.ends rppd\n"
    sizing::read_rppd [file join $scratch offset]
} -returnCodes error -match glob -result "*offset/resistors_mod.lib: rppd has no weff=w+offset"
test rppd-no-head "an rppd with its width offset but no rzspec fails on rzspec" -body {
    write_file head/resistors_mod.lib ".subckt rppd 1 2 bn\n+weff=w+0.006e-6\nNR1 1 bn 2 dt res_rppd\n.model res_rppd r3_cmc\n+xw=0.006\n.ends rppd\n"
    sizing::read_rppd [file join $scratch head]
} -returnCodes error -match glob -result "*head/resistors_mod.lib: rppd has no rzspec"
test rppd-no-widening "an rppd model card without xw fails" -body {
    write_file widening/resistors_mod.lib ".subckt rppd 1 2 bn\n+weff=w+0.006e-6\n+rzspec=35e-6\nNR1 1 bn 2 dt res_rppd\n.model res_rppd r3_cmc\n+rsh=rsh_rppd\n.ends rppd\n"
    sizing::read_rppd [file join $scratch widening]
} -returnCodes error -match glob -result "*widening/resistors_mod.lib: the model res_rppd has no xw"
test rppd-garbled-sheet "a garbled sheet fails" -body {
    write_file sheet/resistors_mod.lib ".subckt rppd 1 2 bn\n+weff=w+0.006e-6\n+rzspec=35e-6\nNR1 1 bn 2 dt res_rppd\n.model res_rppd r3_cmc\n+xw=0.006\n.ends rppd\n"
    write_file sheet/cornerRES.lib ".LIB res_typ\n.param rsh_rppd = 2,60\n.ENDL res_typ\n"
    sizing::read_rppd [file join $scratch sheet]
} -returnCodes error -match glob -result "*sheet/cornerRES.lib: no number for rsh_rppd in section res_typ"

# Hold the bars to a hand calculation
#
# One bar of 0.5 um by 19.19 um is 260 * 19.19 / 0.506 = 9860.47 ohm
# of body and 2 * 35 / 0.5 = 140 ohm of heads, 10000.47 ohm.
puts "passives: rppd bars"
set rppd [dict create sheet 260.0 offset 0.006 head 35.0]
test bars-hand "10 kohm is one bar of 19.19 um, 10000.47 ohm by hand" -body {
    set bars [sizing::rppd_bars $rppd 10e3 0.5 60.0]
    list [dict get $bars segments] [dict get $bars length] [format %.2f [dict get $bars resistance]]
} -result {1 19.190 10000.47}
test bars-longest "a bar exactly at the longest length stays one bar" -body {
    set resistance [sizing::rppd_resistance $rppd 0.5 60.0 1]
    set bars [sizing::rppd_bars $rppd $resistance 0.5 60.0]
    list [dict get $bars segments] [dict get $bars length]
} -result {1 60.000}
test bars-past-longest "a bar 5 nm past the longest length splits in two" -body {
    set resistance [sizing::rppd_resistance $rppd 0.5 60.005 1]
    dict get [sizing::rppd_bars $rppd $resistance 0.5 60.0] segments
} -result 2
test bars-shortest "a resistance that needs bars under 0.5 um fails" -body {
    sizing::rppd_bars $rppd 300 0.5 60.0
} -returnCodes error -match glob -result "*under the smallest SalBlock length of 0.5 um (Rppd.e)"
test bars-heads "a resistance under the heads fails" -body {
    sizing::rppd_bars $rppd 100 0.5 60.0
} -returnCodes error -match glob -result "*is under the heads of 1 bars of 0.5 um"
test bars-garbled "a resistance that is not a number fails" -body {
    sizing::rppd_bars $rppd ten 0.5 60.0
} -returnCodes error -result "resistance ten ohm is not positive"

# Hold the switch to its loss budget
#
# With a unit of 50 fF, share 0.3, Q_L3 18 and 800 ohm um, one unit
# needs 800 * 0.3 * 18 * (2 pi 2.4e9 * 50e-15) / 0.2 = 16.29 um, so
# seven fingers of 2.5 um would do and the even count is 8 (20 um).
puts "passives: trim switch"
test switch-hand "the hand case needs 16.29 um and takes 8 fingers" -body {
    set switch [sizing::switch_fingers 50e-15 0.3 18.0 800.0 2.5 0.2]
    list [format %.2f [dict get $switch need]] [dict get $switch fingers] [format %.4f [dict get $switch loss]]
} -result {16.29 8 0.1629}
test switch-at-limit "a need of exactly 8 fingers takes 8" -body {
    set limit [expr {800.0 * 0.3 * 18.0 * 2 * acos(-1) * 2.4e9 * 50e-15 / 20.0}]
    dict get [sizing::switch_fingers 50e-15 0.3 18.0 800.0 2.5 $limit] fingers
} -result 8
test switch-past-limit "a limit 1 % tighter takes 10" -body {
    set limit [expr {0.99 * 800.0 * 0.3 * 18.0 * 2 * acos(-1) * 2.4e9 * 50e-15 / 20.0}]
    dict get [sizing::switch_fingers 50e-15 0.3 18.0 800.0 2.5 $limit] fingers
} -result 10

# Read the oxide and the low cap corner
puts "passives: oxide and MIM corner"
test oxide-kit "the thinnest PMOS oxide gives 18.26 fF/um2" -body {
    format %.2f [expr {[sizing::read_oxide $kit] * 1e15}]
} -result 18.26
test oxide-missing "a folder without MOS parameters fails" -body {
    sizing::read_oxide [file join $scratch nokit]
} -returnCodes error -match glob -result "*nokit/sg13g2_moslv_parm.lib: no MOS parameters"
test oxide-twice "two PMOS oxide thicknesses fail" -body {
    write_file twice/sg13g2_moslv_parm.lib "+ toxo = '1.97e-09*sg13g2_lv_pmos_toxo'\n+ toxo = '1.98e-09*sg13g2_lv_pmos_toxo'\n"
    sizing::read_oxide [file join $scratch twice]
} -returnCodes error -match glob -result "*is not given once*"
test mim-low-kit "the kit's low cap corner is 0.9 of typical area capacitance" -body {
    format %.6f [sizing::read_mim_low $kit]
} -result 0.900000
test mim-low-product "a product in either section is read" -body {
    write_file product/cornerCAP.lib ".LIB cap_typ\n.param cap_carea = 2E-15\n.ENDL cap_typ\n.LIB cap_bcs\n.param cap_carea = 0.8*2E-15\n.param cap_cpara = 0.5\n.ENDL cap_bcs\n"
    format %.6f [sizing::read_mim_low [file join $scratch product]]
} -result 0.800000
test mim-low-garbled "a garbled low corner fails" -body {
    write_file low/cornerCAP.lib ".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n.LIB cap_bcs\n.param cap_carea = 0,9*1.5E-15\n.ENDL cap_bcs\n"
    sizing::read_mim_low [file join $scratch low]
} -returnCodes error -match glob -result "*low/cornerCAP.lib: no number for cap_carea in section cap_bcs"
test mim-low-missing "a library without the typical section fails" -body {
    write_file typless/cornerCAP.lib ".LIB cap_bcs\n.param cap_carea = 0.9*1.5E-15\n.ENDL cap_bcs\n"
    sizing::read_mim_low [file join $scratch typless]
} -returnCodes error -match glob -result "*typless/cornerCAP.lib: no number for cap_carea in section cap_typ"

# Hold the bypass to ten times the varactor at the low corner
#
# 150 um2 at 18.26 fF/um2 is 2.738 pF, ten times that over 0.9 is
# 30.43 pF, more than three plates of the largest area (8.44 pF each).
puts "passives: the sized parts"
set spirals [sizing::read_spirals [file join $root tests cases]]
set sized [sizing::size $spirals]
set passives [sizing::passives $spirals $sized [sizing::read_mim $kit] $kit]
test bypass-hand "the bypass is four plates over 30.43 pF" -body {
    set bypass [dict get $passives capacitors bypass]
    list [dict get $bypass count] [format %.2f [expr {[dict get $bypass need] * 1e12}]] \
        [expr {0.9 * [dict get $bypass capacitance] >= 10 * [dict get $passives varactor_max]}]
} -result {4 30.43 1}
test bypass-up "a least capacitance rounds its side up" -body {
    set mim [sizing::read_mim $kit]
    set nearest [sizing::mim_side $mim 30.4254e-12]
    set up [sizing::mim_side $mim 30.4254e-12 up]
    list [dict get $nearest side] [dict get $up side] [expr {[dict get $up capacitance] >= 30.4254e-12}]
} -result {71.155 71.160 1}
test switch-sized "the trim switch of one unit is 8 fingers of 2.5 um" -body {
    set switch [dict get $passives switch]
    list [dict get $switch fingers] [dict get $switch finger] [expr {[dict get $switch loss] <= $sizing::switch_loss}]
} -result {8 2.5 1}

# Run the switch again in ngspice for its on-resistance
#
# The sizing code states 41.63 ohm for 20 um at ss, 85 C and 1.14 V.
puts "passives: the switch's on-resistance in ngspice"
test switch-ron "ngspice gives the stated on-resistance within 2 %" -body {
    set corner [dict create name ss_hot process ss vdd 1.14 temp 85 res typ cap typ]
    set deck [join [list "* Trim switch on-resistance" {*}[budgets::corner_lines $corner 1.14] \
        "Vgate gate 0 1.14" "Vdrain drain 0 0.01" \
        "XM drain gate 0 0 sg13_lv_nmos w=20u l=0.13u ng=8" \
        ".control" "op" "let ron = 0.01 / (-i(vdrain))" "echo \"ron = \$&ron\"" ".endc" ".end"] \n]
    set figures [budgets::run_deck [file join $scratch ron] ron $deck ron]
    set ron [dict get $figures ron]
    set stated [expr {$sizing::switch_ron_um / 20.0}]
    puts "    ngspice [format %.2f $ron] ohm, stated [format %.2f $stated] ohm"
    expr {abs($ron - $stated) <= 0.02 * $stated}
} -result 1

cleanupTests
