# C-V bench tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]
source [file join [ranger::root] benches cv.tcl]
source [file join [ranger::root] sizing budgets.tcl]

set scratch [file join [ranger::root] build tests cv]
file delete -force $scratch
file mkdir $scratch

# Write a curve file from bias and capacitance lists
proc write_curve {name volts farads {more {}}} {
    set path [file join $::scratch $name.txt]
    set handle [open $path w]
    puts $handle " bias            farads           farads_vdd"
    foreach v $volts c $farads {
        puts $handle " $v $c [expr {[llength $more] ? [lindex $more 0] : $c}]"
    }
    close $handle
    return $path
}

# Read a curve file as the post step does
proc read_curve {path} {
    return [cv::read_table $path {bias farads farads_vdd}]
}

# Run the figures on a curve and format the ones a test names
proc pick {volts farads {swing 0.1}} {
    set curve {}
    foreach v $volts c $farads {
        lappend curve [list $v $c]
    }
    set result [cv::figures $curve $swing]
    return [format "bias %.2f ratio %.2f change %.2f" \
        [dict get $result bias_v] [dict get $result tuning_ratio] [expr {[dict get $result change_pf] / 1e12}]]
}

set volts {0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
set rising {1.0 1.0 1.0 1.5 4.0 5.0 5.2 5.2 5.2 5.2 5.2}

# Pick the steepest point and the ratio on a rising curve and on the same curve falling
test rising "a rising curve gives its steepest bias" -body {
    pick $volts $rising
} -result "bias 0.40 ratio 5.20 change 3.50"
test falling "the same curve falling gives the mirrored bias" -body {
    pick $volts [lreverse $rising]
} -result "bias 0.60 ratio 5.20 change 3.50"

# Keep the lower bias on a tie
#
# The biases and capacitances are binary fractions, so that both
# changes are exactly equal in floating point. The curve rises by 1 over
# the swing at 0.25 V and again at 1.0 V, and falls the same way.
set quarters {0.0 0.25 0.5 0.75 1.0 1.25 1.5}
set steps {1.0 1.0 2.0 2.0 2.0 3.0 3.0}
test tie-rising "an exact tie on a rising curve keeps the lower bias" -body {
    pick $quarters $steps 0.25
} -result "bias 0.25 ratio 3.00 change 1.00"
test tie-falling "an exact tie on a falling curve keeps the lower bias" -body {
    pick $quarters [lreverse $steps] 0.25
} -result "bias 0.25 ratio 3.00 change 1.00"
test tie-near "a change larger by one part in 2^20 wins over the lower bias" -body {
    pick $quarters {1.0 1.0 2.0 2.0 2.0 3.0000009536743164 3.0000009536743164} 0.25
} -result "bias 1.00 ratio 3.00 change 1.00"

# Interpolate between points of an uneven sweep
test uneven "the swing ends are interpolated" -body {
    pick {0.0 0.05 0.2 0.4} {1.0 1.0 3.0 3.0} 0.1
} -result "bias 0.20 ratio 3.00 change 1.33"

# Hold the sweep to at least twice the swing
test narrow "a sweep just narrower than twice the swing fails" -body {
    pick {0.0 0.1 0.195} {1 2 3}
} -returnCodes error -result "the sweep is narrower than the pump swing"
test wide-enough "a sweep of exactly twice the swing passes" -body {
    pick {0.0 0.1 0.2} {1 2 3}
} -result "bias 0.10 ratio 3.00 change 2.00"

# Read the accumulation rise above the smallest capacitance
#
# The smallest value is taken from anywhere in the curve, so it is put
# first in one case and last in the other.
test accumulation-low-first "the rise counts from a smallest value at the start" -body {
    format %.2f [cv::accumulation {{-0.2 0.5} {0.0 0.6} {0.3 0.55} {0.4 0.8}} 0.3]
} -result 10.00
test accumulation-low-last "the rise counts from a smallest value at the end" -body {
    format %.2f [cv::accumulation {{-0.2 0.8} {0.0 0.6} {0.3 0.55} {0.4 0.5}} 0.3]
} -result 10.00
test accumulation-outside "an offset outside the sweep fails" -body {
    cv::accumulation {{-0.2 0.5} {0.0 0.6} {0.2 0.55}} 0.3
} -returnCodes error -result "bias 0.3 lies outside the curve"

# Read curves from files
test read-three "three points read" -body {
    llength [read_curve [write_curve three {0 0.1 0.2} {1e-12 2e-12 3e-12}]]
} -result 3
test read-two "two points are too few" -body {
    read_curve [write_curve two {0 0.1} {1e-12 2e-12}]
} -returnCodes error -match glob -result "*two.txt: 2 points, too few for a sweep"
test read-zero "a capacitance of zero fails" -body {
    read_curve [write_curve zero {0 0.1 0.2} {1e-12 0 3e-12}]
} -returnCodes error -match glob -result "*zero.txt: line 3: capacitance 0 is not positive"
test read-zero-vdd "a capacitance of zero in the last column fails" -body {
    read_curve [write_curve zero_vdd {0 0.1 0.2} {1e-12 2e-12 3e-12} 0]
} -returnCodes error -match glob -result "*zero_vdd.txt: line 2: capacitance 0 is not positive"
test read-small "a small positive capacitance reads" -body {
    llength [read_curve [write_curve small {0 0.1 0.2} {1e-12 1e-18 3e-12}]]
} -result 3
test read-falling-bias "a bias that does not rise fails" -body {
    read_curve [write_curve backwards {0 0.2 0.1} {1e-12 2e-12 3e-12}]
} -returnCodes error -match glob -result "*backwards.txt: line 4: bias 0.1 does not rise"
test read-garbled "a garbled line fails" -body {
    read_curve [write_curve garbled {0 0.1 0.2} {1e-12 x 3e-12}]
} -returnCodes error -match glob -result "*garbled.txt: line 3: not 3 numbers: *"
test read-short "a line with a column missing fails" -body {
    set path [file join $scratch short.txt]
    set handle [open $path w]
    puts $handle "bias farads farads_vdd\n0 1e-12 1e-12\n0.1 2e-12\n0.2 3e-12 3e-12"
    close $handle
    read_curve $path
} -returnCodes error -match glob -result "*short.txt: line 3: not 3 numbers: *"
test read-header "a file without the header fails" -body {
    set path [file join $scratch header.txt]
    set handle [open $path w]
    puts $handle "0 1e-12 1e-12\n0.1 2e-12 2e-12\n0.2 3e-12 3e-12"
    close $handle
    read_curve $path
} -returnCodes error -match glob -result "*header.txt: line 1: header is not 'bias farads farads_vdd'"
test read-old-header "a file of one well connection only fails" -body {
    set path [file join $scratch old.txt]
    set handle [open $path w]
    puts $handle "bias farads\n0 1e-12\n0.1 2e-12\n0.2 3e-12"
    close $handle
    read_curve $path
} -returnCodes error -match glob -result "*old.txt: line 1: header is not 'bias farads farads_vdd'"
test read-missing "a missing curve fails" -body {
    read_curve [file join $scratch absent.txt]
} -returnCodes error -match glob -result "*absent.txt: no C-V curve"

# Run the bench deck once on the schematic at the typical corner
#
# budgets::bench_deck puts the kit's tt libraries and the netlists in
# front of the deck, as signoff does, and budgets::run_deck runs it.
proc run_bench {} {
    global scratch
    set run [file join $scratch run]
    if {[file isfile [file join $run cv.txt]]} {
        return $run
    }
    set corner [lindex [budgets::read_corners [file join [ranger::root] signoff pfd.limits.toml]] 0]
    if {[dict get $corner name] ne "tt"} {
        error "the first locked corner is [dict get $corner name], not tt"
    }
    puts "    running benches/cv.sp on the schematic at tt in $run"
    set deck [budgets::bench_deck $corner 1.2 benches/cv.sp [file join [ranger::root] netlists]]
    budgets::run_deck $run cv $deck {}
    if {![file isfile [file join $run cv.txt]]} {
        error "ngspice wrote no cv.txt, see [file join $run cv.log]"
    }
    return $run
}

# Compare the largest capacitance with gate area times oxide capacitance
#
# The hand figure uses the physical oxide of the kit's PMOS model. The
# model's inversion capacitance sits near 0.7 of it, because poly
# depletion and the inversion layer's depth add to the oxide, while the
# gate overlaps add a little back. The band 0.55 to 1.1 takes that and
# fails a bench that is off by a factor of 2 either way.
test hand-cmax "cv bench largest capacitance against gate area times Cox" -body {
    set run [run_bench]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

    # Take the oxide from the kit's PMOS parameters
    set handle [open [file join $models sg13g2_moslv_parm.lib]]
    set parameters [read $handle]
    close $handle
    set found [regexp -all -inline {toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_pmos_toxo'} $parameters]
    set thickness [lsort -unique [lmap {whole value} $found {set value}]]
    if {[llength $thickness] != 1} {
        error "PMOS oxide thickness not found once in the kit's parameters: $thickness"
    }
    set cox [expr {3.9 * 8.8541878e-12 / $thickness}]

    # Take the gate area from the varactor's geometry file
    set geometry [ranger::geometry::read [file join [ranger::root] tests cases varactor_c3.geom]]
    dict with geometry {}
    set area [expr {$rows * $fingers * $finger_width * $length * 1e-12}]
    set hand [expr {$area * $cox}]

    # Compare
    set table [read_curve [file join $run cv.txt]]
    set result [cv::figures [cv::column $table 1] $cv::swing]
    set bench [expr {[dict get $result cmax_pf] * 1e-12}]
    set ratio [expr {$bench / $hand}]
    puts "    hand [format %.3f [expr {$hand * 1e12}]] pF, bench [format %.3f [expr {$bench * 1e12}]] pF, ratio [format %.3f $ratio]"
    expr {$ratio >= 0.55 && $ratio <= 1.1}
} -result 1

# Compare the chosen bias with the kit's PMOS threshold
#
# With the well at VVAR the gate sees VVAR below its source and bulk,
# so the channel inverts and the capacitance climbs steepest where VVAR
# is about the threshold's size. The hand figure is the long-channel
# target of the SG13G2 Process Specification, section 2.2 (VTP10x10,
# -0.36 V). A band of 0.1 V either side fails a bias off by the whole
# threshold and one taken on the flat top or bottom of the curve.
test hand-bias "cv bench chosen bias against the PMOS threshold" -body {
    set threshold 0.36
    set table [read_curve [file join [run_bench] cv.txt]]
    set bias [dict get [cv::figures [cv::column $table 1] $cv::swing] bias_v]
    puts "    hand [format %.2f $threshold] V, bench [format %.2f $bias] V"
    expr {abs($bias - $threshold) <= 0.1}
} -result 1

# Hold the bias with the well at VDD above the one with the well at VVAR
#
# The 1.2 V from bulk to source at low VVAR raises the threshold by the
# body effect, so the well at VDD must need the higher bias.
test body-effect "the well at VDD needs a higher bias than the well at VVAR" -body {
    set table [read_curve [file join [run_bench] cv.txt]]
    set divider [dict get [cv::figures [cv::column $table 1] $cv::swing] bias_v]
    set reference [dict get [cv::figures [cv::column $table 2] $cv::swing] bias_v]
    puts "    well at VVAR [format %.2f $divider] V, well at VDD [format %.2f $reference] V"
    expr {$reference - $divider >= 0.05}
} -result 1

cleanupTests
