# Divider sizing tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. sizing tank.tcl]

set root [ranger::root]
set scratch [file join $root build tests sizing]
file delete -force $scratch
file mkdir $scratch

# Check that a value lies within a relative tolerance of a reference
proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# Write a text file in the scratch folder
proc write_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Offset in percent and verdict of one condition
proc judged {condition values c3} {
    set result [dict get [sizing::check $::spirals $values $c3] $condition]
    if {[dict get $result frequency] eq ""} {
        return [list none [dict get $result pass]]
    }
    return [list [format %.2f [expr {100 * [dict get $result offset]}]] [dict get $result pass]]
}

set spirals [sizing::read_spirals [file join $root tests cases]]
set sized [sizing::size $spirals]
set c3 [dict get $sized c3_need]

# Reproduce the output tank of the divider paper, Table III
#
# By hand, equation (7) with QL 19.23 and QC 431.7 gives
#   |4 QL + QC + j 3 QL QC| = |508.62 + j 24904.77| = 24909.97
#   2 (QL + QC) = 901.86
#   F = 27.621, which is 28.82 dB
# The paper prints 28.91 dB beside the same Qs.
puts "sizing: paper reproduction"
test paper-suppression "F of equation (7) is 28.82 dB" -body {
    set figure [sizing::decibels [sizing::suppression 19.23 431.7]]
    expr {abs($figure - 28.82) <= 0.01}
} -result 1
test paper-centre "the largest |Zeq| lies at 2.40 GHz" -body {
    format %.2f [expr {[dict get [sizing::bandwidth 1.1e-9 4e-12 19.23 431.7] centre] / 1e9}]
} -result 2.40
test paper-low "the lower 3 dB edge lies within 2 MHz of 2.337 GHz" -body {
    expr {abs([dict get [sizing::bandwidth 1.1e-9 4e-12 19.23 431.7] low] - 2.337e9) <= 2e6}
} -result 1
test paper-high "the upper 3 dB edge lies within 2 MHz of 2.467 GHz" -body {
    expr {abs([dict get [sizing::bandwidth 1.1e-9 4e-12 19.23 431.7] high] - 2.467e9) <= 2e6}
} -result 1

# Hold the sized values within 0.1 % to a separate Python calculation
#
# The calculation takes inductor2's element values of the four spirals
# and solves the four conditions and the total at OUT on its own.
puts "sizing: sized values"
foreach {name reference} {c1 1.5976e-12 c2 0.70786e-12 c3_need 0.95233e-12 cdc1 1.2368e-12 cout_total 3.7464e-12} {
    test sized-$name "$name is $reference F within 0.1 %" -body {
        near [dict get $sized $name] $reference 1e-3
    } -result 1
}
test sized-cout "Cout is the total less the bench load and the drain estimate" -body {
    format %.4f [expr {([dict get $sized cout_total] - [dict get $sized cout]) * 1e15}]
} -result 58.7000
test sized-resonant "all four conditions sit on their targets at the sized values" -body {
    lmap condition {1 2 3 4} {judged $condition $sized $c3}
} -result {{0.00 1} {0.00 1} {0.00 1} {0.00 1}}

# Move each resonance just inside and just outside the tolerance
#
# Each case sizes one capacitor for a frequency 4.9 % or 5.1 % off its
# target, so that the resonance moves there, and leaves the others.
puts "sizing: resonance tolerance"
foreach {percent verdict} {4.90 1 5.10 0 -4.90 1 -5.10 0} {
    set factor [expr {1.0 + $percent / 100.0}]
    test condition1-$percent "condition 1 moved by $percent %" -body {
        set values [dict replace $sized c1 [sizing::size_c1 $spirals [expr {$factor * 2.4e9}]]]
        judged 1 $values $c3
    } -result [list $percent $verdict]
    test condition2-$percent "condition 2 moved by $percent %" -body {
        set values [dict replace $sized c2 [sizing::size_c2 $spirals [expr {$factor * 4.8e9}]]]
        judged 2 $values $c3
    } -result [list $percent $verdict]
    test condition3-$percent "condition 3 moved by $percent %" -body {
        set cdc1 [sizing::size_cdc1 $spirals [dict get $sized c1] $c3 [expr {$factor * 4.8e9}]]
        judged 3 [dict replace $sized cdc1 $cdc1] $c3
    } -result [list $percent $verdict]
    test condition4-$percent "condition 4 moved by $percent % through C3 at VARG" -body {
        judged 4 $sized [sizing::size_c3 $spirals [dict get $sized c2] [expr {$factor * 2.4e9}]]
    } -result [list $percent $verdict]
}

