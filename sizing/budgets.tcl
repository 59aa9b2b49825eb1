# Divider budgets

source [file join [file dirname [file normalize [info script]]] tank.tcl]

namespace eval budgets {
    # Allowed pump-path dip at the chosen code, in hertz
    #
    # The specification's core_in row allows 4.56 to 5.04 GHz, so that
    # Z2 stays open at the 4.8 GHz pump and the pump path resonates.
    variable dip_band {4.56e9 5.04e9}

    # Least residue in dB, least drive ratio and greatest oxide voltage in volts
    variable residue_least 20.0
    variable drive_least 1.2
    variable oxide_most 1.65

    # Supply of the residue run, in volts
    variable residue_supply 1.2

    # Settle and window of the residue run, in seconds
    #
    # The window is 48 whole cycles of 2.4 GHz. The output tank's Q of
    # about 15 decays in about 2 ns, so 10 ns of settle leaves under 1 %.
    variable residue_settle 10e-9
    variable residue_window 20e-9

    # Longest ngspice run, in seconds
    variable time_limit 1200

    # ngspice log lines that fail a run, as regular expressions
    #
    # ngspice can print these and still end with status 0 and its
    # figures. A singular matrix, for one, ends in a transient operating
    # point that gives figures of a circuit with a floating node. An
    # interrupted simulation and "Too many iterations without
    # convergence" are left out, since ngspice prints both when a bench
    # stops at its own stop condition.
    variable failures {
        {^\s*Error\M}
        {[Ee]rror:}
        {(?i)singular matrix}
        {(?i)timestep too small}
        {(?i)simulation\(s\) aborted}
    }

    # Keys of a corner table and their defaults, empty where required
    variable corner_keys {name {} process {} vdd {} temp {} res typ cap typ}

    # Column formats of the budget table
    variable columns {%-10s %-16s %-11s %10s %-4s %-14s %8s %-5s}
}

# Error unless a file exists
proc budgets::need_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no $what"
    }
}

# Lines of a text file
proc budgets::read_lines {path} {
    return [split [ranger::read_text $path file] \n]
}

# Value of a limits-file key, a quoted string or a number
proc budgets::toml_value {path number text} {
    if {[regexp {^"([^"\\]*)"$} $text -> inner]} {
        return $inner
    }
    if {[string is double -strict $text]} {
        return $text
    }
    error "$path: line $number: value '$text' is neither a quoted string nor a number"
}

# Check one corner table and fill in its defaults
proc budgets::finish_corner {path number fields} {
    variable corner_keys
    foreach {key default} $corner_keys {
        if {![dict exists $fields $key]} {
            if {$default eq ""} {
                error "$path: corner table ending at line $number has no $key"
            }
            dict set fields $key $default
        }
    }
    set name [dict get $fields name]
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "$path: corner '$name': the name is not a plain word"
    }
    if {[dict get $fields process] ni {tt ss ff sf fs}} {
        error "$path: corner $name: process '[dict get $fields process]' is not tt, ss, ff, sf or fs"
    }
    foreach key {res cap} {
        if {[dict get $fields $key] ni {typ wcs bcs}} {
            error "$path: corner $name: $key '[dict get $fields $key]' is not typ, wcs or bcs"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $fields $key]]} {
            error "$path: corner $name: $key '[dict get $fields $key]' is not a number"
        }
    }
    if {[dict get $fields vdd] <= 0} {
        error "$path: corner $name: vdd [dict get $fields vdd] is not positive"
    }
    return $fields
}

