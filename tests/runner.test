# Test runner's counting tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] count.tcl]

set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tests runner]
file delete -force $scratch
file mkdir $scratch

# Write a list of misses in the scratch folder
proc misses_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Made-up tcltest output with two failures, one of them listed
set output "==== alpha the first FAILED\n==== alpha FAILED\n==== beta FAILED\nx.test:\tTotal\t5\tPassed\t3\tSkipped\t0\tFailed\t2\n"

puts "runner: tcltest counts"
test tcltest-plain "a file with no listed miss counts its failures" -body {
    lrange [count::tcltest x.test $output {}] 0 2
} -result {3 2 0}
test tcltest-listed "a listed miss that failed counts as a miss" -body {
    lrange [count::tcltest x.test $output {beta {a reason}}] 0 2
} -result {3 1 1}
test tcltest-listed-passed "a listed miss that did not fail counts as a failure" -body {
    set counts [count::tcltest x.test $output {gamma {a reason}}]
    list {*}[lrange $counts 0 2] [string match "*gamma did not fail*" [lindex $counts 3]]
} -result {2 3 0 1}
test tcltest-long-name "a miss is found by its short FAILED line only" -body {
    lrange [count::tcltest x.test $output {first {a reason}}] 0 2
} -result {2 3 0}
test tcltest-no-count "output without a count is one failure" -body {
    lrange [count::tcltest x.test "crashed\n" {beta {a reason}}] 0 2
} -result {0 1 0}

puts "runner: unittest counts"
test unittest-ok "a clean run counts its tests" -body {
    lrange [count::unittest "Ran 7 tests in 1.0s\n\nOK\n"] 0 2
} -result {7 0 0}
test unittest-expected "expected failures are listed misses" -body {
    lrange [count::unittest "Ran 7 tests in 1.0s\n\nOK (expected failures=2)\n"] 0 2
} -result {5 0 2}
test unittest-unexpected "an unexpected success fails, beside an expected failure" -body {
    lrange [count::unittest "Ran 7 tests in 1.0s\n\nFAILED (expected failures=1, unexpected successes=1)\n"] 0 2
} -result {5 1 1}
test unittest-failures "failures and errors fail" -body {
    lrange [count::unittest "Ran 7 tests in 1.0s\n\nFAILED (failures=2, errors=1)\n"] 0 2
} -result {4 3 0}
test unittest-lines-after "lines of the tests' own output after the verdict leave the count" -body {
    lrange [count::unittest "Ran 7 tests in 1.0s\n\nFAILED (failures=1)\ntest_strap: joining A and B\nOK\n"] 0 2
} -result {6 1 0}
test unittest-verdict-before-count "a verdict before the count is not taken" -body {
    lrange [count::unittest "OK\nRan 7 tests in 1.0s\n\ntest_strap: joining A and B\n"] 0 2
} -result {0 1 0}
test unittest-no-count "a run without a count is one failure" -body {
    lrange [count::unittest "Traceback\n"] 0 2
} -result {0 1 0}
test unittest-no-test "a run of no test is one failure" -body {
    lrange [count::unittest "Ran 0 tests in 0.0s\n\nOK\n"] 0 2
} -result {0 1 0}

puts "runner: the list of misses"
test misses-read "each line gives a file, a test and a reason" -body {
    count::misses [misses_file good "# comment\n\nx.test beta a reason here\ny.test gamma another\n"]
} -result {x.test {beta {a reason here}} y.test {gamma another}}
test misses-garbled "a line without a reason fails" -body {
    count::misses [misses_file short "x.test beta\n"]
} -returnCodes error -match glob -result "*short: line 1: not a test file, a test and a reason: 'x.test beta'"
test misses-twice "a test listed twice fails" -body {
    count::misses [misses_file twice "x.test beta one\nx.test beta two\n"]
} -returnCodes error -match glob -result "*twice: line 2: x.test beta is listed twice"
test misses-missing "a missing list fails" -body {
    count::misses [file join $scratch absent]
} -returnCodes error -match glob -result "*absent: no list of misses"

cleanupTests
