# Divider budget tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. sizing budgets.tcl]

set root [ranger::root]
set cases [file join $root tests cases budgets]
set records [file join $cases records]
set broken [file join $cases broken]
set scratch [file join $root build tests budgets]
file delete -force $scratch
file mkdir $scratch

# Locked corner of a name from signoff/pfd.limits.toml
proc locked {name} {
    foreach corner [budgets::read_corners [file join $::root signoff pfd.limits.toml]] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "signoff/pfd.limits.toml: no locked corner $name"
}

# F_out at codes 0 to 7 in GHz, around code 4 at an offset from 2.4 GHz
#
# Code 4's neighbours lie 10 MHz above and 40 MHz below it, or the
# other way round, so that its step is 25 MHz and half a step 12.5 MHz.
# The other codes keep 40 MHz apart.
proc peaks {offset_mhz {above 10} {below 40}} {
    set middle [expr {2.4e9 + $offset_mhz * 1e6}]
    set list [list [expr {$middle + ($above + 120) * 1e6}] [expr {$middle + ($above + 80) * 1e6}] \
        [expr {$middle + ($above + 40) * 1e6}] [expr {$middle + $above * 1e6}] $middle \
        [expr {$middle - $below * 1e6}] [expr {$middle - ($below + 40) * 1e6}] [expr {$middle - ($below + 80) * 1e6}]]
    return $list
}

# Dips at codes 0 to 7 in hertz, code 4 at a given value and the rest at 4.8 GHz
proc dips {code_four} {
    return [list 4.8e9 4.8e9 4.8e9 4.8e9 $code_four 4.8e9 4.8e9 4.8e9]
}

# Chosen code, error in MHz, half step in MHz and verdict of a trim
proc trim {peaks dips} {
    set verdict [budgets::judge_trim $peaks $dips]
    return [list [dict get $verdict code] [format %.1f [expr {[dict get $verdict offset] / 1e6}]] \
        [format %.1f [expr {[dict get $verdict half_step] / 1e6}]] [dict get $verdict pass]]
}

# Judge the trim just inside and just outside half a step, with the near neighbour above and below
puts "budgets: trim judgement"
test trim-inside-above "12.4 MHz high with half a step of 12.5 MHz passes" -body {
    trim [peaks 12.4] [dips 4.8e9]
} -result {4 12.4 12.5 1}
test trim-outside-above "12.6 MHz high with half a step of 12.5 MHz fails" -body {
    trim [peaks 12.6] [dips 4.8e9]
} -result {4 12.6 12.5 0}
test trim-inside-below "12.4 MHz low with the near neighbour below passes" -body {
    trim [peaks -12.4 40 10] [dips 4.8e9]
} -result {4 -12.4 12.5 1}
test trim-outside-below "12.6 MHz low with the near neighbour below fails" -body {
    trim [peaks -12.6 40 10] [dips 4.8e9]
} -result {4 -12.6 12.5 0}

# Judge the end code, whose step is the distance to its one neighbour
#
# The codes are 40 MHz apart and all above 2.4 GHz, so code 7 is
# nearest and half its step is 20 MHz.
test trim-end-inside "code 7 at 19.9 MHz high passes" -body {
    set list {}
    for {set code 0} {$code < 8} {incr code} {
        lappend list [expr {2.4199e9 + (7 - $code) * 40e6}]
    }
    trim $list [list 4.8e9 4.8e9 4.8e9 4.8e9 4.8e9 4.8e9 4.8e9 4.8e9]
} -result {7 19.9 20.0 1}
test trim-end-outside "code 7 at 20.1 MHz high fails" -body {
    set list {}
    for {set code 0} {$code < 8} {incr code} {
        lappend list [expr {2.4201e9 + (7 - $code) * 40e6}]
    }
    trim $list [list 4.8e9 4.8e9 4.8e9 4.8e9 4.8e9 4.8e9 4.8e9 4.8e9]
} -result {7 20.1 20.0 0}
# Judge code 1, whose step takes both neighbours, code 0 among them
#
# Code 0 lies 40 MHz above code 1 and code 2 10 MHz below it, or 10
# above and 40 below, so that the step is 25 MHz either way. A step from
# code 2 alone would give half a step of 5 MHz in the first case and
# 20 MHz in the second, and turn each verdict.
test trim-code-one-far-above "code 1 7 MHz low, code 0 40 MHz above and code 2 10 MHz below, passes" -body {
    trim {2.433e9 2.393e9 2.383e9 2.343e9 2.303e9 2.263e9 2.223e9 2.183e9} [dips 4.8e9]
} -result {1 -7.0 12.5 1}
test trim-code-one-near-above "code 1 13 MHz high, code 0 10 MHz above and code 2 40 MHz below, fails" -body {
    trim {2.423e9 2.413e9 2.373e9 2.333e9 2.293e9 2.253e9 2.213e9 2.173e9} [dips 4.8e9]
} -result {1 13.0 12.5 0}
test trim-tie "a tie between two codes takes the lower code" -body {
    lindex [trim {2.52e9 2.48e9 2.46e9 2.42e9 2.38e9 2.34e9 2.30e9 2.26e9} [dips 4.8e9]] 0
} -result 3

