# Netlists against the sizing output

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib ranger.tcl]

set root [ranger::root]
set scratch [file join $root build tests netlists]
file delete -force $scratch
file mkdir $scratch

# Read the .param lines of a sizes file into a dict
proc read_sizes {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sizes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path: $name is '$value', not a number"
            }
            dict set sizes $name $value
        } elseif {[regexp {^\.param} $line]} {
            error "$path: cannot read '$line'"
        }
    }
    return $sizes
}

# Read the MIM plates of a capacitor netlist as a list of sides in um
proc read_plates {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sides {}
    foreach line [split $text \n] {
        if {![string match -nocase X* $line] || ![string match *cap_cmim* $line]} {
            continue
        }
        if {![regexp {\sw=([0-9.]+)u\s+l=([0-9.]+)u\s*$} $line -> width length]} {
            error "$path: cannot read the plate in '$line'"
        }
        if {$width != $length} {
            error "$path: the plate in '$line' is not square"
        }
        lappend sides $width
    }
    if {[llength $sides] == 0} {
        error "$path: no cap_cmim plate"
    }
    return $sides
}

# Compare a capacitor netlist with its sized side and plate count
proc compare {sizes name path} {
    set sides [read_plates $path]
    set side [dict get $sizes ${name}_side_um]
    set plates [dict get $sizes ${name}_plates]
    if {[llength $sides] != $plates} {
        return "$name has [llength $sides] plates, the sizing [format %.0f $plates]"
    }
    foreach drawn $sides {
        if {abs($drawn - $side) > 1e-6} {
            return "$name has a side of $drawn um, the sizing $side um"
        }
    }
    return ok
}

# Write a file in the scratch folder
proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set sizes [read_sizes [file join $root sizing out sizes.spice]]

puts "netlists: capacitors against sizing/out/sizes.spice"
foreach {name cell} {c1 cap_c1 c2 cap_c2 cdc1 cap_cdc1 cout cap_cout cdc2 cap_cdc2 cvbg cap_vbg bypass cap_bypass} {
    test size-$name "netlists/$cell.spice has the sized plates of $name" -body {
        compare $sizes $name [file join $root netlists $cell.spice]
    } -result ok
}

# Compare a capacitor cell's geometry file with its sized plates
proc compare_geometry {sizes name path} {
    set geometry [ranger::geometry::read $path]
    set side [dict get $sizes ${name}_side_um]
    set plates [dict get $sizes ${name}_plates]
    set units [expr {[dict get $geometry rows] * [dict get $geometry columns]}]
    if {$units != $plates} {
        return "$name is drawn as $units units, the sizing [format %.0f $plates]"
    }
    foreach key {unit_width unit_length} {
        if {abs([dict get $geometry $key] - $side) > 1e-6} {
            return "$name has a $key of [dict get $geometry $key] um, the sizing $side um"
        }
    }
    return ok
}

puts "netlists: capacitor cells' geometry files against sizing/out/sizes.spice"
foreach {name cell} {c1 cap_c1 c2 cap_c2 cdc1 cap_cdc1 cout cap_cout cdc2 cap_cdc2 cvbg cap_vbg bypass cap_bypass} {
    test geometry-$name "tests/cases/$cell.geom has the sized plates of $name" -body {
        compare_geometry $sizes $name [file join $root tests cases $cell.geom]
    } -result ok
}
test geometry-units "a cell of three units where four are sized is found" -body {
    set path [write_file cap_three.geom "family cap\nunit_width 71.16\nunit_length 71.16\nrows 1\ncolumns 3\n"]
    compare_geometry $sizes bypass $path
} -result "bypass is drawn as 3 units, the sizing 4"
test geometry-side "a unit 5 nm short is found" -body {
    set path [write_file cap_short.geom "family cap\nunit_width 8.105\nunit_length 8.11\nrows 1\ncolumns 1\n"]
    compare_geometry $sizes cdc2 $path
} -result "cdc2 has a unit_width of 8.105 um, the sizing 8.110 um"

# Read the rppd bars of a resistor netlist as width, length and count
proc read_bars {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set bars {}
    foreach line [split $text \n] {
        if {![string match -nocase X* $line] || ![string match *rppd* $line]} {
            continue
        }
        if {![regexp {\srppd\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s+b=0\s*$} $line -> width length]} {
            error "$path: cannot read the bar in '$line'"
        }
        lappend bars [list $width $length]
    }
    if {[llength $bars] == 0} {
        error "$path: no rppd bar"
    }
    return $bars
}

