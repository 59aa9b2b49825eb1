# C-V figures of the varactor

namespace eval cv {
    # Pump swing across the varactor, peak, about the bias. It is the
    # order of the voltage that the pump current sets on the array near
    # the division threshold.
    variable swing 0.1
}

# Read the curve that benches/cv.sp wrote
proc cv::read_curve {path} {
    if {![file isfile $path]} {
        error "$path: no C-V curve"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    # Check the header
    if {[lindex $lines 0 0] ne "bias" || [lindex $lines 0 1] ne "farads"} {
        error "$path: line 1: header is not 'bias farads'"
    }

    # Check each point
    set curve {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] \
                || ![string is double -strict [lindex $line 1]]} {
            error "$path: line $number: not two numbers: '$line'"
        }
        lassign $line volts farads
        if {$farads <= 0} {
            error "$path: line $number: capacitance $farads is not positive"
        }
        if {[llength $curve] && $volts <= [lindex $curve end 0]} {
            error "$path: line $number: bias $volts does not rise"
        }
        lappend curve [list $volts $farads]
    }
    if {[llength $curve] < 3} {
        error "$path: [llength $curve] points, too few for a sweep"
    }
    return $curve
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
    set largest [lindex $curve 0 1]
    set smallest $largest
    foreach point $curve {
        set largest [expr {max($largest, [lindex $point 1])}]
        set smallest [expr {min($smallest, [lindex $point 1])}]
    }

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

# Print the figures of the run in SIGNOFF_DIR
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set curve [cv::read_curve [file join $env(SIGNOFF_DIR) cv.txt]]
        set result [cv::figures $curve $cv::swing]
    } message]} {
        puts stderr "cv: $message"
        exit 1
    }
    puts "swing_v = $cv::swing"
    dict for {name value} $result {
        puts [format "%s = %.4g" $name $value]
    }
}
