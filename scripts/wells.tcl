source [file join [file dirname [info script]] devices.tcl]

namespace eval wells {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable substrate VSS
}

# kit card expressions

# xds (distance to a neighbouring well) is zero for a lone well. Every literal becomes a double, because Tcl divides integers as integers.
proc wells::evaluate {text {names {}}} {
    set names [dict merge {xds 0.0 mf 1.0} $names]
    set rest [string trim [string trim $text] ']
    set expression ""
    while {$rest ne ""} {
        if {[regexp {^\s+(.*)$} $rest -> rest]} {
            continue
        }
        if {[regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(.*)$} $rest -> number rest]} {
            append expression [expr {double($number)}]
        } elseif {[regexp {^([A-Za-z_]\w*)(.*)$} $rest -> name rest]} {
            set name [string tolower $name]
            if {$name in {sqrt exp ln log} && [string index [string trimleft $rest] 0] eq "("} {
                append expression [string map {ln log} $name]
            } elseif {[dict exists $names $name]} {
                append expression [expr {double([dict get $names $name])}]
            } else {
                error "unknown name $name in $text"
            }
        } elseif {[regexp {^(\*\*|[-+*/()])(.*)$} $rest -> operator rest]} {
            append expression $operator
        } else {
            error "cannot read expression $text"
        }
    }
    if {[catch {expr $expression} value]} {
        error "cannot evaluate $text: $value"
    }
    return $value
}

# capacitive diodes of the well diode, each a dict of cj mj vj cjsw mjsw php and the area and pj expressions
proc wells::junction {text {subckt ddnwpsub}} {
    set inside 0
    set depth 0
    set models {}
    set instances {}
    foreach line [devices::logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq $subckt} {
                set inside 1
            }
            continue
        }
        switch -glob -- $first {
            .ends {
                set inside 2
                break
            }
            .if {
                incr depth
            }
            .endif {
                incr depth -1
            }
            .model {
                set params {}
                set tail ""
                regexp {^\S+\s+\S+\s+\S+(.*)$} $line -> tail
                foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*('[^']*'|[^\s']+)} $tail] {
                    dict set params [string tolower $key] $value
                }
                dict set models [string tolower [lindex $words 1]] $params
            }
            d* {
                set params {}
                set tail ""
                regexp {^\S+\s+\S+\s+\S+\s+\S+(.*)$} $line -> tail
                foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*('[^']*'|[^\s']+)} $tail] {
                    dict set params [string tolower $key] $value
                }
                lappend instances [list [lindex $words 0] [string tolower [lindex $words 3]] $params $depth]
            }
        }
    }
    if {!$inside} {
        error "no subcircuit $subckt"
    }
    if {$inside != 2} {
        error "subcircuit $subckt has no .ends"
    }

    set diodes {}
    foreach instance $instances {
        lassign $instance name model params depth
        if {![dict exists $models $model]} {
            error "$name: no model $model in $subckt"
        }
        set card [dict get $models $model]
        set area_cap [expr {[dict exists $card cj] ? [evaluate [dict get $card cj]] : 0.0}]
        set side_cap [expr {[dict exists $card cjsw] ? [evaluate [dict get $card cjsw]] : 0.0}]
        if {$area_cap == 0.0 && $side_cap == 0.0} {
            continue
        }
        if {$depth != 0} {
            error "$name: a capacitive diode under .if"
        }
        set diode [dict create area 0 pj 0 cj $area_cap cjsw $side_cap]
        foreach {key needs} {area cj pj cjsw} {
            if {[dict get $diode $needs] == 0.0} {
                continue
            }
            if {![dict exists $params $key]} {
                error "$name: no $key"
            }
            dict set diode $key [dict get $params $key]
        }
        foreach {key needs} {mj cj vj cj mjsw cjsw php cjsw} {
            if {[dict get $diode $needs] == 0.0} {
                dict set diode $key 1.0
                continue
            }
            if {![dict exists $card $key]} {
                error "$model: no $key"
            }
            dict set diode $key [evaluate [dict get $card $key]]
        }
        lappend diodes $diode
    }
    if {![llength $diodes]} {
        error "no capacitance in $subckt"
    }
    return $diodes
}