# Read the locked corners of a limits file as a list of dicts
#
# Only the [[corner]] tables are read. Every line inside one must be a
# known key with a quoted string or a number, and each corner needs a
# name, process, vdd and temp. The res and cap corners default to typ.
proc budgets::read_corners {path} {
    variable corner_keys
    need_file $path "limits file"
    set corners {}
    set names {}
    set fields {}
    set inside 0
    set number 0
    foreach line [read_lines $path] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }

        # Close the open corner at any table header
        if {[string index $text 0] eq "\["} {
            if {$inside} {
                lappend corners [finish_corner $path $number $fields]
            }
            set inside [regexp {^\[\[\s*corner\s*\]\]\s*(#.*)?$} $text]
            if {!$inside && [regexp {^\[\[?\s*corner\M} $text]} {
                error "$path: line $number: garbled corner header '$text'"
            }
            set fields {}
            continue
        }
        if {!$inside} {
            continue
        }

        # Take one key of the corner
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*("[^"]*"|[^\s#]+)\s*(#.*)?$} $text -> key value]} {
            error "$path: line $number: not a key and a value: '$text'"
        }
        if {![dict exists $corner_keys $key]} {
            error "$path: line $number: unknown corner key '$key'"
        }
        if {[dict exists $fields $key]} {
            error "$path: line $number: corner key '$key' given twice"
        }
        dict set fields $key [toml_value $path $number $value]
    }
    if {$inside} {
        lappend corners [finish_corner $path $number $fields]
    }

    # Refuse an empty list and a name given twice
    if {[llength $corners] == 0} {
        error "$path: no \[\[corner\]\] table"
    }
    foreach corner $corners {
        set name [dict get $corner name]
        if {$name in $names} {
            error "$path: corner $name is given twice"
        }
        lappend names $name
    }
    return $corners
}

# Split a record line's figures into a dict of name and text
#
# A value runs to the next ", name=" or the end of the line, so that a
# value such as "(sigma 0.1, mean 2)" stays whole.
proc budgets::record_fields {body} {
    set starts [regexp -all -indices -inline {(?:^|,\s*)[A-Za-z_][A-Za-z0-9_]*=} $body]
    set fields [dict create]
    set count [llength $starts]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $starts $k] from to
        set stop [expr {$k + 1 < $count ? [lindex $starts $k+1 0] - 1 : [string length $body] - 1}]
        set name [string trimleft [string range $body $from $to-1] ", \t"]
        dict set fields $name [string trim [string range $body $to+1 $stop]]
    }
    return $fields
}

# Read named figures of one bench at one corner from a record of signoff sim
#
# The line is "BENCH CORNER: ..." at the locked supply and
# "BENCH CORNER vdd=V: ..." away from it. Each figure read must be one
# plain number, never a range a..b or a statistic in parentheses.
proc budgets::record_figures {path bench corner vdd names} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no record, so no [join $names {, }]"
    }
    set label [expr {$vdd eq "" ? "$bench $corner" : "$bench $corner vdd=$vdd"}]

    # Find the one line of the bench at the corner and supply
    set found {}
    foreach line [read_lines $path] {
        if {![regexp {^(\S+)\s+([A-Za-z0-9_]+)(?:\s+vdd=(\S+))?:\s*(.*)$} [string trim $line] -> name at supply body]} {
            continue
        }
        if {$name ne $bench || $at ne $corner} {
            continue
        }
        if {$vdd eq "" ? $supply ne "" : !([string is double -strict $supply] && abs($supply - $vdd) < 1e-9)} {
            continue
        }
        lappend found $body
    }
    if {[llength $found] == 0} {
        error "$path: no line '$label:', so no [join $names {, }]"
    }
    if {[llength $found] > 1} {
        error "$path: [llength $found] lines '$label:', so [join $names {, }] is ambiguous"
    }

    # Take each figure as one number
    set fields [record_fields [lindex $found 0]]
    set figures [dict create]
    foreach name $names {
        if {![dict exists $fields $name]} {
            error "$path: $label: no figure $name"
        }
        set text [dict get $fields $name]
        if {[string match *..* $text]} {
            error "$path: $label: $name '$text' is a range, not one figure"
        }
        if {[string match (* $text]} {
            error "$path: $label: $name '$text' is a statistic, not one figure"
        }
        if {![string is double -strict $text]} {
            error "$path: $label: $name '$text' is not a number"
        }
        dict set figures $name [expr {double($text)}]
    }
    return $figures
}

