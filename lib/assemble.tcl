# Netlist of a cell with spirals, for signoff

source [file join [file dirname [file normalize [info script]]] ranger.tcl]

namespace eval assemble {
    # Labels that lib/cut.py puts on each spiral's shield and turns
    variable shield_label spiral_shield_
    variable turns_label spiral_turns_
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

# Capacitance on a net to every other net, in farad
#
# A capacitor's value is its fourth word. Any capacitor whose value
# does not read stops the step, wherever it lies. A capacitor between
# two of the given nets is not counted.
proc assemble::net_capacitance {path netlist nets} {
    set total 0.0
    foreach words [dict get $netlist elements] {
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4 || [catch {ranger::spice_number [lindex $words 3]} value]} {
            error "$path: capacitor [lindex $words 0]: no value in '[join $words]'"
        }
        lassign $words element one other
        set ends [expr {[lsearch -nocase $nets $one] >= 0}]
        incr ends [expr {[lsearch -nocase $nets $other] >= 0}]
        if {$ends == 1} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# Nodes of a netlist, its ports and every element's nodes
#
# An element's nodes are its words after the name that are neither a
# parameter nor its last word, the model or value.
proc assemble::nodes {netlist} {
    set found [dict get $netlist ports]
    foreach words [dict get $netlist elements] {
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                lappend positional $word
            }
        }
        lappend found {*}[lrange $positional 0 end-1]
    }
    return [lsort -unique -dictionary $found]
}

# Read the spirals that a cell's drawing recorded
#
# Each line names a spiral's geometry file from the project root, the
# nets of its LA and LB leads and its IND box.
proc assemble::read_spirals {path} {
    set text [ranger::read_text $path "spiral record"]
    set spirals {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 7} {
            error "$path: line $number: [llength $words] words, not a geometry file, two lead nets and an IND box"
        }
        lassign $words geometry la lb
        lappend spirals [dict create geometry $geometry la $la lb $lb]
    }
    if {![llength $spirals]} {
        error "$path: no spiral recorded"
    }
    return $spirals
}

# Names that Magic gave to one net, from the equivalences of a .ext file
#
# The result maps each name that a node, port, substrate or equivalence
# line gives to the list of all names of its net.
proc assemble::read_names {path} {
    set text [ranger::read_text $path "Magic extraction file"]
    set parent [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^(node|port|substrate)\s+"([^"]*)"} $line -> kind name]} {
            if {![dict exists $parent $name]} {
                dict set parent $name $name
            }
        } elseif {[regexp {^equiv\s+"([^"]*)"\s+"([^"]*)"\s*$} $line -> one other]} {
            foreach name [list $one $other] {
                if {![dict exists $parent $name]} {
                    dict set parent $name $name
                }
            }
            dict set parent [root_name $parent $other] [root_name $parent $one]
        } elseif {[string match equiv* $line]} {
            error "$path: line $number: garbled equivalence '$line'"
        }
    }
    if {![dict size $parent]} {
        error "$path: no node in the Magic extraction file"
    }
    set groups [dict create]
    dict for {name -} $parent {
        dict lappend groups [root_name $parent $name] $name
    }
    set names [dict create]
    dict for {root members} $groups {
        foreach name $members {
            dict set names $name $members
        }
    }
    return $names
}

# Root of a name in the equivalences
proc assemble::root_name {parent name} {
    while {[dict get $parent $name] ne $name} {
        set name [dict get $parent $name]
    }
    return $name
}

# Substrate net of a .ext file
proc assemble::substrate {path} {
    set text [ranger::read_text $path "Magic extraction file"]
    if {![regexp -line {^substrate\s+"([^"]*)"} $text -> name]} {
        error "$path: no substrate line"
    }
    return $name
}

# The net that a label of the cut copy lies on, as its netlist names it
#
# The netlist names a net by one of its names, so the result is the one
# name of the label's net that the netlist uses. A label that the .ext
# file does not know gives an empty result.
proc assemble::labelled_net {names nodes label cut} {
    if {![dict exists $names $label]} {
        return ""
    }
    set used {}
    foreach name [dict get $names $label] {
        if {[lsearch -nocase $nodes $name] >= 0} {
            lappend used $name
        }
    }
    if {[llength $used] != 1} {
        error "$cut: the net of $label appears as [llength $used] nets of the netlist ([join $used {, }]), not one"
    }
    return [lindex $used 0]
}

# A length in micrometres as an instance parameter
proc assemble::micrometres {value} {
    set text [string trimright [string trimright [format %.4f $value] 0] .]
    return ${text}u
}

# The inductor2 parameters of a spiral, from its geometry file
#
# The drawn inner diameter is the spiral family's, and nr_r is the
# drawn count of turns. The turns' capacitance is switched off, since
# the netlist carries Magic's capacitance.
proc assemble::parameters {path} {
    set geometry [ranger::geometry::read $path]
    if {[dict get $geometry family] ne "spiral"} {
        error "$path: family: '[dict get $geometry family]' is not a spiral"
    }
    dict with geometry {}
    set inner [ranger::spiral::inner_diameter $outer $width $spacing $turns]
    return [format "w=%s s=%s d=%s nr_r=%s cturns=0" \
        [micrometres $width] [micrometres $spacing] [micrometres $inner] [format %g $turns]]
}