# capacitance (F) of one well of area (um2) and perimeter (um) at a reverse bias (V), at the card's reference temperature
proc wells::capacitance {diodes area perimeter bias} {
    foreach {value what} [list $area area $perimeter perimeter $bias bias] {
        if {![string is double -strict $value] || $value < 0} {
            error "not a $what: $value"
        }
    }
    set names [dict create abus $area pbs $perimeter]
    set total 0.0
    foreach diode $diodes {
        set bottom [expr {[dict get $diode cj] * [evaluate [dict get $diode area] $names]}]
        set side [expr {[dict get $diode cjsw] * [evaluate [dict get $diode pj] $names]}]
        set total [expr {$total
            + $bottom * (1 + $bias / [dict get $diode vj]) ** (-[dict get $diode mj])
            + $side * (1 + $bias / [dict get $diode php]) ** (-[dict get $diode mjsw])}]
    }
    return $total
}

# layout/wells.py rows: area perimeter x y
proc wells::read_wells {text} {
    set wells {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "not a well: $line"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "not a well: $line"
            }
        }
        lassign $words area perimeter x y
        if {$area <= 0 || $perimeter <= 0} {
            error "not a well: $line"
        }
        lappend wells [dict create area $area perimeter $perimeter x $x y $y]
    }
    if {![llength $wells]} {
        error "no wells"
    }
    return $wells
}

# net -> lowest reverse bias to the substrate (V)
proc wells::read_bias {text} {
    set bias {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words net volts
        if {[llength $words] != 2 || ![string is double -strict $volts] || $volts < 0} {
            error "not a net and a reverse bias: $line"
        }
        if {[dict exists $bias $net]} {
            error "$net given twice"
        }
        dict set bias $net $volts
    }
    if {![dict size $bias]} {
        error "no well biases"
    }
    return $bias
}

# Magic's node names -> the netlist's, from the device lines of one extraction before and after renaming
proc wells::net_names {magic named} {
    set before [lsearch -all -inline -regexp [devices::logical_lines $magic] {^[Xx]}]
    set after [lsearch -all -inline -regexp [devices::logical_lines $named] {^[Xx]}]
    if {![llength $before] || [llength $before] != [llength $after]} {
        error "[llength $before] devices in Magic's netlist, [llength $after] in the named one"
    }
    set names {}
    foreach old $before new $after {
        set old [regexp -all -inline {\S+} $old]
        set new [regexp -all -inline {\S+} $new]
        if {[lindex $old 0] ne [lindex $new 0]} {
            error "device [lindex $old 0] against [lindex $new 0]"
        }
        foreach from [lrange $old 1 end] to [lrange $new 1 end] {
            if {[string first = $from] >= 0} {
                break
            }
            if {[dict exists $names $from] && [dict get $names $from] ne $to} {
                error "node $from is both [dict get $names $from] and $to"
            }
            dict set names $from $to
        }
    }
    return $names
}

# one row per net, each well with its own corner term
proc wells::table {diodes wells nodes names bias} {
    set rows {}
    foreach well $wells node $nodes {
        if {![dict exists $names $node]} {
            error "the well at [dict get $well x], [dict get $well y] um is on node $node, which no device touches"
        }
        set net [dict get $names $node]
        if {![dict exists $bias $net]} {
            error "no reverse bias given for the well net $net"
        }
        set volts [dict get $bias $net]
        set farads [capacitance $diodes [dict get $well area] [dict get $well perimeter] $volts]
        if {![dict exists $rows $net]} {
            dict set rows $net [dict create wells 0 area 0.0 perimeter 0.0 bias $volts capacitance 0.0]
        }
        set row [dict get $rows $net]
        dict incr row wells
        dict set row area [expr {[dict get $row area] + [dict get $well area]}]
        dict set row perimeter [expr {[dict get $row perimeter] + [dict get $well perimeter]}]
        dict set row capacitance [expr {[dict get $row capacitance] + $farads}]
        dict set rows $net $row
    }
    return $rows
}

proc wells::capacitor_lines {rows} {
    variable substrate
    set lines {}
    foreach net [lsort [dict keys $rows]] {
        lappend lines [format "Cwell_%s %s %s %.5g" $net $net $substrate [dict get $rows $net capacitance]]
    }
    return $lines
}

# the capacitors go before the .ends of the netlist's one subcircuit, on nets that it has
proc wells::insert {text lines} {
    variable substrate
    set kept [split [string trimright $text \n] \n]
    set starts [lsearch -all -regexp $kept {^\s*\.(subckt|SUBCKT)\s}]
    set ends [lsearch -all -regexp $kept {^\s*\.(ends|ENDS)}]
    if {[llength $starts] != 1 || [llength $ends] != 1} {
        error "not one subcircuit: [llength $starts] .subckt and [llength $ends] .ends lines"
    }
    set nets {}
    foreach line [devices::logical_lines $text] {
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            dict set nets $word 1
        }
    }
    foreach line $lines {
        foreach net [lrange $line 1 2] {
            if {![dict exists $nets $net]} {
                error "[lindex $line 0]: no net $net in the netlist"
            }
        }
    }
    return [join [concat [lrange $kept 0 [lindex $ends 0]-1] $lines [lrange $kept [lindex $ends 0] end]] \n]\n
}