# Judge the trim of one corner from f_out and the dip at codes 0 to 7, in hertz
#
# The code nearest 2.4 GHz is taken, the lower on a tie. Its step is
# the mean distance to its neighbours' f_out, the one neighbour at code
# 0 or 7. It passes within half a step of 2.4 GHz with its dip in band.
proc budgets::judge_trim {peaks dips} {
    variable dip_band
    set target $sizing::f_out
    foreach list [list $peaks $dips] what {f_out dip} {
        if {[llength $list] != 8} {
            error "$what has [llength $list] codes, not 8"
        }
        foreach value $list {
            if {![string is double -strict $value]} {
                error "$what '$value' is not a number"
            }
        }
    }

    # Take the nearest code
    set chosen 0
    for {set code 1} {$code < 8} {incr code} {
        if {abs([lindex $peaks $code] - $target) < abs([lindex $peaks $chosen] - $target)} {
            set chosen $code
        }
    }

    # Take its step from its neighbours
    set frequency [lindex $peaks $chosen]
    set distances {}
    foreach code [list [expr {$chosen - 1}] [expr {$chosen + 1}]] {
        if {$code >= 0 && $code < 8} {
            lappend distances [expr {abs($frequency - [lindex $peaks $code])}]
        }
    }
    set step [expr {[tcl::mathop::+ {*}$distances] / [llength $distances]}]
    set offset [expr {$frequency - $target}]
    set half [expr {$step / 2.0}]
    set dip [lindex $dips $chosen]
    lassign $dip_band low high
    set on_target [expr {abs($offset) <= $half}]
    set in_band [expr {$dip >= $low && $dip <= $high}]
    return [dict create code $chosen f_out $frequency offset $offset step $step half_step $half \
        dip $dip on_target $on_target in_band $in_band \
        dip_margin [expr {min($dip - $low, $high - $dip)}] pass [expr {$on_target && $in_band}]]
}

# Judge a figure that must reach a least value
proc budgets::judge_least {value limit} {
    return [dict create figure $value margin [expr {$value - $limit}] pass [expr {$value >= $limit}]]
}

# Judge a figure that must stay within a greatest value
proc budgets::judge_most {value limit} {
    return [dict create figure $value margin [expr {$limit - $value}] pass [expr {$value <= $limit}]]
}

# Least residue over the phases, and over the corners, each as a pair
proc budgets::least_phase {residues} {
    return [sizing::worst $residues least]
}
proc budgets::worst_corner {residues} {
    return [sizing::worst $residues least]
}

# Residue in dB from the 2.4 and 4.8 GHz amplitudes at OUT
proc budgets::residue_db {fundamental second} {
    if {$fundamental <= 0 || $second <= 0} {
        error "OUT amplitudes $fundamental and $second V are not both positive"
    }
    return [expr {20.0 * log10($fundamental / $second)}]
}

# Folder of the kit's ngspice models
proc budgets::kit_models {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's models cannot be found"
    }
    set folder [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    need_file [file join $folder cornerMOSlv.lib] "MOS corner library"
    return $folder
}

# Deck lines that set a corner: supply, kit sections and temperature
proc budgets::corner_lines {corner vdd} {
    set models [kit_models]
    return [list \
        ".param vdd=$vdd" \
        ".lib [file join $models cornerMOSlv.lib] mos_[dict get $corner process]" \
        ".lib [file join $models cornerCAP.lib] cap_[dict get $corner cap]" \
        ".lib [file join $models cornerRES.lib] res_[dict get $corner res]" \
        ".temp [dict get $corner temp]"]
}

# Deck lines that scale the spirals' metal to the corner, as in benches/core.sp
#
# The probe is a capacitor of the deck, whose temperature is the
# circuit's. The operating point runs first, since a device's
# temperature reads -273.15 C before any analysis. Altering rscale of
# inductor2 scales every spiral, since no instance sets its own.
proc budgets::scale_lines {tag probe} {
    return [list \
        "op" \
        "let rscale = sheet_ratio * (1 + 3.6e-3 * (@${probe}\[temp\] - 27))" \
        "alterparam inductor2 rscale = \$&rscale" \
        "reset" \
        "echo \"$tag: spiral resistance scale \$&rscale\"" \
        "echo \"rscale = \$&rscale\"" \
        "destroy all"]
}