# Compare a resistor netlist with its sized bars
proc compare_bars {sizes name path} {
    set bars [read_bars $path]
    set segments [dict get $sizes ${name}_segments]
    if {[llength $bars] != $segments} {
        return "$name has [llength $bars] bars, the sizing [format %.0f $segments]"
    }
    foreach bar $bars {
        lassign $bar width length
        if {abs($width - [dict get $sizes ${name}_width_um]) > 1e-6 || abs($length - [dict get $sizes ${name}_length_um]) > 1e-6} {
            return "$name has a bar of $width um by $length um, the sizing [dict get $sizes ${name}_width_um] um by [dict get $sizes ${name}_length_um] um"
        }
    }
    return ok
}

puts "netlists: resistors against sizing/out/sizes.spice"
foreach {name cell} {rbias res_rbias feed res_replica feed res_gate_feed} {
    test bars-$cell "netlists/$cell.spice has the sized bars of $name" -body {
        compare_bars $sizes $name [file join $root netlists $cell.spice]
    } -result ok
}
test bars-off "a bar 5 nm longer than sized is found" -body {
    set path [write_file long.spice "* long\nXR1 PLUS MINUS VSS rppd w=0.5u l=19.42u b=0\n"]
    compare_bars $sizes rbias $path
} -result "rbias has a bar of 0.5 um by 19.42 um, the sizing 0.5 um by 19.415 um"
test bars-count "a missing bar is found" -body {
    set path [write_file five.spice "* five\n[string repeat "XR PLUS MINUS VSS rppd w=0.5u l=58.145u b=0\n" 5]"]
    compare_bars $sizes feed $path
} -result "feed has 5 bars, the sizing 6"
test bars-bent "a bar with bends fails" -body {
    set path [write_file bent.spice "* bent\nXR1 PLUS MINUS VSS rppd w=0.5u l=19.415u b=1\n"]
    compare_bars $sizes rbias $path
} -returnCodes error -match glob -result "*cannot read the bar*"

# Compare a resistor cell's geometry file with its sized bars
proc compare_res_geometry {sizes name path} {
    set geometry [ranger::geometry::read $path]
    foreach {key sized} [list width ${name}_width_um length ${name}_length_um segments ${name}_segments] {
        if {abs([dict get $geometry $key] - [dict get $sizes $sized]) > 1e-6} {
            return "$name has $key [dict get $geometry $key], the sizing [dict get $sizes $sized]"
        }
    }
    return ok
}

puts "netlists: resistor cells' geometry files against sizing/out/sizes.spice"
foreach {name cell} {rbias res_rbias feed res_replica feed res_gate_feed} {
    test geometry-$cell "tests/cases/$cell.geom has the sized bars of $name" -body {
        compare_res_geometry $sizes $name [file join $root tests cases $cell.geom]
    } -result ok
}
test geometry-bars "a resistor of five bars where six are sized is found" -body {
    set path [write_file res_five.geom "family res\nwidth 0.5\nlength 58.145\nsegments 5\n"]
    compare_res_geometry $sizes feed $path
} -result "feed has segments 5, the sizing 6"
test geometry-missing-size "a resistor the sizing does not name fails" -body {
    compare_res_geometry $sizes nothing [file join $root tests cases res_rbias.geom]
} -returnCodes error -match glob -result "*nothing_width_um*"

# Compare a strap cell's geometry file with the sized straps
proc compare_strap {sizes cell path} {
    set geometry [ranger::geometry::read $path]
    foreach {key sized} {width strap_width_um height strap_height_um length strap_length_um} {
        if {abs([dict get $geometry $key] - [dict get $sizes $sized]) > 1e-6} {
            return "$cell has $key [dict get $geometry $key], the sizing [dict get $sizes $sized]"
        }
    }
    foreach key {via1 via2 via3 via4 topvia1 topvia2} {
        if {[dict get $geometry $key] != [dict get $sizes ${cell}_$key]} {
            return "$cell has $key [dict get $geometry $key], the sizing [format %.0f [dict get $sizes ${cell}_$key]]"
        }
    }
    return ok
}

# Hold a strap's schematic to a wire: ports A and B and no element
proc compare_wire {cell path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell A B\\s*\$" $text]} {
        return "$path has no subcircuit $cell with ports A and B"
    }
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {[*]*} $line] || [regexp -nocase {^\.(subckt|ends)\M} $line]} {
            continue
        }
        return "$path holds '$line'"
    }
    return ok
}

