# Trim code choice of the threshold bench

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]

set root [ranger::root]
set scratch [file join $root build tests threshold]
file delete -force $scratch
file mkdir $scratch

# Take a block of a bench deck, from a comment line to the end of an echo
proc deck_block {deck first_text last_text} {
    set text [ranger::read_text [file join $::root benches $deck] "bench deck"]
    set first [string first $first_text $text]
    set last [string first $last_text $text]
    if {$first < 0 || $last < $first} {
        error "benches/$deck has no block from '$first_text' to '$last_text'"
    }
    set end [string first \n $text $last]
    return [string range $text $first $end]
}

# Take the choice from a deck, from its first comment to its echo
proc choice_block {{deck threshold.sp}} {
    return [deck_block $deck "* Find the longest run of dividing codes" "echo \"scan: chosen code"]
}

# Run the choice on a list of verdicts for codes 0 to 7 in ngspice
#
# The deck holds one resistor and runs its operating point, since
# ngspice in batch mode reports an error for a deck with no analysis.
# Returns the chosen code and the length of its run.
proc choose {verdicts {name case} {bench threshold.sp}} {
    set deck [join [list "* Trim code choice" "V1 node 0 1" "R1 node 0 1" ".control" "op" \
        "compose divides values $verdicts" [choice_block $bench] ".endc" ".end"] \n]
    set path [file join $::scratch $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set status [catch {exec ngspice -b $path 2>@1} output]
    if {![regexp {scan: chosen code (\S+) from a run of (\S+), (\S+) codes divide} $output -> code length count]} {
        error "no choice in ngspice's output: [string range $output 0 200]"
    }
    if {[regexp {Error} $output]} {
        error "ngspice reported an error: [string range $output 0 200]"
    }
    return [list $code $length $count]
}

puts "threshold: the choice of the trim code"
test all "all eight codes divide: the upper middle 4 is nearer code 4" -body {
    choose {1 1 1 1 1 1 1 1} all
} -result {4 8 8}
test upper-end-missing "codes 0 to 6 divide: the middle is 3" -body {
    choose {1 1 1 1 1 1 1 0} upper
} -result {3 7 7}
test none "no code divides: code 4 is held with a run of 0" -body {
    choose {0 0 0 0 0 0 0 0} none
} -result {4 0 0}
test tie "two runs of 3: the lower run is taken" -body {
    choose {1 1 1 0 0 1 1 1} tie
} -result {1 3 6}
test longer-last "a run of 2 then a run of 3: the longer, later run" -body {
    choose {1 1 0 0 0 1 1 1} longer_last
} -result {6 3 5}
test longer-first "a run of 3 then a run of 2: the longer, earlier run" -body {
    choose {1 1 1 0 0 0 1 1} longer_first
} -result {1 3 5}
test even-below "a run of 2 and 3: 3 is nearer code 4" -body {
    choose {0 0 1 1 0 0 0 0} even_below
} -result {3 2 2}
test even-above "a run of 5 and 6: 5 is nearer code 4" -body {
    choose {0 0 0 0 0 1 1 0} even_above
} -result {5 2 2}
test even-across "a run of 3 and 4: 4 itself" -body {
    choose {0 0 0 1 1 0 0 0} even_across
} -result {4 2 2}
test even-four "a run of 1 to 4: the middles 2 and 3, and 3 is nearer" -body {
    choose {0 1 1 1 1 0 0 0} even_four
} -result {3 4 4}
test single-top "code 7 alone" -body {
    choose {0 0 0 0 0 0 0 1} single_top
} -result {7 1 1}
test short-input "seven verdicts leave no run and no dividing code, so that division reads 0" -body {
    choose {1 1 1 1 1 1 1} short
} -result {4 0 0}
test long-input "nine verdicts leave no run" -body {
    choose {1 1 1 1 1 1 1 1 1} long
} -result {4 0 0}

cleanupTests
