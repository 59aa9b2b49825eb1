# Study script tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. runs study.tcl]

# Build a divide figure table from corner, vout_dbv and trim_code triples
proc divide_table {triples} {
    set figures [dict create]
    foreach {corner output code} $triples {
        dict set figures $corner [dict create vout_dbv $output trim_code $code]
    }
    return $figures
}

puts "study: reading signoff sim output"
set sample [join {
    "crossings: signoff sim signoff/crossings.toml divide --corner sf,fs"
    "divide sf: out_mean=1.1994..1.1999, vout_dbv=-11.411, trim_code=3"
    "divide fs: vout_dbv=-9.2931, trim_code=3"
    "divide fs mismatch: power_mw=6.027..6.2174(sigma 0.0946), trim_code=3"
    "row output, met on the schematic: -11.411 dBV (at least -30) at sf; 2 values from -11.411 to -9.2931"
} \n]

test sim-figures "each corner's figures by name" -body {
    set figures [study::sim_figures divide $sample {sf fs}]
    list [dict get $figures sf vout_dbv] [dict get $figures fs vout_dbv] [dict get $figures sf out_mean]
} -result {-11.411 -9.2931 1.1994..1.1999}
test sim-figures-missing "a corner without its line stops the study" -body {
    study::sim_figures divide $sample {sf ff_hot_wcs}
} -returnCodes error -result "signoff sim printed no line for divide at ff_hot_wcs"
test sim-figures-other-bench "another bench's lines are not taken" -body {
    study::sim_figures core $sample {sf}
} -returnCodes error -result "signoff sim printed no line for core at sf"
test sim-misses-none "a met row is no miss" -body {
    study::sim_misses $sample
} -result {}
test sim-misses-one "a row line that is not met is a miss" -body {
    study::sim_misses "$sample\nrow residue, missed on the schematic: 19.9 dB (at least 20) at ff_cold_wcs"
} -result {{row residue, missed on the schematic: 19.9 dB (at least 20) at ff_cold_wcs}}

puts "study: the crossings where division is weakest"
test weakest-lowest-first "the lower output first" -body {
    study::weakest [divide_table {a -20.5 4 b -20.4 4 c -10 2}] {a b c}
} -result {a c}
test weakest-lowest-second "the lower output second" -body {
    study::weakest [divide_table {a -20.4 4 b -20.5 4 c -10 2}] {a b c}
} -result {b c}
test weakest-farthest-first "the code farthest from 4 first, besides the lowest output" -body {
    study::weakest [divide_table {a -10 1 b -12 3 c -11 4}] {a b c}
} -result {b a}
test weakest-farthest-second "the code farthest from 4 second" -body {
    study::weakest [divide_table {a -12 3 b -10 7 c -11 4}] {a b c}
} -result {a b}
test weakest-farthest-both-sides "codes 2 and 6 lie equally far from 4" -body {
    study::weakest [divide_table {a -12 3 b -10 6 c -11 2}] {a b c}
} -result {a b c}
test weakest-lowest-and-farthest "one crossing both lowest and farthest, listed once" -body {
    study::weakest [divide_table {a -12 2 b -10 3}] {a b}
} -result {a}
test weakest-missing "a crossing without trim_code stops the choice" -body {
    study::weakest [dict create a [dict create vout_dbv -12]] {a}
} -returnCodes error -result "no trim_code at a"
test weakest-garbled "a garbled output stops the choice" -body {
    study::weakest [divide_table {a -12 3 b -1x2 3}] {a b}
} -returnCodes error -result "vout_dbv at b is not a number: -1x2"
test weakest-nan "an output of nan stops the choice" -body {
    study::weakest [divide_table {a -12 3 b nan 3}] {a b}
} -returnCodes error -result "vout_dbv at b is not a number: nan"

cleanupTests