puts "netlists: strap cells against sizing/out/sizes.spice"
foreach cell {strap_z3_core strap_z3_varg} {
    test geometry-$cell "tests/cases/$cell.geom has the sized strap" -body {
        compare_strap $sizes $cell [file join $root tests cases $cell.geom]
    } -result ok
    test wire-$cell "netlists/$cell.spice is a wire from A to B" -body {
        compare_wire $cell [file join $root netlists $cell.spice]
    } -result ok
}
test strap-short "a strap one TopVia2 short is found" -body {
    set path [write_file strap_short.geom "family strap\nbottom metal3\nwidth 12.0\nheight 11.7\nlength 20.0\nvia1 0\nvia2 0\nvia3 600\nvia4 600\ntopvia1 169\ntopvia2 35\n"]
    compare_strap $sizes strap_z3_varg $path
} -result "strap_z3_varg has topvia2 35, the sizing 36"
test strap-element "a strap netlist with a resistor is found" -body {
    set path [write_file strap_resistor.spice "* resistor\n.subckt strap_z3_core A B\nR1 A B 0.2\n.ends strap_z3_core\n"]
    compare_wire strap_z3_core $path
} -result "[file join $scratch strap_resistor.spice] holds 'R1 A B 0.2'"

# Read the trim bank's units and switches
#
# Each switch's width must be its units times the sized fingers of one
# unit, in fingers of the sized width.
proc compare_trim {sizes path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set side [dict get $sizes trim_unit_side_um]
    set finger [dict get $sizes trim_switch_finger_um]
    set fingers [dict get $sizes trim_switch_fingers]
    foreach bit {0 1 2} {
        set units 0
        foreach {whole width length} [regexp -all -line -inline "^XC$bit\\S* VARG S$bit cap_cmim w=(\\S+)u l=(\\S+)u\\s*\$" $text] {
            if {abs($width - $side) > 1e-6 || abs($length - $side) > 1e-6} {
                return "bit $bit has a unit of $width um by $length um, the sizing $side um"
            }
            incr units
        }
        if {$units != 1 << $bit} {
            return "bit $bit has $units units, not [expr {1 << $bit}]"
        }
        if {![regexp -line "^XM$bit S$bit TRIM$bit VSS VSS sg13_lv_nmos w=(\\S+)u l=0.13u ng=(\\d+)\\s*\$" $text -> width count]} {
            return "bit $bit has no switch XM$bit"
        }
        set want [expr {(1 << $bit) * $fingers}]
        if {$count != $want || abs($width - $want * $finger) > 1e-6} {
            return "bit $bit's switch is $width um in $count fingers, the sizing [expr {$want * $finger}] um in $want"
        }
    }
    return ok
}

# Read a committed netlist's text
proc netlist_text {name} {
    set handle [open [file join $::root netlists $name.spice]]
    set text [read $handle]
    close $handle
    return $text
}

puts "netlists: the trim bank against sizing/out/sizes.spice"
test trim-bank "netlists/trim_bank.spice has the sized units and switches" -body {
    compare_trim $sizes [file join $root netlists trim_bank.spice]
} -result ok
test trim-geometry "tests/cases/trim_bank.geom has the sized unit and switch" -body {
    set geometry [ranger::geometry::read [file join $root tests cases trim_bank.geom]]
    list [expr {abs([dict get $geometry unit_width] - [dict get $sizes trim_unit_side_um]) < 1e-6}] \
        [expr {abs([dict get $geometry unit_length] - [dict get $sizes trim_unit_side_um]) < 1e-6}] \
        [expr {abs([dict get $geometry switch_finger_width] - [dict get $sizes trim_switch_finger_um]) < 1e-6}] \
        [expr {[dict get $geometry switch_fingers] == [dict get $sizes trim_switch_fingers]}]
} -result {1 1 1 1}
test trim-narrow "a switch one finger short is found" -body {
    set text [string map {"w=40u l=0.13u ng=16" "w=37.5u l=0.13u ng=15"} [netlist_text trim_bank]]
    compare_trim $sizes [write_file narrow.spice $text]
} -result "bit 1's switch is 37.5 um in 15 fingers, the sizing 40.0 um in 16"
test trim-unit "a missing unit is found" -body {
    set text [string map {"XC2D VARG S2 cap_cmim w=5.72u l=5.72u\n" ""} [netlist_text trim_bank]]
    compare_trim $sizes [write_file three.spice $text]
} -result "bit 2 has 3 units, not 4"