# Deck line that includes the spiral model, as signoff's spice include does
proc budgets::model_line {} {
    set path [file join [ranger::root] models inductor2.spice]
    need_file $path "spiral model"
    return ".include $path"
}

# Spiral sheet ratio from the kit's rppd sheet, as in benches/core.sp
proc budgets::sheet_line {} {
    return ".csparam sheet_ratio = {rsh_rppd < 250 ? 0.755 : (rsh_rppd > 270 ? 1.24 : 1)}"
}

# Deck of a bench at a corner, with the kit's models and the tile
#
# The header is what signoff puts in front of a bench deck: the supply,
# the corner's libraries and temperature, and the tile's netlist from a
# netlist folder. The deck's edits are pairs of exact text and its
# replacement, each of which must be found.
proc budgets::bench_deck {corner vdd deck netlists {edits {}}} {
    return [deck_with $corner $vdd $deck [list [file join $netlists pfd.spice]] $edits]
}

# Deck of a bench at a corner, with the kit's models and the named netlists
proc budgets::deck_with {corner vdd deck includes {edits {}}} {
    set path [file join [ranger::root] $deck]
    need_file $path "bench deck"
    set text [join [read_lines $path] \n]
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "$deck has no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    set lines [split $text \n]
    set header [corner_lines $corner $vdd]
    lappend header [model_line]
    foreach include $includes {
        need_file $include "netlist"
        lappend header ".include $include"
    }
    return [join [list [lindex $lines 0] {*}$header {*}[lrange $lines 1 end]] \n]
}