# Judge the chosen code's dip just inside and outside the band
puts "budgets: trim dip"
foreach {dip verdict} {4.5601e9 1 4.5599e9 0 5.0399e9 1 5.0401e9 0} {
    test trim-dip-$dip "a dip of [expr {$dip / 1e9}] GHz at the chosen code" -body {
        lindex [trim [peaks 0.0] [dips $dip]] 3
    } -result $verdict
}
test trim-dip-other-code "a dip out of band at another code than the chosen one passes" -body {
    lindex [trim [peaks 0.0] {4.0e9 4.8e9 4.8e9 4.8e9 4.8e9 4.8e9 4.8e9 5.5e9}] 3
} -result 1
test trim-short "seven codes fail" -body {
    budgets::judge_trim [lrange [peaks 0.0] 0 6] [dips 4.8e9]
} -returnCodes error -result "f_out has 7 codes, not 8"

# Pick the least residue over phases and corners, unequal values in both orders
puts "budgets: residue picks"
test residue-phase-rising "least phase among rising values" -body {
    budgets::least_phase {0 21.5 90 22.0 180 25.0 270 30.0}
} -result {0 21.5}
test residue-phase-falling "least phase among falling values" -body {
    budgets::least_phase {0 30.0 90 25.0 180 22.0 270 21.5}
} -result {270 21.5}
test residue-phase-middle "least phase in the middle" -body {
    budgets::least_phase {0 25.0 90 19.5 180 30.0 270 22.0}
} -result {90 19.5}
test residue-corner-rising "worst corner among rising values" -body {
    budgets::worst_corner {tt 24.0 ss_hot 26.5 ff_cold 28.0}
} -result {tt 24.0}
test residue-corner-falling "worst corner among falling values" -body {
    budgets::worst_corner {ff_cold 28.0 ss_hot 26.5 tt 24.0}
} -result {tt 24.0}
test residue-judge-inside "a residue of 20.01 dB passes" -body {
    dict get [budgets::judge_least 20.01 $budgets::residue_least] pass
} -result 1
test residue-judge-outside "a residue of 19.99 dB fails" -body {
    dict get [budgets::judge_least 19.99 $budgets::residue_least] pass
} -result 0
test residue-zero "an OUT amplitude of zero fails" -body {
    budgets::residue_db 0.2 0
} -returnCodes error -result "OUT amplitudes 0.2 and 0 V are not both positive"

# Judge the drive and the oxide just inside and just past their limits
puts "budgets: drive and oxide"
foreach {value verdict} {1.2001 1 1.2 1 1.1999 0} {
    test drive-$value "a drive ratio of $value" -body {
        dict get [budgets::judge_least $value $budgets::drive_least] pass
    } -result $verdict
}
foreach {value verdict} {1.6499 1 1.65 1 1.6501 0} {
    test oxide-$value "an oxide voltage of $value V" -body {
        dict get [budgets::judge_most $value $budgets::oxide_most] pass
    } -result $verdict
}