# Compare a guarded group's netlist with its geometry file
#
# The netlist holds one instance a device, XMk from Dk and Gk to the
# ring's net, which is also its body. The ring is VSS round NMOS and VDD
# round PMOS.
proc compare_guard {geometry_path netlist_path} {
    # Read the group and its device
    set group [ranger::geometry::read $geometry_path]
    set device [ranger::guard::unit $geometry_path $group]
    set type [dict get $device device]
    set net [expr {$type eq "sg13_lv_pmos" ? "VDD" : "VSS"}]
    set count [dict get $group count]
    set fingers [dict get $device fingers]
    set width [expr {$fingers * [dict get $device finger_width]}]
    set length [dict get $device length]

    # Read the instances
    set handle [open $netlist_path]
    set text [read $handle]
    close $handle
    set instances [regexp -all -line -inline {^X.*$} $text]
    if {[llength $instances] != $count} {
        return "[llength $instances] devices, the geometry $count"
    }

    # Hold each device to its terminals and size
    for {set k 1} {$k <= $count} {incr k} {
        set line [lindex $instances [expr {$k - 1}]]
        if {![regexp "^XM$k D$k G$k $net $net $type w=(\\S+)u l=(\\S+)u ng=(\\d+)\\s*\$" $line -> w l ng]} {
            return "'$line' is not XM$k from D$k and G$k to $net, an $type"
        }
        if {abs($w - $width) > 1e-6 || abs($l - $length) > 1e-6 || $ng != $fingers} {
            return "XM$k is $w um by $l um in $ng fingers, the geometry $width um by $length um in $fingers"
        }
    }
    return ok
}

puts "netlists: the guarded groups against their geometry files"
foreach name {guard_nmos guard_pmos} {
    test guard-$name "netlists/$name.spice has the devices of tests/cases/$name.geom" -body {
        compare_guard [file join $root tests cases $name.geom] [file join $root netlists $name.spice]
    } -result ok
}
test guard-missing "a group one device short is found" -body {
    set text [string map {"XM4 D4 G4 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8\n" ""} [netlist_text guard_nmos]]
    compare_guard [file join $root tests cases guard_nmos.geom] [write_file guard_three.spice $text]
} -result "3 devices, the geometry 4"
test guard-narrow "a device a finger short is found" -body {
    set text [string map {"XM2 D2 G2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8" "XM2 D2 G2 VDD VDD sg13_lv_pmos w=28u l=0.13u ng=7"} [netlist_text guard_pmos]]
    compare_guard [file join $root tests cases guard_pmos.geom] [write_file guard_narrow.spice $text]
} -result "XM2 is 28 um by 0.13 um in 7 fingers, the geometry 32.0 um by 0.13 um in 8"
test guard-multiplier "a device with m= is refused" -body {
    set text [string map {"XM1 D1 G1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8" "XM1 D1 G1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=2"} [netlist_text guard_nmos]]
    compare_guard [file join $root tests cases guard_nmos.geom] [write_file guard_multiplier.spice $text]
} -match glob -result "'XM1 * m=2' is not XM1 from D1 and G1 to VSS, an sg13_lv_nmos"
test guard-body "a device with its body off the ring is refused" -body {
    set text [string map {"XM3 D3 G3 VSS VSS" "XM3 D3 G3 VSS D3"} [netlist_text guard_nmos]]
    compare_guard [file join $root tests cases guard_nmos.geom] [write_file guard_body.spice $text]
} -match glob -result "'XM3 D3 G3 VSS D3 *' is not XM3 from D3 and G3 to VSS, an sg13_lv_nmos"

puts "netlists: Cdc1's side in the benches"
foreach bench {divide threshold core} {
    test bench-$bench "benches/$bench.sp takes Cdc1's sized side" -body {
        set handle [open [file join $root benches $bench.sp]]
        set text [read $handle]
        close $handle
        if {![regexp {\n\.param cdc1_side = ([0-9.]+)\n} $text -> side]} {
            error "benches/$bench.sp has no cdc1_side"
        }
        expr {abs($side - [dict get $sizes cdc1_side_um]) < 1e-6}
    } -result 1
}

