# Capacitor, resistor and trim bench tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
source [file join [ranger::root] sizing budgets.tcl]

set root [ranger::root]
set scratch [file join $root build tests passive_benches]
file delete -force $scratch
file mkdir $scratch

# Specific MIM capacitances, F per um2 and F per um (SG13G2 Process Specification, section 2.12)
set mim_area 1.5e-15
set mim_edge 40e-18

# Rppd sheet in ohm, width offset in um and head in ohm um (SG13G2 Process Specification, section 2.8)
set rppd_sheet 260.0
set rppd_offset 0.006
set rppd_head 35.0

# Take the typical corner of the primitive library
set typical [lindex [budgets::read_corners [file join $root signoff primitives.limits.toml]] 0]
if {[dict get $typical name] ne "tt"} {
    error "the first locked corner is [dict get $typical name], not tt"
}

# Run a bench once and return its figures
proc run_bench {bench includes run {expected {}}} {
    set folder [file join $::scratch $run]
    puts "    running benches/$bench.sp at tt in $folder"
    set deck [budgets::deck_with $::typical [dict get $::typical vdd] benches/$bench.sp $includes]
    return [budgets::run_deck $folder $bench $deck $expected]
}

# Schematic netlists of a bench's cells
proc schematics {names} {
    lmap name $names {file join [ranger::root] netlists $name.spice}
}

# Figures of the three benches on the schematic, run once
set caps [run_bench cap [schematics {cap_c1 cap_c2 cap_cdc1 cap_cdc2 cap_cout cap_bypass cap_vbg}] cap {bypass_pf}]
set resistors [run_bench res [schematics {res_rbias res_replica res_gate_feed}] res {replica_kohm}]
set trim [run_bench trim [schematics {trim_bank}] trim {c0_pf c1_pf}]

# Hold the array's capacitance to its plates' area and perimeter
#
# cap_bypass is rows times columns of units. One unit alone, or a
# factor of 2, is far outside the 2 % band.
puts "passive benches: hand calculations"
test hand-cap "cap_bypass against area and perimeter of all its units" -body {
    set geometry [ranger::geometry::read [file join $root tests cases cap_bypass.geom]]
    dict with geometry {}
    set units [expr {$rows * $columns}]
    set unit [expr {$mim_area * $unit_width * $unit_length + $mim_edge * 2 * ($unit_width + $unit_length)}]
    set hand [expr {$units * $unit * 1e12}]
    set bench [dict get $caps bypass_pf]
    puts "    $units units, hand [format %.4f $hand] pF, bench [format %.4f $bench] pF"
    expr {abs($bench - $hand) <= 0.02 * $hand}
} -result 1

# Hold the resistor to its squares, sheet and heads
#
# The kit's model widens the bar by 6 nm more than the SG13G2 Process
# Specification's offset, which puts the bench 1.2 % under the hand
# figure. A band of 3 % holds that and fails a missing bar, a factor
# of 2 or a sheet taken per micrometre of width.
test hand-res "res_replica against its squares and heads" -body {
    set geometry [ranger::geometry::read [file join $root tests cases res_replica.geom]]
    dict with geometry {}
    set bar [expr {$rppd_sheet * $length / ($width + $rppd_offset) + 2 * $rppd_head / $width}]
    set hand [expr {$segments * $bar / 1e3}]
    set bench [dict get $resistors replica_kohm]
    puts "    $segments bars, hand [format %.3f $hand] kohm, bench [format %.3f $bench] kohm"
    expr {abs($bench - $hand) <= 0.03 * $hand}
} -result 1