# Read figures from the records
puts "budgets: records"
test record-tones "the tt line gives both VARG tones" -body {
    budgets::record_figures [file join $records divide.txt] divide tt "" {varg_2g4_v varg_4g8_v}
} -result {varg_2g4_v 0.353912 varg_4g8_v 0.241723}
test record-drive "the threshold record gives the drive ratio at 1.14 V" -body {
    budgets::record_figures [file join $records threshold_ss_hot_1v14.txt] threshold ss_hot 1.14 drive_ratio
} -result {drive_ratio 1.41}
test record-oxide "the ff_cold record gives the oxide voltage at 1.26 V" -body {
    budgets::record_figures [file join $records divide_ff_cold_1v26.txt] divide ff_cold 1.26 oxide_v
} -result {oxide_v 1.3422}
test record-wrong-supply "a line at 1.26 V does not stand for the locked supply" -body {
    budgets::record_figures [file join $records divide_ff_cold_1v26.txt] divide ff_cold "" oxide_v
} -returnCodes error -match glob -result "*divide_ff_cold_1v26.txt: no line 'divide ff_cold:', so no oxide_v"
test record-missing "a missing record fails" -body {
    budgets::record_figures [file join $records absent.txt] divide tt "" varg_2g4_v
} -returnCodes error -match glob -result "*records/absent.txt: no record, so no varg_2g4_v"
test record-no-corner "a missing corner line fails" -body {
    budgets::record_figures [file join $broken no_corner.txt] divide ss_hot "" {varg_2g4_v varg_4g8_v}
} -returnCodes error -match glob -result "*no_corner.txt: no line 'divide ss_hot:', so no varg_2g4_v, varg_4g8_v"
test record-no-figure "a missing figure fails" -body {
    budgets::record_figures [file join $broken no_figure.txt] divide tt "" {varg_2g4_v varg_4g8_v}
} -returnCodes error -match glob -result "*no_figure.txt: divide tt: no figure varg_4g8_v"
test record-garbled "a garbled figure fails" -body {
    budgets::record_figures [file join $broken garbled_figure.txt] divide tt "" {varg_2g4_v varg_4g8_v}
} -returnCodes error -match glob -result "*garbled_figure.txt: divide tt: varg_4g8_v '0,241723' is not a number"
test record-range "a range fails" -body {
    budgets::record_figures [file join $broken range.txt] divide tt "" {varg_2g4_v varg_4g8_v}
} -returnCodes error -match glob -result "*range.txt: divide tt: varg_2g4_v '0.3501..0.3539' is a range, not one figure"
test record-sigma "a statistic fails" -body {
    budgets::record_figures [file join $broken sigma.txt] divide tt "" {varg_2g4_v varg_4g8_v}
} -returnCodes error -match glob -result "*sigma.txt: divide tt: varg_2g4_v '(sigma 0.012, mean 0.3539)' is a statistic, not one figure"
test record-twice "a corner line given twice fails" -body {
    budgets::record_figures [file join $broken twice.txt] divide tt "" varg_2g4_v
} -returnCodes error -match glob -result "*twice.txt: 2 lines 'divide tt:', so varg_2g4_v is ambiguous"
test record-range-unread "a range in a figure that is not read is left alone" -body {
    budgets::record_figures [file join $broken range.txt] divide tt "" oxide_v
} -result {oxide_v 1.2803}

# Read the locked corners, and refuse garbled limits files
puts "budgets: corner reader"
test corners-locked "the limits file gives five corners with their kit sections" -body {
    lmap corner [budgets::read_corners [file join $root signoff pfd.limits.toml]] {
        dict with corner {}
        list $name $process $res $cap $temp $vdd
    }
} -result {{tt tt typ typ 27 1.2} {ss_cold ss wcs wcs -40 1.2} {ss_hot ss wcs wcs 85 1.2} {ff_cold ff bcs bcs -40 1.2} {ff_hot ff bcs bcs 85 1.2}}
test corners-garbled "a corner line without an equals sign fails" -body {
    budgets::read_corners [file join $broken garbled_corner.toml]
} -returnCodes error -match glob -result "*garbled_corner.toml: line 14: not a key and a value: 'temp 85'"
test corners-no-temp "a corner without temp fails" -body {
    budgets::read_corners [file join $broken no_temp.toml]
} -returnCodes error -match glob -result "*no_temp.toml: corner table ending at line 9 has no temp"
test corners-unquoted "an unquoted process fails" -body {
    budgets::read_corners [file join $broken unquoted_corner.toml]
} -returnCodes error -match glob -result "*unquoted_corner.toml: line 4: value 'tt' is neither a quoted string nor a number"
test corners-missing "a missing limits file fails" -body {
    budgets::read_corners [file join $broken absent.toml]
} -returnCodes error -match glob -result "*absent.toml: no limits file"
test corners-no-kit "a kit root without the models fails" -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
    set failed [catch {budgets::kit_models} message]
    set env(PDK_ROOT) $saved
    list $failed [string match "*nokit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib: no MOS corner library" $message]
} -result {1 1}