# Magic names the node under a point of each well as its extraction does
proc wells::magic_nodes {gds wells folder} {
    set script [file join $folder wells_magic.tcl]
    set log [file join $folder wells_magic.log]
    set channel [open $script w]
    puts $channel "gds read [list [file normalize $gds]]"
    puts $channel "load [file rootname [file tail $gds]]"
    set index 0
    foreach well $wells {
        set x [dict get $well x]
        set y [dict get $well y]
        puts $channel [format {box values %.3fum %.3fum %.3fum %.3fum} [expr {$x - 0.01}] [expr {$y - 0.01}] [expr {$x + 0.01}] [expr {$y + 0.01}]]
        puts $channel "select clear; select area nwell"
        puts $channel "puts \"WELL $index \[getnode\]\""
        incr index
    }
    puts $channel "quit -noprompt"
    close $channel

    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    exec magic -dnull -noconsole -rcfile $rc [file normalize $script] < /dev/null >& $log
    set nodes {}
    foreach {- index node} [regexp -all -line -inline {^WELL (\d+) (.*)$} [devices::read_text $log]] {
        set node [string trim $node]
        if {[llength $node] != 1} {
            error "well $index: Magic gave the node \"$node\" (see $log)"
        }
        lappend nodes $node
    }
    if {[llength $nodes] != [llength $wells]} {
        error "Magic named [llength $nodes] of [llength $wells] wells (see $log)"
    }
    return $nodes
}

proc wells::report {rows sources} {
    set lines [list "# n-well junction capacitance to VSS, written by scripts/wells.tcl from $sources"]
    lappend lines [format "%-12s %5s %10s %10s %6s %9s" net wells area_um2 perim_um bias_v cap_ff]
    set total 0.0
    foreach net [lsort [dict keys $rows]] {
        set row [dict get $rows $net]
        lappend lines [format "%-12s %5d %10.1f %10.1f %6.2f %9.1f" $net [dict get $row wells] [dict get $row area] \
            [dict get $row perimeter] [dict get $row bias] [expr {[dict get $row capacitance] * 1e15}]]
        set total [expr {$total + [dict get $row capacitance]}]
    }
    lappend lines [format "%-12s %5s %10s %10s %6s %9.1f" total "" "" "" "" [expr {$total * 1e15}]]
    return [join $lines \n]
}

proc wells::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc wells::measure {layout folder bias_path capacitors} {
    variable root
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set wells [read_wells [exec $python [file join $root layout wells.py] $layout]]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib]
    set diodes [junction [devices::read_text $kit]]
    set nodes [magic_nodes [file join $folder flat.gds] $wells $folder]
    set names [net_names [devices::read_text [file join $folder flat.spice]] [devices::read_text [file join $folder lna_core.spice]]]
    set rows [table $diodes $wells $nodes $names [read_bias [devices::read_text $bias_path]]]
    set lines [capacitor_lines $rows]
    write $capacitors "* n-well junction capacitance, written by scripts/wells.tcl\n[join $lines \n]\n"
    return [report $rows "$layout, $bias_path and $kit"]
}

if {[info exists argv0] && [file tail $argv0] eq "wells.tcl"} {
    set usage "usage: wells.tcl measure LAYOUT MAGIC_FOLDER BIAS_TABLE CAPACITORS | insert NETLIST CAPACITORS TARGET"
    if {[catch {
        switch -- [lindex $argv 0] {
            measure {
                if {[llength $argv] != 5} {
                    error $usage
                }
                puts [wells::measure {*}[lrange $argv 1 end]]
            }
            insert {
                if {[llength $argv] != 4} {
                    error $usage
                }
                lassign [lrange $argv 1 end] netlist capacitors target
                set lines [lsearch -all -inline -regexp [devices::logical_lines [devices::read_text $capacitors]] {^C}]
                if {![llength $lines]} {
                    error "no capacitors in $capacitors"
                }
                set text [wells::insert [devices::read_text $netlist] $lines]
                wells::write $target "* well capacitance from $capacitors added by scripts/wells.tcl\n$text"
            }
            default {
                error $usage
            }
        }
    } message]} {
        puts stderr "wells: $message"
        exit 1
    }
}
