# Study runs of the divider outside sign-off

source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]

namespace eval study {
    # Corner libraries of each locked corner: MOS, resistor, capacitor, temperature
    variable corners {
        tt      {mos_tt res_typ cap_typ 27}
        ss_cold {mos_ss res_wcs cap_wcs -40}
        ss_hot  {mos_ss res_wcs cap_wcs 85}
        ff_cold {mos_ff res_bcs cap_bcs -40}
        ff_hot  {mos_ff res_bcs cap_bcs 85}
    }
}

# Copy the netlists and the spiral models into a run folder
#
# A study may then edit its copy of a netlist without touching the
# project's.
proc study::folder {name} {
    global env
    set run [file join [ranger::root] build study $name]
    file delete -force $run
    file mkdir $run
    foreach part {netlists models} {
        file copy [file join [ranger::root] $part] [file join $run $part]
    }
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    file copy [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    return $run
}

# Edit one netlist of a run folder by an exact replacement
proc study::edit {run netlist old new} {
    set path [file join $run netlists $netlist]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string first $old $text] < 0} {
        error "$netlist has no '$old'"
    }
    set handle [open $path w]
    puts -nonewline $handle [string map [list $old $new] $text]
    close $handle
}

# Run a bench deck at a corner in a run folder, with the kit's models
#
# The header is what signoff puts in front of a deck: the corner
# libraries, the temperature, the supply and the tile's netlist. Returns
# ngspice's output.
proc study::run {run deck corner {vdd 1.2} {edits {}}} {
    global env
    variable corners
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set env(PDK_ROOT) $pdk_root
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    lassign [dict get $corners $corner] mos res cap temperature
    set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]

    # Read the deck and make its edits
    set handle [open [file join [ranger::root] $deck]]
    set text [read $handle]
    close $handle
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "$deck has no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    set lines [split $text \n]

    # Put the header after the title line
    set header [list \
        ".lib [file join $models cornerMOSlv.lib] $mos" \
        ".lib [file join $models cornerRES.lib] $res" \
        ".lib [file join $models cornerCAP.lib] $cap" \
        ".temp $temperature" \
        ".param vdd=$vdd" \
        ".include netlists/pfd.spice"]
    set handle [open [file join $run deck.sp] w]
    puts $handle [join [list [lindex $lines 0] {*}$header {*}[lrange $lines 1 end]] \n]
    close $handle

    # Run it in the folder
    puts "study: running $deck at $corner, vdd $vdd, in $run"
    set here [pwd]
    cd $run
    set failed [catch {exec ngspice -b deck.sp >& run.log}]
    cd $here
    set handle [open [file join $run run.log]]
    set output [read $handle]
    close $handle
    if {$failed} {
        error "ngspice failed, see [file join $run run.log]"
    }
    return $output
}

# Take the value printed as "name = number"
proc study::figure {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $output -> value]
            || ![string is double -strict $value]} {
        error "no figure $name in the run's output"
    }
    return $value
}