puts "netlists: the comparison itself"
test side-off "a plate 5 nm off its sized side is found" -body {
    set path [write_file off.spice "* off\n.subckt cap_c1 PLUS MINUS\nXC1 PLUS MINUS cap_cmim w=32.65u l=32.65u\n.ends cap_c1\n"]
    compare $sizes c1 $path
} -result "c1 has a side of 32.65 um, the sizing 32.580 um"
test plate-count "a second plate is found" -body {
    set path [write_file two.spice "* two\n.subckt cap_c1 PLUS MINUS\nXC1 PLUS MINUS cap_cmim w=32.645u l=32.645u\nXC2 PLUS MINUS cap_cmim w=32.645u l=32.645u\n.ends cap_c1\n"]
    compare $sizes c1 $path
} -result "c1 has 2 plates, the sizing 1"
test not-square "a plate that is not square fails" -body {
    set path [write_file oblong.spice "* oblong\nXC1 PLUS MINUS cap_cmim w=32.645u l=32.64u\n"]
    compare $sizes c1 $path
} -returnCodes error -match glob -result "*is not square"
test garbled-plate "a plate without lengths fails" -body {
    set path [write_file garbled.spice "* garbled\nXC1 PLUS MINUS cap_cmim w=32.645\n"]
    compare $sizes c1 $path
} -returnCodes error -match glob -result "*cannot read the plate*"
test no-plate "a netlist without a plate fails" -body {
    set path [write_file empty.spice "* empty\n.subckt cap_c1 PLUS MINUS\n.ends cap_c1\n"]
    compare $sizes c1 $path
} -returnCodes error -match glob -result "*no cap_cmim plate"
test missing-netlist "a missing netlist fails" -body {
    compare $sizes c1 [file join $scratch nothing.spice]
} -returnCodes error -match glob -result "*no such file*"
test missing-size "a sizes file without the capacitor fails" -body {
    compare [dict create c2_side_um 23.06 c2_plates 1] c1 [file join $root netlists cap_c1.spice]
} -returnCodes error -match glob -result "*c1_side_um*"
test garbled-size "a sizes file with a garbled value fails" -body {
    read_sizes [write_file sizes.spice "* sizes\n.param c1_side_um=32,645\n"]
} -returnCodes error -match glob -result "*not a number"

# Count the MOS devices of a subcircuit through its hierarchy
#
# Each instance names its subcircuit after its nodes. A kit device
# counts one, a subcircuit of the netlists or models the devices it
# holds, and a MIM or rppd none.
proc read_subcircuits {folders} {
    set bodies [dict create]
    foreach path [glob {*}[lmap folder $folders {file join $folder *.spice}]] {
        set handle [open $path]
        set text [read $handle]
        close $handle
        foreach {whole name body} [regexp -all -inline -nocase {\n\.subckt\s+(\S+)[^\n]*\n(.*?)\n\.ends} "\n$text"] {
            dict set bodies $name $body
        }
    }
    return $bodies
}
proc mos_count {bodies name} {
    if {![dict exists $bodies $name]} {
        error "no subcircuit $name"
    }
    set count 0
    foreach line [split [dict get $bodies $name] \n] {
        if {![string match -nocase X* $line]} {
            continue
        }
        set kind [lindex [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*] end]
        if {$kind in {sg13_lv_nmos sg13_lv_pmos}} {
            incr count
        } elseif {[dict exists $bodies $kind]} {
            incr count [mos_count $bodies $kind]
        } elseif {$kind ni {cap_cmim rppd}} {
            error "$name: '$line' names no known subcircuit"
        }
    }
    return $count
}

# Hold the tile to the devices that divide.sp's oxide_v covers
#
# benches/divide.sp lists each MOS device's gate, source, drain and
# bulk by hand, seventeen devices. A device added to the tile must be
# added there too, and this count fails until it is.
puts "netlists: the tile's MOS devices against divide.sp's oxide list"
test oxide-devices "the tile holds the seventeen MOS devices of the oxide list" -body {
    mos_count [read_subcircuits [list [file join $root netlists] [file join $root models]]] pfd
} -result 17
test repeated-instance "a subcircuit placed twice counts its device twice" -body {
    mos_count [dict create top "XB a b sub\nXC a b sub" sub "XM d g s b sg13_lv_nmos w=1u l=0.13u ng=2"] top
} -result 2
test unknown-subcircuit "an instance of an unknown subcircuit fails" -body {
    mos_count [dict create top "XA a b nothing_here"] top
} -returnCodes error -match glob -result "*names no known subcircuit"

cleanupTests