# Judge ngspice log lines, its failures against the notes of a clean run
#
# The timestep line is put together from the format strings of the
# ngspice-45 binary. A singular matrix can follow other text on its
# line, since ngspice's standard error joins its standard output
# unbuffered in the log. A bench that stops at its own condition prints
# the interrupted simulation and the iterations line, which pass.
puts "budgets: ngspice log lines"
foreach {name line verdict} {
    singular     {Warning: singular matrix:  check node 1}                                      1
    joined       { Reference value :  0.00000e+00Warning: singular matrix:  check node 1}       1
    error        {Error: unknown subckt: xrbias p_rbias 0 0 res_rbias}                          1
    op-failed    {Error: Transient op failed, timestep too small}                               1
    timestep     {doAnalyses: TRAN:  Timestep too small; trouble with node "out"}              1
    aborted      {tran simulation(s) aborted}                                                   1
    gmin         {Note: Starting dynamic gmin stepping}                                         0
    gmin-done    {Note: Dynamic gmin stepping completed}                                        0
    polyfit      {ft_polyfit @ 47291 failed}                                                    0
    stopped      {tran simulation interrupted}                                                  0
    stop-iterate {doAnalyses: Too many iterations without convergence}                          0
    figure       {c3_farads = 9.79227E-13}                                                      0
} {
    test log-$name "the log line '$line'" -body {
        expr {[budgets::log_failure $line] ne ""}
    } -result $verdict
}

# Refuse a run whose operating point meets a singular matrix
#
# Node b holds only a capacitor to ground, so the operating point finds
# a singular matrix, and ngspice goes on through the transient
# operating point to end with status 0 and its figure.
puts "budgets: a singular matrix in a real run"
test runner-singular "a deck with a floating node fails on its singular matrix" -body {
    set deck [join {"* Floating node" "V1 a 0 1" "R1 a 0 1k" "C1 b 0 1p"
        ".control" "op" "echo \"x = 1\"" ".endc" ".end"} \n]
    budgets::run_deck [file join $scratch singular] singular $deck x
} -returnCodes error -match glob -result "ngspice reported 'Warning: singular matrix:  check node b' on *singular.sp, see *singular.log"

# Fail every budget that cannot run, without starting ngspice
#
# The kit root names the made-up nokit, so the conditions, trim and
# residue runs fail before ngspice starts, and the broken folder holds
# no drive or oxide record. That is one conditions row, two trim rows
# and one residue row at each of five corners, and the drive and oxide
# rows, 18 in all.
puts "budgets: budgets that cannot run"
test main-cannot-run "a missing kit and missing records fail every budget" -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
    set failed [catch {budgets::main [list -records $broken [file join $scratch main]]} held]
    set env(PDK_ROOT) $saved
    set handle [open [file join $scratch main budgets.txt]]
    set text [read $handle]
    close $handle
    list $failed $held [string match "# Generated by sizing/budgets.tcl; do not edit*" $text] \
        [regexp -all -line {ERROR$} $text] [regexp -all -line {^(conditions|trim|residue|drive|oxide) .*pass$} $text] \
        [string match "*drive: *threshold_ss_hot_1v14.txt: no record, so no drive_ratio*" $text]
} -result {0 0 1 18 0 1}

