source [file join [file dirname [info script]] wells.tcl]

namespace eval bodies {
    # body layers of the kit's rppd, rhigh and rsil in Magic's technology
    variable body_layers {pres xres nres}
}

# flat.ext: length unit (centimicrons), node layers and resistor records
proc bodies::read_ext {text} {
    set unit ""
    set nodes {}
    set records {}
    foreach line [split $text \n] {
        set line [string trim $line]
        switch -glob -- $line {
            "scale *" {
                set words [regexp -all -inline {\S+} $line]
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]] || [lindex $words 3] <= 0} {
                    error "not a scale line: $line"
                }
                set unit [lindex $words 3]
            }
            "node *" {
                if {![regexp {^node\s+"([^"]+)"\s+\S+\s+\S+\s+-?\d+\s+-?\d+\s+(\S+)} $line -> name layer]} {
                    error "not a node record: $line"
                }
                dict set nodes $name $layer
            }
            "device rsubckt *" {
                lappend records [resistor $line]
            }
        }
    }
    if {$unit eq ""} {
        error "no scale line"
    }
    if {![dict size $nodes]} {
        error "no node records"
    }
    return [dict create unit $unit nodes $nodes records $records]
}

# device rsubckt MODEL box PARAMS "substrate" "body" 0 0 "end" length attrs "end" length attrs
proc bodies::resistor {line} {
    if {![regexp {^device\s+rsubckt\s+(\S+)\s+-?\d+\s+-?\d+\s+-?\d+\s+-?\d+\s+(.*)$} $line -> model rest]} {
        error "not a resistor record: $line"
    }
    set words [regexp -all -inline {"[^"]*"|\S+} $rest]
    while {[llength $words] && [regexp {^[A-Za-z]\w*=} [lindex $words 0]]} {
        set words [lrange $words 1 end]
    }
    if {[llength $words] != 10} {
        error "not a resistor record: $line"
    }
    set names {}
    foreach index {0 1 4 7} {
        set word [lindex $words $index]
        if {![regexp {^"([^"]+)"$} $word -> name]} {
            error "not a resistor record: $line"
        }
        lappend names $name
    }
    lassign $names substrate body first second
    return [dict create model $model substrate $substrate body $body ends [list $first $second]]
}

# the netlist's name of a node that Magic names by its coordinates: a_105032_11330# in 5 nm units is
# net_525_16_56_65; other names, and negative coordinates, give none
proc bodies::netlist_name {node unit} {
    if {![regexp {^[a-z]_(\d+)_(\d+)#$} $node -> x y]} {
        return ""
    }
    set parts {}
    foreach coordinate [list $x $y] {
        regsub {\.?0+$} [format %.6f [expr {$coordinate * $unit / 100.0}]] "" microns
        lappend parts [string map {. _} $microns]
    }
    return net_[join $parts _]
}

# floating nets -> resistor bodies (net -> model, Magic's node and the two end nets) and other floating nets
proc bodies::place {ext names floating} {
    variable body_layers
    set unit [dict get $ext unit]
    set by_name {}
    dict for {node layer} [dict get $ext nodes] {
        set net [netlist_name $node $unit]
        if {$net ne ""} {
            dict lappend by_name $net $node
        }
    }

    set placed {}
    set others {}
    foreach net $floating {
        if {![dict exists $by_name $net]} {
            error "floating net $net: no Magic node of that name"
        }
        set nodes [dict get $by_name $net]
        if {[llength $nodes] != 1} {
            error "floating net $net: Magic nodes [join $nodes {, }] share its name"
        }
        set node [lindex $nodes 0]
        if {[dict get $ext nodes $node] ni $body_layers} {
            lappend others $net
            continue
        }
        set found {}
        foreach record [dict get $ext records] {
            if {[dict get $record body] eq $node} {
                lappend found $record
            }
        }
        if {[llength $found] != 1} {
            error "resistor body $net (Magic's $node): [llength $found] resistor records"
        }
        set record [lindex $found 0]
        set ends {}
        foreach end [dict get $record ends] {
            if {![dict exists $names $end]} {
                error "resistor body $net (Magic's $node): its end $end has no name in the netlist"
            }
            lappend ends [dict get $names $end]
        }
        dict set placed $net [dict create model [dict get $record model] node $node ends $ends]
    }
    return [list $placed $others]
}

# netlist lines with continuations joined, comments kept
proc bodies::lines {text} {
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        if {[string index [string trimleft $line] 0] eq "+"} {
            if {![llength $lines]} {
                error "continuation before any line: $line"
            }
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

proc bodies::capacitor {words} {
    if {[llength $words] < 4} {
        error "not a capacitor: $words"
    }
    if {[catch {devices::value [string tolower [lindex $words 3]]} farads] || ![string is double -strict $farads]} {
        error "[lindex $words 0]: not a capacitance: [lindex $words 3]"
    }
    return $farads
}

# every capacitor on a body goes half to each end of its resistor, and the body and its tie-off are dropped
proc bodies::move {text placed} {
    set kept {}
    set moving {}
    set before 0.0
    set instances {}
    set ends_at -1
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {![llength $words] || [string index $first 0] eq "*"} {
            lappend kept $line
            continue
        }
        switch -glob -nocase -- $first {
            .ends* {
                set ends_at [llength $kept]
                lappend kept $line
            }
            .* {
                lappend kept $line
            }
            Rfloat* {
                if {[llength $words] == 4 && [dict exists $placed [lindex $words 1]]} {
                    continue
                }
                lappend kept $line
            }
            C* {
                set farads [capacitor $words]
                set before [expr {$before + $farads}]
                if {[string match -nocase Cbody* $first]} {
                    error "$first: the name is taken for moved capacitors"
                }
                if {[dict exists $placed [lindex $words 1]] || [dict exists $placed [lindex $words 2]]} {
                    lappend moving [list {*}[lrange $words 1 2] $farads]
                    continue
                }
                lappend kept $line
            }
            default {
                foreach word [lrange $words 1 end] {
                    if {[dict exists $placed $word]} {
                        error "$first: resistor body $word is a device terminal"
                    }
                }
                # model and first two nets of each instance
                if {[string match -nocase X* $first]} {
                    set nets {}
                    foreach word [lrange $words 1 end] {
                        if {[string first = $word] >= 0} {
                            break
                        }
                        lappend nets $word
                    }
                    lappend instances [list [lindex $nets end] [lsort [lrange $nets 0 1]]]
                }
                lappend kept $line
            }
        }
    }
    if {$ends_at < 0} {
        error "no .ends line"
    }

    dict for {net place} $placed {
        set key [list [dict get $place model] [lsort [dict get $place ends]]]
        if {$key ni $instances} {
            error "resistor body $net: no [dict get $place model] from [join [dict get $place ends] { to }] in the netlist"
        }
    }

    # a capacitor between two bodies ends up as quarters between their ends
    set pairs {}
    set dropped 0.0
    set moved {}
    foreach capacitor $moving {
        lassign $capacitor first second farads
        foreach net [list $first $second] {
            if {[dict exists $placed $net]} {
                dict set moved $net [expr {([dict exists $moved $net] ? [dict get $moved $net] : 0.0) + $farads}]
            }
        }
        set parts [list [list $first $second $farads]]
        foreach side {0 1} {
            set split {}
            foreach part $parts {
                set net [lindex $part $side]
                if {![dict exists $placed $net]} {
                    lappend split $part
                    continue
                }
                foreach end [dict get $placed $net ends] {
                    lappend split [lreplace [lreplace $part $side $side $end] 2 2 [expr {[lindex $part 2] / 2.0}]]
                }
            }
            set parts $split
        }
        foreach part $parts {
            lassign $part from to farads
            if {$from eq $to} {
                set dropped [expr {$dropped + $farads}]
                continue
            }
            set key [lsort [list $from $to]]
            dict set pairs $key [expr {([dict exists $pairs $key] ? [dict get $pairs $key] : 0.0) + $farads}]
        }
    }

    set added {}
    set after 0.0
    set index 0
    foreach key [lsort [dict keys $pairs]] {
        set farads [dict get $pairs $key]
        lappend added [format "Cbody%d %s %s %.9g" $index {*}$key $farads]
        set after [expr {$after + $farads}]
        incr index
    }
    foreach line $kept {
        if {[string match -nocase C* [lindex $line 0]]} {
            set after [expr {$after + [capacitor [regexp -all -inline {\S+} $line]]}]
        }
    }
    if {abs($before - $after - $dropped) > 1e-9 * $before} {
        error [format "capacitance not conserved: %.6g F before, %.6g F after and %.6g F dropped" $before $after $dropped]
    }
    set text [join [concat [lrange $kept 0 $ends_at-1] $added [lrange $kept $ends_at end]] \n]\n
    return [dict create text $text before $before after $after dropped $dropped moved $moved]
}

proc bodies::floating {text} {
    set nets {}
    foreach line [devices::logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase Rfloat* [lindex $words 0]]} {
            if {[llength $words] != 4 || [lindex $words 2] ne "0"} {
                error "not a tie-off: $line"
            }
            lappend nets [lindex $words 1]
        }
    }
    return $nets
}

proc bodies::report {placed others result} {
    set lines [list [format "%-18s %-6s %-18s %-18s %9s" body model end1 end2 moved_ff]]
    foreach net [lsort -dictionary [dict keys $placed]] {
        set place [dict get $placed $net]
        set farads [expr {[dict exists $result moved $net] ? [dict get $result moved $net] : 0.0}]
        lappend lines [format "%-18s %-6s %-18s %-18s %9.3f" $net [dict get $place model] {*}[dict get $place ends] [expr {$farads * 1e15}]]
    }
    lappend lines "[dict size $placed] resistor bodies moved onto their ends"
    lappend lines "[llength $others] other floating nets left tied off[expr {[llength $others] ? ": [join $others {, }]" : ""}]"
    lappend lines [format "capacitance %.3f fF before, %.3f fF after, %.3f fF dropped where a half joined a net to itself" \
        [expr {[dict get $result before] * 1e15}] [expr {[dict get $result after] * 1e15}] [expr {[dict get $result dropped] * 1e15}]]
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "bodies.tcl"} {
    if {[catch {
        if {[llength $argv] != 3} {
            error "usage: bodies.tcl MAGIC_FOLDER NETLIST TARGET"
        }
        lassign $argv folder netlist target
        set ext [bodies::read_ext [devices::read_text [file join $folder flat.ext]]]
        set names [wells::net_names [devices::read_text [file join $folder flat.spice]] [devices::read_text [file join $folder lna_core.spice]]]
        set text [devices::read_text $netlist]
        lassign [bodies::place $ext $names [bodies::floating $text]] placed others
        set result [bodies::move $text $placed]
        wells::write $target "* resistor bodies moved onto their ends by scripts/bodies.tcl from [file join $folder flat.ext]\n[dict get $result text]"
        puts "# $netlist -> $target"
        puts [bodies::report $placed $others $result]
    } message]} {
        puts stderr "bodies: $message"
        exit 1
    }
}
