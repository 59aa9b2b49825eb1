# Trim controller tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]

set root [ranger::root]
set scratch [file join $root build tests controller]
file delete -force $scratch
file mkdir $scratch
set source [file join $root controller trim_controller.v]
set library [file join $root build controller trim_controller.so]

# Name the cases of the Icarus testbench, in the order it runs them
set cases {
    all_divide only_0 only_7 equal_runs even_below even_above none residue_only
    leftover_dropped leftover_only slow_start two_over one_over one_under two_under
    reset_mid_scan
}

# Compile and run the testbench in Icarus
#
# Returns its output, or an error that names the step that failed.
proc icarus_run {} {
    set image [file join $::scratch test.vvp]
    if {[catch {exec iverilog -g2012 -Wall -o $image $::source \
            [file join $::root tests controller trim_controller_test.v] 2>@1} output]} {
        error "iverilog failed: $output"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "vvp failed: $output"
    }
    return $output
}

# Take one case's line from the testbench's output
proc case_line {output name} {
    if {![regexp -line "^case $name: (\\S+), (.*)$" $output -> verdict details]} {
        error "the testbench printed no line for case $name"
    }
    return [list $verdict $details]
}

puts "controller: running the Icarus testbench"
set icarus_output ""
set icarus_error ""
if {[catch icarus_run icarus_output]} {
    set icarus_error $icarus_output
    set icarus_output ""
}
puts $icarus_output

test icarus-runs "the testbench compiles and runs" -body {
    set icarus_error
} -result ""

foreach name $cases {
    test case-$name "testbench case $name" -body {
        lassign [case_line $icarus_output $name] verdict details
        if {$verdict ne "pass"} {
            error "$verdict: $details"
        }
        set verdict
    } -result pass
}

test case-count "the testbench ran exactly the listed cases" -body {
    llength [regexp -all -inline -line {^case \S+:} $icarus_output]
} -result [llength $cases]

# Hold the benches' counts to the controller's parameters
puts "controller: the benches' counts"
proc verilog_parameter {name} {
    set text [ranger::read_text $::source "controller source"]
    if {![regexp "parameter integer $name = (\\d+)" $text -> value]} {
        error "controller/trim_controller.v has no parameter $name"
    }
    return $value
}
proc bench_count {deck name} {
    set text [ranger::read_text [file join $::root benches $deck] "bench deck"]
    if {![regexp -line "^let $name = (\\d+)$" $text -> value]} {
        error "benches/$deck has no count $name"
    }
    return $value
}
test counts "divide.sp's settle and window equal SETTLE and WINDOW" -body {
    list [expr {[bench_count divide.sp settle] == [verilog_parameter SETTLE]}] \
        [expr {[bench_count divide.sp window] == [verilog_parameter WINDOW]}]
} -result {1 1}
test threshold-counts "threshold.sp's scan, which stands in for the controller, uses the same counts" -body {
    list [expr {[bench_count threshold.sp settle] == [verilog_parameter SETTLE]}] \
        [expr {[bench_count threshold.sp window] == [verilog_parameter WINDOW]}]
} -result {1 1}

# Run the Verilator library in ngspice with a model of OUT
#
# OUT is a 1 mV tone at 2.4 GHz that a behavioural source gives only at
# the codes in divide_codes. The deck holds no tile. It checks the
# library, the order of its ports and the bridges' sub-millivolt
# thresholds, and prints the code, DONE and FAIL after the run.
proc cosim {name divide_codes} {
    set conditions {}
    foreach code $divide_codes {
        set bits {}
        foreach bit {0 1 2} {
            set level [expr {($code >> $bit) & 1 ? "> 0.6" : "< 0.6"}]
            lappend bits "v(trim$bit) $level"
        }
        lappend conditions "([join $bits { && }])"
    }
    if {$conditions eq ""} {
        set conditions 0
    }
    set lines [list "* Controller run $name" \
        "Vclk clk 0 pulse(0 1.2 0 20p 20p 84.17p 208.33p)" \
        "Vreset reset 0 pwl(0 1.2 0.83n 1.2 0.85n 0)" \
        "Bout sense 0 v = ([join $conditions { || }]) ? 1m * sin(2 * pi * 2.4e9 * time) : 0" \
        "Apump \[clk reset\] \[pump_logic reset_logic\] logic_in" \
        "Aout \[sense\] \[out_logic\] sense_in" \
        ".model logic_in adc_bridge in_low=0.5 in_high=0.7" \
        ".model sense_in adc_bridge in_low=-0.2m in_high=0.2m" \
        "Acontroller \[pump_logic out_logic reset_logic\] \[trim0_logic trim1_logic trim2_logic done_logic fail_logic\] controller" \
        ".model controller d_cosim simulation=\"$::library\" delay=10p" \
        "Atrim \[trim0_logic trim1_logic trim2_logic done_logic fail_logic\] \[trim0 trim1 trim2 done fail\] logic_out" \
        ".model logic_out dac_bridge out_low=0 out_high=1.2 t_rise=20p t_fall=20p" \
        "Rtrim0 trim0 0 1meg" "Rtrim1 trim1 0 1meg" "Rtrim2 trim2 0 1meg" "Rdone done 0 1meg" "Rfail fail 0 1meg" \
        ".control" \
        "stop when v(done) > 0.6" \
        "tran 10p 1000n 0 10p" \
        "let last = length(time) - 1" \
        "let code = (v(trim0)\[last\] gt 0.6) + 2 * (v(trim1)\[last\] gt 0.6) + 4 * (v(trim2)\[last\] gt 0.6)" \
        "let done_seen = v(done)\[last\] gt 0.6" \
        "let fail_seen = v(fail)\[last\] gt 0.6" \
        "let cycles = time\[last\] * 4.8e9" \
        "echo \"cosim: code \$&code done \$&done_seen fail \$&fail_seen after \$&cycles cycles\"" \
        ".endc" ".end"]
    set deck [file join $::scratch $name.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set here [pwd]
    cd $::scratch
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {[regexp -line {^.*[Ee]rror.*$} $output line]} {
        error "ngspice reported an error: $line"
    }
    if {![regexp {cosim: code (\S+) done (\S+) fail (\S+) after (\S+) cycles} $output -> code done fail cycles]} {
        error "no result in ngspice's output: [string range $output end-400 end]"
    }
    puts "controller: cosim $name: code $code, done $done, fail $fail after $cycles pump cycles"
    return [list $code $done $fail]
}

puts "controller: the Verilator library in ngspice"
test cosim-library "make built the Verilator library" -body {
    file exists $library
} -result 1
test cosim-code-6 "OUT divides at code 6 alone: the controller takes 6" -body {
    cosim code_6 {6}
} -result {6 1 0}
test cosim-codes-1-2 "OUT divides at codes 1 and 2: the controller takes 2, nearer code 4" -body {
    cosim codes_1_2 {1 2}
} -result {2 1 0}
test cosim-none "OUT is quiet at every code: FAIL with code 4 held" -body {
    cosim none {}
} -result {4 1 1}

cleanupTests
