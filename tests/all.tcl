# Project test runner

set here [file dirname [file normalize [info script]]]
source [file join $here count.tcl]
set passed 0
set failed 0
set missed 0

# Add one run's counts and print its lines
proc tally {counts} {
    lassign $counts ok bad miss lines
    incr ::passed $ok
    incr ::failed $bad
    incr ::missed $miss
    foreach line $lines {
        puts $line
    }
}

# Read the listed misses
if {[catch {count::misses [file join $here misses]} misses]} {
    puts "test: $misses"
    exit 1
}

# Run each test file in its own interpreter
foreach path [lsort [glob [file join $here *.test]]] {
    set name [file tail $path]
    puts "test: running $name"
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    set listed {}
    if {[dict exists $misses $name]} {
        set listed [dict get $misses $name]
    }
    tally [count::tcltest $name $output $listed]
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
tally [count::unittest $output]

puts "test: $missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