# Pass a resonance exactly on either bound that the budgets table prints
#
# 2.28..2.52 GHz and 4.56..5.04 GHz are 5 % either side of the targets,
# and each of these offsets comes out as exactly 0.05 in double.
foreach {frequency target offset} {2.52e9 2.4e9 +5.00 2.28e9 2.4e9 -5.00 5.04e9 4.8e9 +5.00 4.56e9 4.8e9 -5.00} {
    test judge-bound-$frequency "[expr {$frequency / 1e9}] GHz against [expr {$target / 1e9}] GHz passes" -body {
        set judged [sizing::judge $frequency $target]
        list [format %+.2f [expr {100 * [dict get $judged offset]}]] [dict get $judged pass]
    } -result [list $offset 1]
}
test condition-none "a resonance outside the search window fails" -body {
    judged 1 [dict replace $sized c1 [expr {10.0 * [dict get $sized c1]}]] $c3
} -result {none 0}
test condition3-impossible "Cdc1 fails when Z1 + Z3 is capacitive" -body {
    sizing::size_cdc1 $spirals [dict get $sized c1] 1e-15
} -returnCodes error -match glob -result "condition 3: Im(Z1 + Z3) is * ohm at 4.8 GHz, so no Cdc1 can resonate with it"

# Pick the worst corner from unequal values in both orders
puts "sizing: worst corner"
test worst-least-rising "least of rising values" -body {
    sizing::worst {tt 1.5 ff 2.5} least
} -result {tt 1.5}
test worst-least-falling "least of falling values" -body {
    sizing::worst {ff 2.5 tt 1.5} least
} -result {tt 1.5}
test worst-greatest-rising "greatest of rising values" -body {
    sizing::worst {tt 1.5 ff 2.5} greatest
} -result {ff 2.5}
test worst-greatest-falling "greatest of falling values" -body {
    sizing::worst {ff 2.5 tt 1.5} greatest
} -result {ff 2.5}
test worst-tie "a tie keeps the first corner for either sense" -body {
    list [sizing::worst {ss 2.0 ff 2.0} least] [sizing::worst {ff 2.0 ss 2.0} greatest]
} -result {{ss 2.0} {ff 2.0}}
test worst-empty "an empty dict fails" -body {
    sizing::worst {} least
} -returnCodes error -result "no corners to pick from"
test worst-garbled "a value that is not a number fails" -body {
    sizing::worst {tt 1.5 ff 2,5} greatest
} -returnCodes error -result "corner ff: '2,5' is not a number"
test worst-sense "an unknown sense fails" -body {
    sizing::worst {tt 1.5} worst
} -returnCodes error -result "sense 'worst' is not least or greatest"

# Read each spiral as inductor2 at its drawn values, and refuse a missing one
puts "sizing: spirals"
test spiral-values "spiral_l1 reads as inductor2's elements with the turns' capacitance in" -body {
    set spiral [sizing::read_spiral [file join $root tests cases spiral_l1.geom]]
    set values [inductor::model [inductor::load [file join $root tests cases spiral_l1.geom]]]
    list [expr {[dict get $spiral l0] == [dict get $values L0]}] [expr {[dict get $spiral r1] == [dict get $values R1]}] \
        [expr {[dict get $spiral cfeed] == [dict get $values Cfeed]}] [expr {[dict get $spiral cox] == 2.0 * [dict get $values CLA]}] \
        [expr {[dict get $spiral rla] == [dict get $values RLA]}]
} -result {1 1 1 1 1}
test spiral-missing "a missing geometry file fails" -body {
    sizing::read_spiral [file join $scratch absent.geom]
} -returnCodes error -match glob -result "*tests/sizing/absent.geom: file: cannot be read"
test spiral-folder "a folder without spiral_l3 fails" -body {
    file mkdir [file join $scratch spirals]
    file copy -force {*}[glob [file join $root tests cases spiral_l*.geom]] [file join $scratch spirals]
    file delete [file join $scratch spirals spiral_l3.geom]
    sizing::read_spirals [file join $scratch spirals]
} -returnCodes error -match glob -result "*spirals/spiral_l3.geom: file: cannot be read"

