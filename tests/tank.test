# Output tank bench tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches tank.tcl]

set root [ranger::root]
set scratch [file join $root build tests tank]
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

# Write the header that signoff puts before a command bench's decks, at one corner
proc header {corner} {
    set lines [concat [list "* [dict get $corner name]"] \
        [budgets::corner_lines $corner [dict get $corner vdd]] [list [budgets::model_line]]]
    return [write_file [dict get $corner name].spice [join $lines \n]\n]
}

# Hold the cell's device to M3 of the output stage
#
# The sizing code does not size M3, so its size is the output stage's
# schematic, which the tank cell's geometry and schematic must follow.
puts "tank: the device against M3"
proc instance_sizes {path name} {
    set text [ranger::read_text $path netlist]
    if {![regexp -line "^$name \\S+ \\S+ \\S+ \\S+ sg13_lv_nmos (.*)$" $text -> parameters]} {
        error "$path: no sg13_lv_nmos $name"
    }
    set sizes {}
    foreach key {w l ng} {
        if {![regexp "\\m$key=(\\S+)" $parameters -> value]} {
            error "$path: $name has no $key"
        }
        lappend sizes [format %.4g [ranger::spice_number $value]]
    }
    return $sizes
}
test device-is-m3 "the tank's device has M3's width, length and fingers" -body {
    set tank [ranger::geometry::read [file join $root tests cases tank_lout.geom]]
    set mos [ranger::geometry::read [file join $root tests cases [dict get $tank device].geom]]
    dict with mos {}
    set drawn [list [format %.4g [expr {$fingers * $finger_width * 1e-6}]] [format %.4g [expr {$length * 1e-6}]] $fingers]
    list [expr {$drawn eq [instance_sizes [file join $root netlists output_stage.spice] XM3]}] \
        [expr {$drawn eq [instance_sizes [file join $root netlists tank_lout.spice] XM1]}]
} -result {1 1}

# Read the gate bias run
puts "tank: the gate bias run"
set record [file join $root $tank::bias_record]
test bias-record "VBG of each corner of the library at 1.2 V from the recorded run" -body {
    lmap corner {tt ss_cold ff_hot} {tank::gate_bias $record $corner 1.2}
} -result {0.4459 0.5331 0.3632}
test bias-first-table "the study of the older design after the first table is not read" -body {
    set path [write_file bias.txt "# run\ncorner vdd vbg_v\ntt 1.20 0.4459\n# older design\ntt 1.14 0.3995\n"]
    catch {tank::gate_bias $path tt 1.14} message
    set message
} -match glob -result "*bias.txt: no row for tt at 1.14 V"
test bias-missing-corner "a corner that the run lacks fails" -body {
    tank::gate_bias $record nokit 1.2
} -returnCodes error -match glob -result "*gate_bias.txt: no row for nokit at 1.2 V"
test bias-garbled "a garbled row fails with its line" -body {
    tank::gate_bias [write_file garbled.txt "corner vdd vbg_v\ntt 1.20 low\n"] tt 1.2
} -returnCodes error -match glob -result "*garbled.txt: line 2: not a row of corner, vdd and vbg_v: 'tt 1.20 low'"
test bias-twice "a second row of one corner and supply fails" -body {
    tank::gate_bias [write_file twice.txt "tt 1.20 0.44\ntt 1.20 0.45\n"] tt 1.2
} -returnCodes error -match glob -result "*twice.txt: line 2: a second row for tt at 1.2 V"
test bias-missing-file "a missing run fails" -body {
    tank::gate_bias [file join $scratch absent.txt] tt 1.2
} -returnCodes error -match glob -result "*absent.txt: no gate bias run"

# Find the peak of a sweep
#
# A resonance |Z| = 1 / sqrt(1 + (2 Q (f - f0) / f0)^2) with Q = 10 and
# f0 = 7.77 GHz, sampled on a grid of 100 points a decade that misses
# f0, gives f0 back within 0.1 %. The same curve with its peak moved
# first to the low end and then to the high end of the sweep fails.
puts "tank: the peak of a sweep"
proc sweep {name centre {from 1e9} {to 3e10}} {
    set rows {}
    for {set k 0} {$from * pow(10, $k / 100.0) <= $to * 1.0000001} {incr k} {
        set f [expr {$from * pow(10, $k / 100.0)}]
        lappend rows [format "%.9e %.9e" $f [expr {1.0 / sqrt(1 + pow(20.0 * ($f - $centre) / $centre, 2))}]]
    }
    return [write_file $name [join $rows \n]\n]
}
test peak-between-points "the peak between two sweep points, within 0.1 %" -body {
    set found [tank::peak [sweep peak.txt 7.77e9]]
    expr {abs($found - 7.77e9) <= 1e-3 * 7.77e9}
} -result 1
test peak-at-low-end "a peak at the low end of the sweep fails" -body {
    tank::peak [sweep low.txt 0.5e9]
} -returnCodes error -match glob -result "*low.txt: |Z| is largest at 1.0*e+09 Hz, an end of the sweep"
test peak-at-high-end "a peak at the high end of the sweep fails" -body {
    tank::peak [sweep high.txt 6e10]
} -returnCodes error -match glob -result "*high.txt: |Z| is largest at 2.95*e+10 Hz, an end of the sweep"
test peak-garbled "a garbled row fails with its line" -body {
    tank::peak [write_file bad.txt "1e9 1.0\n2e9 many\n3e9 0.5\n"]
} -returnCodes error -match glob -result "*bad.txt: line 2: not a frequency and a magnitude: '2e9 many'"
test peak-too-few "two rows hold no peak" -body {
    tank::peak [write_file short.txt "1e9 1.0\n2e9 2.0\n"]
} -returnCodes error -match glob -result "*short.txt: 2 rows, too few for a peak"

