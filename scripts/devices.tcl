package require Tcl 8.6

namespace eval devices {
    # kit devices that end the descent through subcircuits
    variable primitives {sg13_hv_pmos sg13_hv_nmos sg13_lv_pmos sg13_lv_nmos rppd rhigh rsil cap_cmim cparasitic dantenna dpantenna ddnwpsub dpwdnw}
}

# netlist text

proc devices::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "continuation before any line: $line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# name -> {ports body}, names in lower case
proc devices::read_subckts {texts} {
    set subckts {}
    foreach text $texts {
        set name ""
        foreach line [logical_lines $text] {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            switch -- [lindex $words 0] {
                .subckt {
                    set name [lindex $words 1]
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] >= 0} {
                            break
                        }
                        lappend ports $word
                    }
                    set body {}
                }
                .ends {
                    if {$name eq ""} {
                        error ".ends without .subckt"
                    }
                    dict set subckts $name [list $ports $body]
                    set name ""
                }
                default {
                    if {$name ne ""} {
                        lappend body $words
                    }
                }
            }
        }
        if {$name ne ""} {
            error "subcircuit $name has no .ends"
        }
    }
    return $subckts
}

# every kit device under cell, with nets named as an extracted netlist names them (x1/n is x1_n)
proc devices::flatten {subckts cell {path ""} {netmap {}}} {
    variable primitives
    if {![dict exists $subckts $cell]} {
        error "no subcircuit $cell"
    }
    lassign [dict get $subckts $cell] ports body
    set found {}
    foreach words $body {
        set instance [lindex $words 0]
        if {[string index $instance 0] ne "x"} {
            continue
        }
        set nets {}
        set model ""
        set params {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lassign [split $word =] key value
                dict set params $key $value
            } elseif {![dict size $params]} {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set local {}
        foreach net $nets {
            if {[dict exists $netmap $net]} {
                lappend local [dict get $netmap $net]
            } elseif {$path eq ""} {
                lappend local $net
            } else {
                lappend local "[string map {. _} $path]_$net"
            }
        }
        set here [expr {$path eq "" ? $instance : "$path.$instance"}]
        if {[dict exists $subckts $model]} {
            set inner_ports [lindex [dict get $subckts $model] 0]
            if {[llength $inner_ports] != [llength $local]} {
                error "$here: $model takes [llength $inner_ports] nets, given [llength $local]"
            }
            set inner_map {}
            foreach port $inner_ports net $local {
                dict set inner_map $port $net
            }
            lappend found {*}[flatten $subckts $model $here $inner_map]
        } elseif {$model in $primitives} {
            lappend found [dict create path $here model $model nets $local params $params]
        } else {
            error "$here: unknown model $model"
        }
    }
    return $found
}

# the fingers of one device: model and drain, gate, source nets (drain and source may be swapped)
proc devices::find {devices model drain gate source} {
    set model [string tolower $model]
    set ends [lsort [list [string tolower $drain] [string tolower $source]]]
    set gate [string tolower $gate]
    set matches {}
    foreach device $devices {
        if {[dict get $device model] ne $model} {
            continue
        }
        lassign [dict get $device nets] d g s
        if {$d eq $g && $g eq $s} {
            continue
        }
        if {$g eq $gate && [lsort [list $d $s]] eq $ends} {
            lappend matches $device
        }
    }
    if {![llength $matches]} {
        error "no $model with drain $drain, gate $gate and source $source"
    }
    return $matches
}

# ngspice vector of a finger's operating-point quantity, with cell instantiated as instance
proc devices::probe {instance device quantity} {
    set model [dict get $device model]
    return "@n.$instance.[dict get $device path].n$model\[$quantity\]"
}

proc devices::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# capacitance between two nets of the extracted core, from its wiring capacitors
proc devices::coupling {text first second} {
    set pair [lsort [list [string tolower $first] [string tolower $second]]]
    set total 0.0
    set wiring 0
    foreach line [devices::logical_lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string index [lindex $words 0] 0] ne "c" || [llength $words] < 4} {
            continue
        }
        incr wiring
        if {[lsort [lrange $words 1 2]] eq $pair} {
            set total [expr {$total + [measure::number [value [lindex $words 3]] "capacitor [lindex $words 0]"]}]
        }
    }
    if {!$wiring} {
        error "no wiring capacitors: the netlist is not extracted"
    }
    return $total
}

proc devices::value {text} {
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.e]+)([afpnum]?)$} $text -> number unit]} {
        return [expr {$unit eq "" ? $number : $number * [dict get $scale $unit]}]
    }
    error "not a value: $text"
}
