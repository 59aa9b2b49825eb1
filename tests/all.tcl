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

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