# Deck of the residue run of one corner, one output stage for each phase
#
# Each copy of output_stage sees its own ideal two-tone source at VARG
# and its own 50 fF load, so that one transient runs all phases. A
# phase is that of the 4.8 GHz tone against twice the 2.4 GHz one, each
# as A sin(w t + phase), as benches/divide.sp prints it.
proc budgets::residue_deck {corner low high phases} {
    variable residue_supply
    variable residue_settle
    variable residue_window
    set root [ranger::root]
    set start $residue_settle
    set stop [expr {$residue_settle + $residue_window}]
    set lines [list "* Output stage two-tone residue at corner [dict get $corner name], written by sizing/budgets.tcl"]
    lappend lines {*}[corner_lines $corner $residue_supply] [model_line]
    lappend lines ".include [file join $root netlists output_stage.spice]" ""
    lappend lines "Vdd vdd 0 {vdd}" "Vddo vddo 0 {vdd}"
    set index 0
    foreach phase $phases {
        lappend lines \
            "* Stage $index, relative phase $phase degrees" \
            "Vlow$index varg$index tone$index sin(0 $low 2.4g 0 0 0)" \
            "Vhigh$index tone$index 0 sin(0 $high 4.8g 0 0 $phase)" \
            "Xstage$index varg$index out$index vdd vddo 0 output_stage" \
            "Cload$index out$index 0 50f"
        incr index
    }
    lappend lines "" [sheet_line] "" ".control"
    lappend lines {*}[scale_lines residue cload0]
    lappend lines \
        "tran 4p $stop 0 4p" \
        "let phase = 2 * pi * 2.4e9 * time"
    for {set index 0} {$index < [llength $phases]} {incr index} {
        lappend lines \
            "meas tran mean$index avg v(out$index) from=$start to=$stop" \
            "let ac$index = v(out$index) - mean$index" \
            "let cos_$index = ac$index * cos(phase)" \
            "let sin_$index = ac$index * sin(phase)" \
            "let cos2_$index = ac$index * cos(2 * phase)" \
            "let sin2_$index = ac$index * sin(2 * phase)" \
            "meas tran c1_$index integ cos_$index from=$start to=$stop" \
            "meas tran s1_$index integ sin_$index from=$start to=$stop" \
            "meas tran c2_$index integ cos2_$index from=$start to=$stop" \
            "meas tran s2_$index integ sin2_$index from=$start to=$stop" \
            "let out_2g4_$index = 2 * sqrt(c1_$index^2 + s1_$index^2) / $residue_window" \
            "let out_4g8_$index = 2 * sqrt(c2_$index^2 + s2_$index^2) / $residue_window" \
            "echo \"out_2g4_stage$index = \$&out_2g4_$index\"" \
            "echo \"out_4g8_stage$index = \$&out_4g8_$index\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Deck that measures the capacitance at VARG at trim code 4, besides L3
#
# It holds what the tile puts at VARG other than L3: the varactor, the
# trim bank at code 4, the output stage's input and the varactor bias,
# and drives VARG with 1 V AC about 0 V DC, as L3 holds it in the tile.
proc budgets::varg_deck {corner} {
    set root [ranger::root]
    set lines [list "* Capacitance at VARG at trim code 4, written by sizing/budgets.tcl"]
    lappend lines {*}[corner_lines $corner 1.2] [model_line]
    foreach netlist {varactor_c3 trim_bank output_stage varactor_bias} {
        lappend lines ".include [file join $root netlists $netlist.spice]"
    }
    lappend lines "" \
        "Vdd vdd 0 {vdd}" \
        "Vddo vddo 0 {vdd}" \
        "Vgate varg 0 dc 0 ac 1" \
        "Vtrim2 trim2 0 {vdd}" \
        "Xvaractor varg vvar vvar 0 varactor_c3" \
        "Xtrim varg 0 0 trim2 0 trim_bank" \
        "Xoutput varg out vdd vddo 0 output_stage" \
        "Xbias vvar vdd 0 varactor_bias" \
        "Cload out 0 50f" \
        "" [sheet_line] "" ".control"
    lappend lines {*}[scale_lines varg cload] \
        "ac lin 1 2.4g 2.4g" \
        "let c3_farads = -imag(i(vgate)) / (2 * pi * 2.4e9)" \
        "print v(vvar)" \
        "echo \"c3_farads = \$&c3_farads\"" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# The first failure pattern that a line of an ngspice log matches, or nothing
proc budgets::log_failure {line} {
    variable failures
    foreach pattern $failures {
        if {[regexp $pattern $line]} {
            return $pattern
        }
    }
    return ""
}

# Run a deck with ngspice in a folder and return its printed "name = value" figures
#
# A non-zero exit, a time-out, a log line that matches one of the
# failures or a figure that is not a number fails the run.
proc budgets::run_deck {folder name deck expected} {
    global env
    variable time_limit
    file mkdir $folder
    file copy -force [file join [file dirname [kit_models]] .spiceinit] $folder
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle

    # Run with the kit named and one thread
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set began [clock milliseconds]
    set failed [catch {exec timeout $time_limit ngspice -b $name.sp > $log 2>@1} message options]
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    cd $here
    if {$failed} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code eq "124"} {
            error "ngspice ran past $time_limit s on $path, see $log"
        }
        error "ngspice failed on $path, see $log"
    }

    # Take the figures and refuse a failure line
    set figures [dict create seconds $seconds]
    foreach line [read_lines $log] {
        if {[log_failure $line] ne ""} {
            error "ngspice reported '[string trim $line]' on $path, see $log"
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    foreach key $expected {
        if {![dict exists $figures $key]} {
            error "ngspice printed no $key on $path, see $log"
        }
        if {![string is double -strict [dict get $figures $key]]} {
            error "ngspice printed $key = '[dict get $figures $key]' on $path, see $log"
        }
    }
    return $figures
}

# Run benches/core.sp at one corner and return f_out, the dips and the run time, in hertz
proc budgets::run_trim {folder corner} {
    set expected spiral_rscale
    for {set code 0} {$code < 8} {incr code} {
        lappend expected out_peak_ghz_code$code in_dip_ghz_code$code
    }
    set deck [bench_deck $corner [dict get $corner vdd] benches/core.sp [file join [ranger::root] netlists]]
    set figures [run_deck [file join $folder trim_[dict get $corner name]] core $deck $expected]
    set peaks {}
    set dips {}
    for {set code 0} {$code < 8} {incr code} {
        lappend peaks [expr {[dict get $figures out_peak_ghz_code$code] * 1e9}]
        lappend dips [expr {[dict get $figures in_dip_ghz_code$code] * 1e9}]
    }
    return [dict create peaks $peaks dips $dips rscale [dict get $figures spiral_rscale] seconds [dict get $figures seconds]]
}

# Run the residue of one corner and return each phase's residue and amplitudes
proc budgets::run_residue {folder corner low high phases} {
    set expected {}
    for {set index 0} {$index < [llength $phases]} {incr index} {
        lappend expected out_2g4_stage$index out_4g8_stage$index
    }
    set figures [run_deck [file join $folder residue_[dict get $corner name]] residue \
        [residue_deck $corner $low $high $phases] $expected]
    set residues [dict create]
    set amplitudes [dict create]
    set index 0
    foreach phase $phases {
        set fundamental [dict get $figures out_2g4_stage$index]
        set second [dict get $figures out_4g8_stage$index]
        dict set residues $phase [residue_db $fundamental $second]
        dict set amplitudes $phase [list $fundamental $second]
        incr index
    }
    return [dict create residues $residues amplitudes $amplitudes \
        rscale [dict get $figures rscale] seconds [dict get $figures seconds]]
}

# One row of the budget table, a pass of "error" for a budget that could not run
proc budgets::row {budget corner figure value unit limit margin pass} {
    variable columns
    set verdict [expr {$pass eq "error" ? "ERROR" : ($pass ? "pass" : "FAIL")}]
    return [string trimright [format [join $columns "  "] $budget $corner $figure $value $unit $limit $margin $verdict]]
}

# Text of the budget file
proc budgets::table {rows notes problems} {
    set lines [list \
        "# Generated by sizing/budgets.tcl; do not edit" \
        "# Budgets of the divider at the locked corners of signoff/pfd.limits.toml." \
        "# The margin is how far the figure lies inside its limit, negative when outside." \
        [string trimright [format [join $budgets::columns "  "] budget corner figure value unit limit margin pass]]]
    lappend lines {*}$rows
    foreach note $notes {
        lappend lines "# $note"
    }
    foreach problem $problems {
        lappend lines "# could not run: $problem"
    }
    return [join $lines \n]\n
}

# Run the four budgets, print them, write OUTDIR/budgets.txt and return whether all held
proc budgets::main {arguments} {
    variable residue_least
    variable drive_least
    variable oxide_most

    # Take the options
    set records runs
    set usage "usage: tclsh sizing/budgets.tcl ?-records FOLDER? OUTDIR"
    set rest {}
    for {set k 0} {$k < [llength $arguments]} {incr k} {
        set word [lindex $arguments $k]
        if {$word eq "-records"} {
            incr k
            if {$k >= [llength $arguments]} {
                error $usage
            }
            set records [lindex $arguments $k]
        } elseif {[string match -* $word]} {
            error "unknown option $word; $usage"
        } else {
            lappend rest $word
        }
    }
    if {[llength $rest] != 1} {
        error $usage
    }
    set out [file normalize [lindex $rest 0]]
    set root [ranger::root]
    if {[file pathtype $records] eq "relative"} {
        set records [file join $root $records]
    }
    file mkdir $out
    set runs [file join $out ngspice]

    # Read the locked corners
    set limits [file join $root signoff pfd.limits.toml]
    set corners [read_corners $limits]
    puts "budgets: [llength $corners] locked corners from signoff/pfd.limits.toml: [join [lmap corner $corners {dict get $corner name}] {, }]"
    puts "budgets: records from $records, ngspice runs in $runs"
    set rows {}
    set notes {}
    set problems {}
    set held 1

    # Check the four resonance conditions at trim code 4, typical corner
    puts "budgets: resonance conditions at trim code 4"
    if {[catch {
        set corner [lindex $corners 0]
        if {[dict get $corner name] ne "tt"} {
            error "the first locked corner is [dict get $corner name], not tt"
        }
        set figures [run_deck [file join $runs varg_tt] varg [varg_deck $corner] c3_farads]
        set c3 [dict get $figures c3_farads]
        set spirals [sizing::read_spirals [file join $root tests cases]]
        set values [sizing::size $spirals]
        set check [sizing::check $spirals $values $c3]
    } message]} {
        puts "budgets: conditions could not run: $message"
        lappend problems "conditions: $message"
        lappend rows [row conditions tt c3 - pF - - error]
        set held 0
    } else {
        puts [format "  C3 at VARG, code 4, tt: %.4f pF against %.4f pF needed" [expr {$c3 * 1e12}] [expr {[dict get $values c3_need] * 1e12}]]
        dict for {condition result} $check {
            set frequency [dict get $result frequency]
            set target [dict get $result target]
            if {$frequency eq ""} {
                puts "  condition $condition: no resonance found, FAIL"
                lappend rows [row conditions tt condition$condition - GHz - - 0]
                set held 0
                continue
            }
            set offset [expr {100.0 * [dict get $result offset]}]
            puts [format "  condition %s: %.4f GHz against %.1f GHz, %+.2f %%, %s" $condition \
                [expr {$frequency / 1e9}] [expr {$target / 1e9}] $offset [expr {[dict get $result pass] ? "pass" : "FAIL"}]]
            lappend rows [row conditions tt condition$condition [format %.4f [expr {$frequency / 1e9}]] GHz \
                [format "%.2f..%.2f" [expr {0.95 * $target / 1e9}] [expr {1.05 * $target / 1e9}]] \
                [format %.4f [expr {(0.05 * $target - abs($frequency - $target)) / 1e9}]] [dict get $result pass]]
            set held [expr {$held && [dict get $result pass]}]
        }
    }

    # Judge the trim at each corner
    puts "budgets: trim"
    foreach corner $corners {
        set name [dict get $corner name]
        if {[catch {
            set run [run_trim $runs $corner]
            set verdict [judge_trim [dict get $run peaks] [dict get $run dips]]
        } message]} {
            puts "budgets: trim $name could not run: $message"
            lappend problems "trim $name: $message"
            lappend rows [row trim $name f_out_err - MHz - - error] [row trim $name dip - GHz - - error]
            set held 0
            continue
        }
        puts [format "budgets: trim %s, %.1f s, spiral resistance scale %s" $name [dict get $run seconds] [dict get $run rscale]]
        for {set code 0} {$code < 8} {incr code} {
            puts [format "  code %d  f_out %.4f GHz  dip %.4f GHz" $code \
                [expr {[lindex [dict get $run peaks] $code] / 1e9}] [expr {[lindex [dict get $run dips] $code] / 1e9}]]
        }
        dict with verdict {
            puts [format "  chosen code %d, f_out %.4f GHz, error %+.1f MHz against half a step %.1f MHz, dip %.4f GHz, %s" \
                $code [expr {$f_out / 1e9}] [expr {$offset / 1e6}] [expr {$half_step / 1e6}] [expr {$dip / 1e9}] \
                [expr {$pass ? "pass" : "FAIL"}]]
            lappend rows [row trim $name f_out_err [format %+.1f [expr {$offset / 1e6}]] MHz \
                [format "|err|<=%.1f" [expr {$half_step / 1e6}]] [format %.1f [expr {($half_step - abs($offset)) / 1e6}]] $on_target]
            lappend rows [row trim $name dip [format %.4f [expr {$dip / 1e9}]] GHz 4.56..5.04 \
                [format %.4f [expr {$dip_margin / 1e9}]] $in_band]
        }
        set held [expr {$held && [dict get $verdict pass]}]
    }

    # Run the residue at each corner from the divide record
    puts "budgets: residue"
    set least [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        if {[catch {
            set path [file join $records divide.txt]
            set tones [record_figures $path divide $name "" {varg_2g4_v varg_4g8_v varg_phase_deg}]
            set low [dict get $tones varg_2g4_v]
            set high [dict get $tones varg_4g8_v]
            if {$low <= 0 || $high <= 0} {
                error "$path: divide $name: varg_2g4_v $low and varg_4g8_v $high are not both positive"
            }
            set recorded [dict get $tones varg_phase_deg]
            set run [run_residue $runs $corner $low $high [list $recorded]]
            lassign [least_phase [dict get $run residues]] phase residue
        } message]} {
            puts "budgets: residue $name could not run: $message"
            lappend problems "residue $name: $message"
            lappend rows [row residue $name least_db - dB - - error]
            set held 0
            continue
        }
        puts [format "budgets: residue %s, %.1f s, A1 %.4f V, A2 %.4f V at %.1f degrees, 20 log10(A1/A2) %.2f dB" \
            $name [dict get $run seconds] $low $high $recorded [sizing::decibels [expr {$low / $high}]]]
        dict for {each value} [dict get $run residues] {
            lassign [dict get $run amplitudes $each] fundamental second
            puts [format "  phase %6.1f  OUT %.4f V at 2.4 GHz, %.5f V at 4.8 GHz, residue %.2f dB" \
                $each $fundamental $second $value]
        }
        set verdict [judge_least $residue $residue_least]
        puts [format "  least at phase %.1f, %.2f dB, %s" $phase $residue [expr {[dict get $verdict pass] ? "pass" : "FAIL"}]]
        lappend rows [row residue $name least_db [format %.2f $residue] dB ">=$residue_least" \
            [format %.2f [dict get $verdict margin]] [dict get $verdict pass]]
        dict set least $name $residue
        set held [expr {$held && [dict get $verdict pass]}]
    }
    if {[dict size $least] > 0} {
        lassign [worst_corner $least] name residue
        lappend notes [format "least residue %.2f dB at %s" $residue $name]
        puts "budgets: [lindex $notes end]"
    }

    # Judge the drive and the oxide from their records
    foreach {budget file bench corner vdd figure sense limit unit} [list \
            drive threshold_ss_hot_1v14.txt threshold ss_hot 1.14 drive_ratio least $drive_least {} \
            oxide divide_ff_cold_1v26.txt divide ff_cold 1.26 oxide_v most $oxide_most V] {
        puts "budgets: $budget"
        set label "$corner vdd=$vdd"
        if {[catch {
            set value [dict get [record_figures [file join $records $file] $bench $corner $vdd $figure] $figure]
        } message]} {
            puts "budgets: $budget could not run: $message"
            lappend problems "$budget: $message"
            lappend rows [row $budget $label $figure - $unit - - error]
            set held 0
            continue
        }
        set verdict [judge_$sense $value $limit]
        set bound [expr {$sense eq "least" ? ">=$limit" : "<=$limit"}]
        puts [format "  %s %s = %s, limit %s, margin %.4f, %s" $label $figure $value $bound \
            [dict get $verdict margin] [expr {[dict get $verdict pass] ? "pass" : "FAIL"}]]
        lappend rows [row $budget $label $figure $value $unit $bound [format %.4f [dict get $verdict margin]] [dict get $verdict pass]]
        set held [expr {$held && [dict get $verdict pass]}]
    }

    # Write and print the table
    set text [table $rows $notes $problems]
    set path [file join $out budgets.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    puts "budgets: wrote $path"
    puts -nonewline $text
    if {$held} {
        puts "budgets: every budget holds"
    } else {
        puts "budgets: a budget failed or could not run"
    }
    return $held
}

# Run the script when called as a command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {budgets::main $argv} held]} {
        puts stderr "budgets: $held"
        exit 1
    }
    exit [expr {$held ? 0 : 1}]
}
