# Project test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Run each test file in its own interpreter
foreach path [lsort [glob [file join $here *.test]]] {
    set name [file tail $path]
    puts "test: running $name"
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output

    # Count its results, and count a file that gave none as one failure
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        incr passed $ok
        incr failed [expr {$bad + $skipped}]
    } else {
        puts "test: $name ended without a count"
        incr failed
    }
}

# Run the Python tests from the project root
set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
puts "test: running $python -m unittest discover -s tests/checks -v"
cd [file dirname $here]
set status [catch {exec $python -m unittest discover -s tests/checks -v 2>@1} output]
regsub {\nchild process exited abnormally$} $output {} output
puts $output

# Count its results
#
# Unittest counts a test once, as passed or as one of failures, errors,
# skips, expected failures and unexpected successes. Each of those but a
# pass counts as failed here, as a skip does for tcltest. A run with no
# count, or with no test, counts as one failure.
if {[regexp {(?:^|\n)Ran (\d+) tests? in } $output -> ran] && $ran > 0
        && [regexp {\n(OK|FAILED)( \(([^)]*)\))?\s*$} $output -> verdict -> details]} {
    set bad 0
    foreach item [split $details ,] {
        if {[regexp {^\s*(failures|errors|skipped|expected failures|unexpected successes)=(\d+)\s*$} $item -> kind count]} {
            incr bad $count
        }
    }
    if {$verdict eq "FAILED" && $bad == 0} {
        set bad 1
    }
    incr passed [expr {max($ran - $bad, 0)}]
    incr failed $bad
} else {
    puts "test: the Python tests ended without a count"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
