# Spiral netlist for signoff

source [file join [file dirname [file normalize [info script]]] ranger.tcl]

namespace eval assemble {
    # Ports of a spiral cell, in the schematic's order
    variable ports {LA LB VSS}

    # Nets that Magic merges through the turns of the full cell
    variable leads {LA LB}
}

# Read the one subcircuit of a flat netlist that Magic wrote
#
# The result holds the subcircuit's name, its ports and its elements,
# each as the list of its words. Comments go, continuation lines join
# the line they continue, and any other control line stops the step,
# since it would be lost from the netlist written here.
proc assemble::read_netlist {path} {
    set text [ranger::read_text $path "extracted netlist"]

    # Join the lines without comments
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {(;|\s\$).*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path: line $number: a continuation line with no line to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # Take the subcircuit and its elements
    set name ""
    set ports {}
    set elements {}
    set inside 0
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                error "$path: line $number: a second .subckt, in a netlist that must be flat"
            }
            if {[llength $words] < 2} {
                error "$path: line $number: .subckt without a name"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$keyword eq ".ends"} {
            if {!$inside} {
                error "$path: line $number: .ends outside a .subckt"
            }
            set inside 0
        } elseif {$keyword eq ".end"} {
            continue
        } elseif {[string index $keyword 0] eq "."} {
            error "$path: line $number: '[lindex $words 0]' is not read here"
        } elseif {!$inside} {
            error "$path: line $number: element [lindex $words 0] outside the .subckt"
        } elseif {[llength $words] < 3 || ![regexp {^[A-Za-z]} $keyword]} {
            error "$path: line $number: not an element with two nodes: '$line'"
        } else {
            lappend elements $words
        }
    }
    if {$name eq ""} {
        error "$path: no .subckt in the netlist"
    }
    if {$inside} {
        error "$path: .subckt $name has no .ends"
    }
    return [dict create name $name ports $ports elements $elements]
}

# Whether two node names are one net, as SPICE reads them
proc assemble::same {one other} {
    return [string equal -nocase $one $other]
}

# Capacitance between LA or LB and VSS, in farad
#
# A capacitor's value is its fourth word. Any capacitor whose value
# does not read stops the step, wherever it lies.
proc assemble::lead_capacitance {path netlist} {
    variable leads
    set total 0.0
    foreach words [dict get $netlist elements] {
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4 || [catch {ranger::spice_number [lindex $words 3]} value]} {
            error "$path: capacitor [lindex $words 0]: no value in '[join $words]'"
        }
        lassign $words element one other
        foreach lead $leads {
            if {([same $one $lead] && [same $other VSS]) || ([same $one VSS] && [same $other $lead])} {
                set total [expr {$total + $value}]
            }
        }
    }
    return $total
}

# A length in micrometres as an instance parameter
proc assemble::micrometres {value} {
    set text [string trimright [string trimright [format %.4f $value] 0] .]
    return ${text}u
}

# The inductor2 instance of a spiral, from its geometry file
#
# The drawn inner diameter is the spiral family's, and nr_r is the
# drawn count of turns. The turns' capacitance is switched off, since
# the netlist carries Magic's capacitance.
proc assemble::instance {path} {
    variable ports
    set geometry [ranger::geometry::read $path]
    if {[dict get $geometry family] ne "spiral"} {
        error "$path: family: '[dict get $geometry family]' is not a spiral"
    }
    dict with geometry {}
    set inner [ranger::spiral::inner_diameter $outer $width $spacing $turns]
    return [format "XL1 %s inductor2 w=%s s=%s d=%s nr_r=%s cturns=0" [join $ports] \
        [micrometres $width] [micrometres $spacing] [micrometres $inner] [format %g $turns]]
}

# Write a spiral's netlist for signoff's extracted key
#
# The turns' capacitance is Magic's capacitance of the full cell
# between its merged LA and LB net and VSS, less what the cut copy keeps
# between the leads and VSS, which stays in the netlist as Magic
# extracted it. It goes in as two equal capacitors, from LA and from LB
# to VSS, so that the netlist holds the full cell's capacitance once.
proc assemble::write {geometry_file full cut target} {
    variable ports
    set name [file rootname [file tail $geometry_file]]

    # Read both extractions and hold them to the cell
    set instance [instance $geometry_file]
    set full_cell [read_netlist $full]
    set cut_copy [read_netlist $cut]
    foreach {path netlist} [list $full $full_cell $cut $cut_copy] {
        if {![same [dict get $netlist name] $name]} {
            error "$path: .subckt [dict get $netlist name] where the cell is $name"
        }
    }
    set found [lsort -dictionary [string toupper [dict get $cut_copy ports]]]
    if {$found ne [lsort -dictionary $ports]} {
        error "$cut: ports '[dict get $cut_copy ports]', not [join $ports {, }]"
    }

    # Refuse a name that the cut copy already uses
    set names [list XL1 CLA CLB]
    foreach words [dict get $cut_copy elements] {
        if {[lsearch -nocase $names [lindex $words 0]] >= 0} {
            error "$cut: element [lindex $words 0] has a name that this step writes"
        }
    }

    # Take the turns' capacitance
    set total [lead_capacitance $full $full_cell]
    if {$total <= 0} {
        error "$full: no capacitance between LA or LB and VSS"
    }
    set kept [lead_capacitance $cut $cut_copy]
    set turns [expr {$total - $kept}]
    if {$turns <= 0} {
        error "$cut: the leads hold [format %.4g [expr {$kept * 1e15}]] fF,\
            not less than the full cell's [format %.4g [expr {$total * 1e15}]] fF"
    }
    set half [format %.7gf [expr {$turns / 2 * 1e15}]]
    puts [format "assemble: %s: full cell %.2f fF, cut copy's leads %.2f fF, turns %.2f fF" \
        $name [expr {$total * 1e15}] [expr {$kept * 1e15}] [expr {$turns * 1e15}]]

    # Write the netlist
    set lines [list \
        "* $name extracted with its inductor2 device" \
        "*" \
        "* Generated by lib/assemble.tcl from [file tail $geometry_file] and Magic's" \
        "* extractions of the cell and of its copy without turns; do not edit" \
        "" \
        ".subckt $name [join $ports]" \
        $instance \
        "CLA LA VSS $half" \
        "CLB LB VSS $half"]
    foreach words [dict get $cut_copy elements] {
        lappend lines [join $words]
    }
    lappend lines ".ends $name"
    file mkdir [file dirname $target]
    set handle [open $target w]
    puts $handle [join $lines \n]
    close $handle
    puts "assemble: $name: [llength [dict get $cut_copy elements]] elements of the cut copy, written to $target"
}

# Run the step when called as a command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh lib/assemble.tcl GEOMETRY FULL_NETLIST CUT_NETLIST TARGET"
        exit 1
    }
    if {[catch {assemble::write {*}$argv} message]} {
        puts stderr "assemble: $message"
        exit 1
    }
}