# Name the missing kit in each run that cannot start
#
# With the committed records, the conditions run at tt, the trim at
# five corners and the residue at five corners each stop on the kit's
# MOS corner library, 11 reasons in all.
test main-cannot-run-kit "each run that cannot start names the missing MOS corner library" -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
    set failed [catch {budgets::main [list -records $records [file join $scratch kit]]} held]
    set env(PDK_ROOT) $saved
    set handle [open [file join $scratch kit budgets.txt]]
    set text [read $handle]
    close $handle
    set reasons [regexp -all -inline -line {^# could not run: (?:conditions|trim|residue)\M.*$} $text]
    list $failed $held [llength $reasons] \
        [llength [lsearch -all -glob $reasons "*nokit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib: no MOS corner library"]]
} -result {0 0 11 11}

# Compare a residue run at tt with the hand estimate of the output tank
#
# Equation (7) of the divider paper gives F from QL and QC at 2.4 GHz.
# QL is Lout's series branch, X over R, from its model. QC is Cout's
# plate against the 55 mOhm in series that the kit's cap_cmim holds.
# A linear M3 would give a residue of 20 log10(F) + 20 log10(A1/A2).
#
# M3 conducts on part of each cycle, so the 2.4 GHz tone makes a
# 4.8 GHz drain current of its own, which adds to or cancels that of
# the 4.8 GHz tone as the phase turns. For a transconductance that
# switches fully on and off, that current is 4/(3 pi) of the 2.4 GHz
# one, so the least residue over the phases can lie up to
# 20 log10(1 + 4/(3 pi) A1/A2) below the linear figure, and no higher
# than it. The band adds 1 dB both ways for the tank's centre, which
# the 50 fF load and M3's drain move from 2.4 GHz.
proc hand_estimate {low high} {
    global env root
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

    # Take QL from Lout's series branch
    set frequency 2.4e9
    set spiral [sizing::read_spiral [file join $root tests cases spiral_lout.geom]]
    set feed [sizing::capacitor [dict get $spiral cfeed] $frequency]
    set branch [sizing::invert [sizing::add [sizing::series_admittance $spiral $frequency] \
        [list 0.0 [expr {-[lindex $feed 1]}]]]]
    lassign $branch resistance reactance
    set ql [expr {$reactance / $resistance}]

    # Take QC from Cout's plate and the kit's series resistance
    set handle [open [file join $root netlists cap_cout.spice]]
    set text [read $handle]
    close $handle
    if {![regexp {cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $text -> width length] || $width != $length} {
        error "netlists/cap_cout.spice: no square cap_cmim plate"
    }
    set handle [open [file join $models capacitors_mod.lib]]
    set text [read $handle]
    close $handle
    if {![regexp {\nR1\s+PLUS\s+1\s+r=([0-9.]+)m\s} $text -> milliohm]} {
        error "capacitors_mod.lib: no series resistor in cap_cmim"
    }
    set capacitance [sizing::plate [sizing::read_mim $models] $width]
    set qc [expr {1.0 / ([sizing::omega $frequency] * $capacitance * $milliohm * 1e-3)}]

    # Combine
    set f_db [sizing::decibels [sizing::suppression $ql $qc]]
    set linear [expr {$f_db + [sizing::decibels [expr {$low / $high}]]}]
    set lowest [expr {$linear - [sizing::decibels [expr {1.0 + 4.0 / (3.0 * acos(-1)) * $low / $high}]]}]
    return [dict create ql $ql qc $qc f_db $f_db linear $linear lowest $lowest]
}

# Run the VARG deck at tt, which must run clean and meet condition 4
puts "budgets: VARG deck at tt"
test varg-tt "the VARG deck at tt runs clean and C3 meets condition 4" -body {
    puts "    running the VARG deck at tt in $scratch"
    set figures [budgets::run_deck [file join $scratch varg_tt] varg [budgets::varg_deck [locked tt]] c3_farads]
    set c3 [dict get $figures c3_farads]
    set spirals [sizing::read_spirals [file join $root tests cases]]
    set result [dict get [sizing::check $spirals [sizing::size $spirals] $c3] 4]
    puts [format "    C3 %.4f pF, condition 4 at %.4f GHz" [expr {$c3 * 1e12}] [expr {[dict get $result frequency] / 1e9}]]
    dict get $result pass
} -result 1

# Run the trim at tt, which must find a peak and a dip at each of the eight codes
puts "budgets: trim run at tt"
test trim-tt "the trim run at tt finds eight peaks and eight dips and holds" -body {
    puts "    running benches/core.sp at tt in $scratch"
    set run [budgets::run_trim $scratch [locked tt]]
    set verdict [budgets::judge_trim [dict get $run peaks] [dict get $run dips]]
    puts [format "    chosen code %d, f_out %.4f GHz, %.1f s" [dict get $verdict code] \
        [expr {[dict get $verdict f_out] / 1e9}] [dict get $run seconds]]
    list [llength [dict get $run peaks]] [llength [dict get $run dips]] [dict get $verdict pass]
} -result {8 8 1}

puts "budgets: residue run at tt"
test hand-residue "the residue at tt lies within the band of the hand estimate" -body {
    set tones [budgets::record_figures [file join $records divide.txt] divide tt "" {varg_2g4_v varg_4g8_v}]
    set low [dict get $tones varg_2g4_v]
    set high [dict get $tones varg_4g8_v]
    set hand [hand_estimate $low $high]
    set corner [lindex [budgets::read_corners [file join $root signoff pfd.limits.toml]] 0]
    if {[dict get $corner name] ne "tt"} {
        error "the first locked corner is [dict get $corner name], not tt"
    }
    puts "    running the output stage at tt in $scratch"
    set run [budgets::run_residue $scratch $corner $low $high {0 90 180 270}]
    lassign [budgets::least_phase [dict get $run residues]] phase least
    dict with hand {}
    puts [format "    QL %.2f, QC %.1f, F %.2f dB, linear %.2f dB, band %.2f to %.2f dB" \
        $ql $qc $f_db $linear [expr {$lowest - 1.0}] [expr {$linear + 1.0}]]
    puts [format "    bench least %.2f dB at phase %.0f, run %.1f s" $least $phase [dict get $run seconds]]
    expr {$least >= $lowest - 1.0 && $least <= $linear + 1.0}
} -result 1

cleanupTests