# Write a cell's netlist for signoff's extracted key
#
# The netlist is the cut copy's extraction with one inductor2 for each
# recorded spiral. A cell without a spiral record comes out as Magic
# extracted it. Each instance joins the spiral's LA and LB nets and
# the net of its shield, the third terminal of inductor2, which is VSS
# when the shield is tied. A spiral with no shield gets the substrate's
# net there instead. The turns' capacitance is all that Magic finds on
# the spiral's turn metal in the turns copy, and it goes in as two equal
# capacitors from LA and from LB to the shield's net.
proc assemble::write {record cut cut_names turns target} {
    variable shield_label
    variable turns_label
    set name [file rootname [file tail $target]]

    # Copy the extraction of a cell that places no spiral unchanged
    if {![file exists $record]} {
        read_netlist $cut
        file mkdir [file dirname $target]
        file copy -force $cut $target
        puts "assemble: $name: no spiral record, so Magic's netlist is copied unchanged to $target"
        return
    }
    set spirals [read_spirals $record]

    # Read both extractions and hold them to the cell
    set cut_copy [read_netlist $cut]
    set turn_copy [read_netlist $turns]
    foreach {path netlist} [list $cut $cut_copy $turns $turn_copy] {
        if {![same [dict get $netlist name] $name]} {
            error "$path: .subckt [dict get $netlist name] where the cell is $name"
        }
    }
    set names [read_names $cut_names]
    set cut_nodes [nodes $cut_copy]

    # Keep the cut copy's ports less the step's own labels
    set ports {}
    foreach port [dict get $cut_copy ports] {
        if {![string match -nocase $shield_label* $port]} {
            lappend ports $port
        }
    }

    # Refuse a name that the cut copy already uses
    set written {}
    for {set number 1} {$number <= [llength $spirals]} {incr number} {
        lappend written XL$number CL${number}A CL${number}B
    }
    foreach words [dict get $cut_copy elements] {
        if {[lsearch -nocase $written [lindex $words 0]] >= 0} {
            error "$cut: element [lindex $words 0] has a name that this step writes"
        }
    }

    # Write each spiral's instance and its turns' capacitance
    set lines {}
    set number 0
    foreach spiral $spirals {
        incr number
        dict with spiral {}
        set path [file join [ranger::root] $geometry]
        set parameters [parameters $path]
        foreach lead [list $la $lb] {
            if {[lsearch -nocase $cut_nodes $lead] < 0} {
                error "$cut: no net $lead, the lead of spiral $number ($geometry)"
            }
        }

        # Take the shield's net, or the substrate's where there is no shield
        set shield [labelled_net $names $cut_nodes $shield_label$number $cut]
        if {$shield eq ""} {
            set shield [substrate $cut_names]
            puts "assemble: $name: spiral $number ($geometry) has no shield label, so its third terminal is the substrate's net $shield"
        }

        # Take the turns' capacitance
        set capacitance [net_capacitance $turns $turn_copy [list $turns_label$number]]
        if {$capacitance <= 0} {
            error "$turns: no capacitance on $turns_label$number, the turns of spiral $number ($geometry)"
        }
        set half [format %.7gf [expr {$capacitance / 2 * 1e15}]]
        puts [format "assemble: %s: spiral %d (%s) from %s and %s, shield on %s, turns %.2f fF" \
            $name $number $geometry $la $lb $shield [expr {$capacitance * 1e15}]]
        lappend lines "XL$number $la $lb $shield inductor2 $parameters" \
            "CL${number}A $la $shield $half" \
            "CL${number}B $lb $shield $half"
    }

    # Write the netlist
    set header [list \
        "* $name extracted with its inductor2 devices" \
        "*" \
        "* Generated by lib/assemble.tcl from the spiral record and Magic's" \
        "* extractions of the cell's copy without turns and of its turns; do not edit" \
        "" \
        ".subckt $name [join $ports]"]
    foreach words [dict get $cut_copy elements] {
        lappend lines [join $words]
    }
    lappend lines ".ends $name"
    file mkdir [file dirname $target]
    set handle [open $target w]
    puts $handle [join [concat $header $lines] \n]
    close $handle
    puts "assemble: $name: [llength $spirals] spirals and [llength [dict get $cut_copy elements]] elements of the cut copy, written to $target"
}

# Run the step when called as a command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh lib/assemble.tcl SPIRAL_RECORD CUT_NETLIST CUT_EXT TURNS_NETLIST TARGET"
        exit 1
    }
    if {[catch {assemble::write {*}$argv} message]} {
        puts stderr "assemble: $message"
        exit 1
    }
}
