# Test result counting

namespace eval count {}

# Read the listed misses, a dict of test file to test name to reason
#
# Each line names a test file, a test and the reason it fails. A line
# that holds fewer words, or a test listed twice, stops the run.
proc count::misses {path} {
    if {![file isfile $path]} {
        error "$path: no list of misses"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set misses [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line -> file name reason]} {
            error "$path: line $number: not a test file, a test and a reason: '$line'"
        }
        if {[dict exists $misses $file $name]} {
            error "$path: line $number: $file $name is listed twice"
        }
        dict set misses $file $name $reason
    }
    return $misses
}

# Count a tcltest file's output, as passed, failed and missed with the lines to print
#
# A listed miss that failed counts as a miss, and one that did not as a
# failure, so that the list stays true. Output without tcltest's count
# counts as one failure.
proc count::tcltest {name output listed} {
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        return [list 0 1 0 [list "test: $name ended without a count"]]
    }
    set failures [regexp -all -inline -line {^==== \S+ FAILED$} $output]
    set missed 0
    set lines {}
    dict for {test reason} $listed {
        if {"==== $test FAILED" in $failures} {
            lappend lines "test: listed miss $name $test: $reason"
            incr missed
            incr bad -1
        } else {
            lappend lines "test: listed miss $name $test did not fail, so take it off tests/misses"
            incr bad
            incr ok -1
        }
    }
    return [list [expr {max($ok, 0)}] [expr {$bad + $skipped}] $missed $lines]
}

# Count unittest's output, as passed, failed and missed with the lines to print
#
# Unittest counts a test once, as passed or as one of failures, errors,
# skips, expected failures and unexpected successes. An expected failure
# is a listed miss, marked in its test with the reason, and each of the
# others but a pass counts as failed, as a skip does for tcltest. A run
# with no count, or with no test, counts as one failure. The verdict is
# the first line of OK or FAILED after the count, wherever the tests'
# own output lands: a test's standard output is buffered when it is a
# pipe, so its lines can follow the verdict on standard error.
proc count::unittest {output} {
    if {![regexp {(?:^|\n)Ran (\d+) tests? in [^\n]*\n(.*)$} $output -> ran after] || $ran == 0
            || ![regexp -line {^(OK|FAILED)( \(([^)]*)\))?\s*$} $after -> verdict -> details]} {
        return [list 0 1 0 [list "test: the Python tests ended without a count"]]
    }
    set bad 0
    set expected 0
    foreach item [split $details ,] {
        if {[regexp {^\s*expected failures=(\d+)\s*$} $item -> number]} {
            set expected $number
        } elseif {[regexp {^\s*(failures|errors|skipped|unexpected successes)=(\d+)\s*$} $item -> kind number]} {
            incr bad $number
        }
    }
    if {$verdict eq "FAILED" && $bad == 0} {
        set bad 1
    }
    set lines {}
    if {$expected} {
        lappend lines "test: $expected listed misses among the Python tests, marked expected failures"
    }
    return [list [expr {max($ran - $bad - $expected, 0)}] $bad $expected $lines]
}
