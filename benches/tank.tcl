# Output tank resonance at a corner

source [file join [file dirname [file normalize [info script]]] .. sizing budgets.tcl]

namespace eval tank {
    # Sweep of the AC run, in hertz, points a decade
    variable start 1e9
    variable stop 3e10
    variable points 2000

    # Frequency of the drain's capacitance, well below the resonance
    variable probe 1e9

    # Run of M3's gate bias that gives VBG at each corner and supply
    variable bias_record runs/gate_bias.txt
}

# VBG of a corner and supply, from the first table of the gate bias run
#
# The table's rows are corner, vdd and vbg_v first, and a comment line
# after them ends the table, since the run's file goes on with a study
# of an older design. A missing corner, a garbled row or a second row
# for the same corner and supply fails.
proc tank::gate_bias {path corner vdd} {
    set text [ranger::read_text $path "gate bias run"]
    set found {}
    set rows 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "#"} {
            if {$rows} {
                break
            }
            continue
        }
        if {$line eq "" || [string match "corner *" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 3 || ![string is double -strict [lindex $words 1]]
                || ![string is double -strict [lindex $words 2]]} {
            error "$path: line $number: not a row of corner, vdd and vbg_v: '$line'"
        }
        incr rows
        lassign $words name supply vbg
        if {$name eq $corner && abs($supply - $vdd) < 1e-6} {
            if {[llength $found]} {
                error "$path: line $number: a second row for $corner at $vdd V"
            }
            set found $vbg
        }
    }
    if {![llength $found]} {
        error "$path: no row for $corner at $vdd V"
    }
    return $found
}

# Deck of the AC run into the drain of a netlist's tank_lout
#
# LA sits at vdd, an AC ground, and the gate at VBG. A unit AC current
# into D gives Z at D. A second copy of M3 alone, its drain at vdd with
# a unit AC voltage, gives the drain's capacitance at the same bias.
proc tank::deck {header netlist vbg} {
    variable start
    variable stop
    variable points
    variable probe
    return [join [list \
        "* Output tank resonance" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        "Xdut vddo d g 0 tank_lout" \
        "Vddo vddo 0 dc {vdd}" \
        "Vg g 0 dc $vbg" \
        "Iin 0 d dc 0 ac 1" \
        "XM3 d3 g 0 0 sg13_lv_nmos w=16u l=0.13u ng=8" \
        "Vd3 d3 0 dc {vdd} ac 1" \
        ".control" \
        "ac dec $points $start $stop" \
        "wrdata tank.txt mag(v(d))" \
        "ac lin 1 $probe $probe" \
        "let drain = -imag(i(vd3)) / (2 * pi * $probe)" \
        "print drain" \
        ".endc" \
        ".end"] \n]
}

# Run the deck in a folder and return the resonance in hertz and the drain's capacitance in farad
proc tank::run {folder header netlist vbg} {
    file delete [file join $folder tank.txt]
    set figures [budgets::run_deck $folder tank [deck $header $netlist $vbg] {drain}]
    return [list [peak [file join $folder tank.txt]] [dict get $figures drain]]
}

# Frequency of the largest |Z| in a sweep that ngspice wrote, in hertz
#
# The peak is refined by a parabola through the three points round the
# largest one, in log frequency. A peak at either end of the sweep has
# no resonance inside it and fails, as does a garbled row.
proc tank::peak {path} {
    set rows [split [string trim [ranger::read_text $path "AC sweep"]] \n]
    set table {}
    set number 0
    foreach row $rows {
        incr number
        if {[catch {llength $row} count] || $count != 2
                || ![string is double -strict [lindex $row 0]] || ![string is double -strict [lindex $row 1]]} {
            error "$path: line $number: not a frequency and a magnitude: '$row'"
        }
        lappend table $row
    }
    if {[llength $table] < 3} {
        error "$path: [llength $table] rows, too few for a peak"
    }
    set best 0
    for {set index 1} {$index < [llength $table]} {incr index} {
        if {[lindex $table $index 1] > [lindex $table $best 1]} {
            set best $index
        }
    }
    if {$best == 0 || $best == [llength $table] - 1} {
        error "$path: |Z| is largest at [lindex $table $best 0] Hz, an end of the sweep"
    }
    lassign [lindex $table [expr {$best - 1}]] f0 z0
    lassign [lindex $table $best] f1 z1
    lassign [lindex $table [expr {$best + 1}]] f2 z2
    set x0 [expr {log($f0)}]
    set x1 [expr {log($f1)}]
    set x2 [expr {log($f2)}]
    set bend [expr {$z0 - 2.0 * $z1 + $z2}]
    set shift [expr {$bend == 0 ? 0.0 : 0.5 * ($z0 - $z2) / $bend}]
    return [expr {exp($x1 + $shift * ($x2 - $x0) / 2.0)}]
}

# Run the bench at signoff's corner on the extracted netlist and the schematic
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [ranger::root]
    if {[catch {
        foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_CORNER SIGNOFF_VDD} {
            if {![info exists env($name)]} {
                error "$name is not set"
            }
        }
        set vbg [tank::gate_bias [file join $root $tank::bias_record] $env(SIGNOFF_CORNER) $env(SIGNOFF_VDD)]
        puts "tank: VBG $vbg V at $env(SIGNOFF_CORNER), vdd $env(SIGNOFF_VDD) V"
        set results [dict create]
        foreach {kind netlist} [list extracted $env(SIGNOFF_NETLIST) schematic [file join $root netlists tank_lout.spice]] {
            puts "tank: running the $kind netlist $netlist"
            dict set results $kind [tank::run [file join $env(SIGNOFF_DIR) $kind] $env(SIGNOFF_HEADER) $netlist $vbg]
        }
    } message]} {
        puts stderr "tank: $message"
        exit 1
    }

    # Print the figures
    lassign [dict get $results extracted] extracted drain
    lassign [dict get $results schematic] schematic -
    puts [format "resonance_ghz = %.5g" [expr {$extracted / 1e9}]]
    puts [format "resonance_schematic_ghz = %.5g" [expr {$schematic / 1e9}]]
    puts [format "resonance_difference_pct = %.4g" [expr {100.0 * abs($extracted - $schematic) / $schematic}]]
    puts [format "drain_ff = %.4g" [expr {$drain * 1e15}]]
}