# Split a MIM value over the largest area and refuse one under the smallest
#
# A square of 75 um, 5625 um2, holds 1.5 fF * 5625 + 40 aF * 300 =
# 8.4495 pF. 8.44 pF fits one plate, and 8.46 pF needs two of 53.05 um.
# The smallest area, 1.30 um2, holds 2.13 fF.
puts "sizing: MIM plates"
set mim {area 1.5e-15 edge 40e-18}
test mim-under "8.44 pF is one plate" -body {
    set plate [sizing::mim_side $mim 8.44e-12]
    list [dict get $plate count] [dict get $plate side]
} -result {1 74.960}
test mim-over "8.46 pF is two equal plates" -body {
    set plate [sizing::mim_side $mim 8.46e-12]
    list [dict get $plate count] [dict get $plate side]
} -result {2 53.050}
test mim-smallest "1.5 fF is under the smallest area" -body {
    sizing::mim_side $mim 1.5e-15
} -returnCodes error -result "1.5e-15 F needs a plate of 0.950 um, under the smallest MIM area of 1.30 um2"
test mim-zero "a capacitance of zero fails" -body {
    sizing::mim_side $mim 0
} -returnCodes error -result "capacitance 0 F is not positive"

# Read the kit's MIM model, and refuse a broken one
puts "sizing: MIM model"
test mim-kit "the kit's MIM model gives 1.5 fF/um2 and 40 aF/um" -body {
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set model [sizing::read_mim $kit]
    list [expr {[dict get $model area] == 1.5e-15}] [expr {[dict get $model edge] == 40e-18}]
} -result {1 1}
test mim-missing "a folder without the MIM model fails" -body {
    sizing::read_mim [file join $scratch nokit]
} -returnCodes error -match glob -result "*nokit/capacitors_mod.lib: no MIM model"
test mim-no-corner "CJ as a parameter without the corner library fails" -body {
    write_file kit/capacitors_mod.lib ".model cmim_core C (TC1=3.6E-6 CJ=cap_carea CJSW=40E-18)\n"
    sizing::read_mim [file join $scratch kit]
} -returnCodes error -match glob -result "*kit/cornerCAP.lib: no corner library for CJ = cap_carea"
test mim-no-edge "a MIM model without CJSW fails" -body {
    write_file edge/capacitors_mod.lib ".model cmim_core C (TC1=3.6E-6 CJ=1.5E-15)\n"
    sizing::read_mim [file join $scratch edge]
} -returnCodes error -match glob -result "*edge/capacitors_mod.lib: cmim_core has no CJSW"
test mim-garbled-corner "a garbled cap_carea fails" -body {
    write_file garbled/capacitors_mod.lib ".model cmim_core C (CJ=cap_carea CJSW=40E-18)\n"
    write_file garbled/cornerCAP.lib ".LIB cap_typ\n.param cap_carea = 1,5E-15\n.ENDL cap_typ\n"
    sizing::read_mim [file join $scratch garbled]
} -returnCodes error -match glob -result "*garbled/cornerCAP.lib: no number for cap_carea in section cap_typ"

# Run the script and read its parameter file
puts "sizing: script"
test script-output "sizing/size.tcl writes sizes.spice with its header" -body {
    set folder [file join $scratch out]
    exec [info nameofexecutable] [file join $root sizing size.tcl] $folder
    set handle [open [file join $folder sizes.spice]]
    set lines [split [read $handle] \n]
    close $handle
    list [lindex $lines 0] [llength [lsearch -all -regexp $lines {^\.param [a-z0-9_]+=\S+$}]]
} -result {{* Generated by sizing/size.tcl; do not edit} 57}

# Hold a fresh sizes.spice to the committed one, as signoff's rebuilt check does
#
# A change to a sizing value then fails here, before signoff. After a
# change that you mean, copy the new file over with make commit-sizes.
test script-committed "a fresh sizes.spice equals sizing/out/sizes.spice byte for byte" -body {
    set folder [file join $scratch fresh]
    exec [info nameofexecutable] [file join $root sizing size.tcl] $folder
    set contents {}
    foreach path [list [file join $folder sizes.spice] [file join $root sizing out sizes.spice]] {
        set handle [open $path rb]
        lappend contents [read $handle]
        close $handle
    }
    puts "    [string length [lindex $contents 0]] bytes written, [string length [lindex $contents 1]] committed"
    string equal {*}$contents
} -result 1
test script-drain "a drain capacitance that is not a number fails" -body {
    exec [info nameofexecutable] [file join $root sizing size.tcl] [file join $scratch out] ten
} -returnCodes error -match glob -result "*size: M3's drain capacitance 'ten' fF is not a number of zero or more"

cleanupTests