# Hold the first step to the unit in series with the off switch
#
# With the switch off, the unit C sits in series with the switch's
# drain capacitance Coff, so code 1 adds C - C Coff / (C + Coff) =
# C^2 / (C + Coff). A second ngspice run takes Coff of one unit's
# switch alone, off, at 2.4 GHz.
test hand-trim "trim step at code 1 against the unit and the switch's off capacitance" -body {
    set geometry [ranger::geometry::read [file join $root tests cases trim_bank.geom]]
    dict with geometry {}
    set unit [expr {$mim_area * $unit_width * $unit_length + $mim_edge * 2 * ($unit_width + $unit_length)}]
    set width [expr {$switch_fingers * $switch_finger_width}]
    set deck [join [list "* Off capacitance of one trim switch" {*}[budgets::corner_lines $typical [dict get $typical vdd]] \
        "Vdrain drain 0 dc 0 ac 1" \
        "XM drain 0 0 0 sg13_lv_nmos w=${width}u l=${length}u ng=$switch_fingers" \
        ".control" "ac lin 1 2.4e9 2.4e9" \
        "let off = imag(-i(vdrain)) / (2 * pi * 2.4e9)" "echo \"off = \$&off\"" ".endc" ".end"] \n]
    set off [dict get [budgets::run_deck [file join $scratch off] off $deck off] off]
    set hand [expr {$unit * $unit / ($unit + $off) * 1e15}]
    set bench [expr {([dict get $trim c1_pf] - [dict get $trim c0_pf]) * 1e3}]
    puts "    unit [format %.2f [expr {$unit * 1e15}]] fF, off [format %.2f [expr {$off * 1e15}]] fF, hand [format %.2f $hand] fF, bench [format %.2f $bench] fF"
    expr {abs($bench - $hand) <= 0.03 * $hand}
} -result 1

# Run the trim bench on test banks of ideal parts
#
# Each bank switches three capacitors from VARG to VSS, so that the
# steps are known. Each switch is a conductance of 1000 S per volt on
# its TRIM input, since ngspice's own switch stays open in an AC run
# after an operating point. The ideal parts stay in this test's netlist.
proc test_bank {name farads} {
    set lines [list "* Test bank $name" ".subckt trim_bank VARG TRIM0 TRIM1 TRIM2 VSS"]
    foreach bit {0 1 2} value $farads {
        lappend lines "C$bit VARG N$bit $value" "B$bit N$bit VSS I = V(N$bit, VSS) * V(TRIM$bit, VSS) * 1000" "R$bit N$bit VSS 1e12"
    }
    lappend lines ".ends trim_bank"
    set path [file join $::scratch $name.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set figures [run_bench trim [list $path] $name]
    return [list [format %.1f [dict get $figures step_largest_ff]] [format %.1f [dict get $figures step_smallest_ff]] \
        [dict get $figures steps_monotonic]]
}

puts "passive benches: the trim bench's steps"
test steps-rising "a binary bank rises by 10 fF a code" -body {
    test_bank binary {10f 20f 40f}
} -result {10.0 10.0 1}
test steps-larger-low "a large low bit gives its step as the largest" -body {
    test_bank large_low {14f 20f 40f}
} -result {14.0 6.0 1}
test steps-larger-high "a large high bit gives code 3 to 4 as the largest" -body {
    test_bank large_high {10f 20f 46f}
} -result {16.0 10.0 1}
test steps-falling "a bit 1 smaller than bit 0 falls from code 1 to 2" -body {
    test_bank falling {22f 20f 50f}
} -result {22.0 -2.0 0}
test steps-flat "a step of exactly zero is not a rise" -body {
    test_bank flat {20f 20f 60f}
} -result {20.0 0.0 0}

# Fail a bench whose cell is missing
puts "passive benches: missing input"
test missing-cell "a bench without its cell's netlist fails" -body {
    run_bench cap [list [file join $scratch absent.spice]] absent
} -returnCodes error -match glob -result "*absent.spice: no netlist"
test unknown-cell "a bench whose cell is not defined fails in ngspice" -body {
    set path [file join $scratch empty.spice]
    set handle [open $path w]
    puts $handle "* no cells"
    close $handle
    run_bench res [list $path] empty
} -returnCodes error -match glob -result "*ngspice*"

cleanupTests
