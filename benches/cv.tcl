# C-V figures of the varactor

namespace eval cv {
    # Pump swing across the varactor, peak, about the bias. It is the
    # order of the voltage that the pump current sets on the array near
    # the division threshold.
    variable swing 0.1

    # Gate offset above VVAR at which accum_pct is read, the positive
    # peak of VARG that the sizing code bounds
    variable accumulation_offset 0.3
}

# Read a table that benches/cv.sp wrote
#
# The first line must hold the column names given, the first column
# must rise and every other column is a capacitance, which must be
# positive. The table comes back as a list of rows of numbers.
proc cv::read_table {path names} {
    if {![file isfile $path]} {
        error "$path: no C-V curve"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    # Check the header
    set header [string trim [lindex $lines 0]]
    if {[regexp -all -inline {\S+} $header] ne $names} {
        error "$path: line 1: header is not '$names'"
    }

    # Check each row
    set table {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        set garbled [expr {[llength $values] != [llength $names]}]
        foreach value $values {
            if {![string is double -strict $value]} {
                set garbled 1
            }
        }
        if {$garbled} {
            error "$path: line $number: not [llength $names] numbers: '$line'"
        }
        foreach farads [lrange $values 1 end] {
            if {$farads <= 0} {
                error "$path: line $number: capacitance $farads is not positive"
            }
        }
        if {[llength $table] && [lindex $values 0] <= [lindex $table end 0]} {
            error "$path: line $number: [lindex $names 0] [lindex $values 0] does not rise"
        }
        lappend table $values
    }
    if {[llength $table] < 3} {
        error "$path: [llength $table] points, too few for a sweep"
    }
    return $table
}

# Take one capacitance column of a table as a curve of {volts farads}
proc cv::column {table index} {
    return [lmap row $table {list [lindex $row 0] [lindex $row $index]}]
}

# Interpolate the capacitance at a bias inside the curve
proc cv::at {curve volts} {
    foreach left [lrange $curve 0 end-1] right [lrange $curve 1 end] {
        lassign $left v0 c0
        lassign $right v1 c1
        if {$volts >= $v0 - 1e-12 && $volts <= $v1 + 1e-12} {
            return [expr {$c0 + ($c1 - $c0) * ($volts - $v0) / ($v1 - $v0)}]
        }
    }
    error "bias $volts lies outside the curve"
}

# Pick the figures of one curve
#
# The bias is the point where the capacitance changes most between the
# two ends of the swing, whichever way the curve runs. A tie keeps the
# lower bias.
proc cv::figures {curve swing} {
    set low [lindex $curve 0 0]
    set high [lindex $curve end 0]
    if {$high - $low < 2 * $swing} {
        error "the sweep is narrower than the pump swing"
    }

    # Find the largest and smallest capacitance
    set farads [lmap point $curve {lindex $point 1}]
    set largest [tcl::mathfunc::max {*}$farads]
    set smallest [tcl::mathfunc::min {*}$farads]

    # Find the bias of largest change over the swing
    set best -1.0
    foreach point $curve {
        set volts [lindex $point 0]
        if {$volts - $swing < $low - 1e-12 || $volts + $swing > $high + 1e-12} {
            continue
        }
        set change [expr {abs([at $curve [expr {$volts + $swing}]] - [at $curve [expr {$volts - $swing}]])}]
        if {$change > $best} {
            set best $change
            set bias $volts
            set at_bias [lindex $point 1]
        }
    }
    return [dict create \
        tuning_ratio [expr {$largest / $smallest}] \
        bias_v $bias \
        cmax_pf [expr {$largest * 1e12}] \
        cmin_pf [expr {$smallest * 1e12}] \
        c_bias_pf [expr {$at_bias * 1e12}] \
        change_pf [expr {$best * 1e12}]]
}

# Rise of the capacitance above its smallest value at one gate offset
#
# The curve is the gate sweep about VVAR with the well at VVAR. The
# result is in percent of the smallest capacitance of the sweep.
proc cv::accumulation {curve offset} {
    set smallest [tcl::mathfunc::min {*}[lmap point $curve {lindex $point 1}]]
    return [expr {100.0 * ([at $curve $offset] / $smallest - 1.0)}]
}

# Print the figures of the run in SIGNOFF_DIR
#
# The figures with the well at VVAR, as the divider ties it, carry the
# plain names. Those with the well at VDD carry the prefix vdd_well_.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set bias [cv::read_table [file join $env(SIGNOFF_DIR) cv.txt] {bias farads farads_vdd}]
        set gate [cv::read_table [file join $env(SIGNOFF_DIR) cv_gate.txt] {offset farads_gate}]
        set divider [cv::figures [cv::column $bias 1] $cv::swing]
        set reference [cv::figures [cv::column $bias 2] $cv::swing]
        set accum [cv::accumulation [cv::column $gate 1] $cv::accumulation_offset]
    } message]} {
        puts stderr "cv: $message"
        exit 1
    }
    puts "swing_v = $cv::swing"
    dict for {name value} $divider {
        puts [format "%s = %.4g" $name $value]
    }
    dict for {name value} $reference {
        puts [format "vdd_well_%s = %.4g" $name $value]
    }
    puts [format "accum_pct = %.4g" $accum]
}