# Run the bench at each corner of the library on both netlists
puts "tank: the bench at the library's corners"
set corners [budgets::read_corners [file join $root signoff primitives.limits.toml]]
set extracted [file join $root build extracted tank_lout.spice]
set schematic [file join $root netlists tank_lout.spice]
set runs [dict create]
foreach corner $corners {
    set name [dict get $corner name]
    set vbg [tank::gate_bias $record $name [dict get $corner vdd]]
    set path [header $corner]
    foreach {kind netlist} [list extracted $extracted schematic $schematic] {
        dict set runs $name $kind [tank::run [file join $scratch $name $kind] $path $netlist $vbg]
    }
    lassign [dict get $runs $name extracted] on_extracted drain
    lassign [dict get $runs $name schematic] on_schematic -
    puts [format "    %s: VBG %.4f V, resonance %.4f GHz extracted, %.4f GHz schematic, drain %.3f fF" \
        $name $vbg [expr {$on_extracted / 1e9}] [expr {$on_schematic / 1e9}] [expr {$drain * 1e15}]]
}

# Hold the schematic's resonance at each corner to a hand value
#
# LA sits at an AC ground, so the capacitance across the spiral at D is
# the model's LB half of the capacitance to the shield, its feed-through
# capacitance and the drain's capacitance, which the bench's second run
# of M3 alone gives at the same bias. L is the model's at 2.4 GHz, at
# typical sheets as the bench runs it. A factor of 2 in L or C moves
# the hand value by 41 %.
set values [inductor::evaluate [inductor::drawn [inductor::load [file join $root tests cases spiral_lout.geom]]]]
set inductance [inductor::inductance_at $values 2.4e9]
foreach corner $corners {
    set name [dict get $corner name]
    test hand-resonance-$name "the schematic's resonance at $name is 1 / (2 pi sqrt(L C)) within 5 %" -body {
        lassign [dict get $runs $name schematic] found drain
        set capacitance [expr {[dict get $values shield_capacitance] / 2.0 + [dict get $values feed_through] + $drain}]
        set hand [expr {1.0 / (2 * $sizing::pi * sqrt($inductance * $capacitance))}]
        puts [format "    %s: L %.4f nH, C %.2f fF, hand %.4f GHz, bench %.4f GHz" $name \
            [expr {$inductance * 1e9}] [expr {$capacitance * 1e15}] [expr {$hand / 1e9}] [expr {$found / 1e9}]]
        expr {abs($found - $hand) <= 0.05 * $hand}
    } -result 1
}

# Hold the drain's capacitance at tt to the sizing code's estimate of M3's drain
test drain-estimate "the drain's capacitance at tt lies within 20 % of the sizing code's estimate" -body {
    lassign [dict get $runs tt extracted] - drain
    expr {abs($drain - $sizing::drain_estimate) <= 0.2 * $sizing::drain_estimate}
} -result 1

# Hold the extracted resonance to the schematic's at each corner
#
# The issue of the tank cell asks for 3 %. The extraction carries
# Magic's capacitance of the turns, about 9 % above the model's, and the
# via stack under LB's lead, so the two differ by more, and this test is
# a listed miss in tests/misses.
foreach corner $corners {
    set name [dict get $corner name]
    test agreement-$name "the extracted resonance at $name lies within 3 % of the schematic's" -body {
        lassign [dict get $runs $name extracted] on_extracted -
        lassign [dict get $runs $name schematic] on_schematic -
        format %.2f [expr {100.0 * abs($on_extracted - $on_schematic) / $on_schematic}]
    } -match regexp -result {^([0-2]\.[0-9]+|3\.00)$}
}

# Refuse a bench run without its inputs
puts "tank: the bench's inputs"
test bench-missing-netlist "the bench fails on a missing netlist" -body {
    set script [file join $root benches tank.tcl]
    set environment [list SIGNOFF_DIR [file join $scratch command] SIGNOFF_NETLIST [file join $scratch absent.spice] \
        SIGNOFF_HEADER [header [lindex $corners 0]] SIGNOFF_CORNER tt SIGNOFF_VDD 1.2]
    set saved [array get ::env]
    array set ::env $environment
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    foreach {name -} $environment {
        unset ::env($name)
    }
    array set ::env $saved
    list $status [string match "*ngspice failed*" $output] [regexp -line {^resonance_ghz} $output]
} -result {1 1 0}
test bench-missing-variable "the bench fails without SIGNOFF_CORNER" -body {
    set script [file join $root benches tank.tcl]
    set saved [array get ::env]
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_VDD} {
        set ::env($name) x
    }
    unset -nocomplain ::env(SIGNOFF_CORNER)
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_VDD} {
        unset ::env($name)
    }
    array set ::env $saved
    list $status [string match "*SIGNOFF_CORNER is not set*" $output]
} -result {1 1}

cleanupTests
