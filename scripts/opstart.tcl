package require Tcl 8.6

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] devices.tcl]

# At a high-impedance VMID, ngspice's gmin stepping meets a fold and its source stepping meets
# HOLD's hysteresis, so no homotopy reaches every crossing. The deck's circuit is first solved
# with INP held at half the supply, which keeps the input pair inside its common-mode range, and
# every node of that solution becomes a nodeset of the deck's own circuit. The deck then loads
# that seeded copy (DECK.start.sp), which also saves the checked nodes, and its op converges by
# Newton from the seed; DECK.check.sp prints what measure::opcheck judges.
namespace eval opstart {
    variable here [file dirname [file normalize [info script]]]
}

# a deck's lines outside its .control section and without .end; signoff puts the corner's
# parameters after the section, so the lines below it count too
proc opstart::circuit {text} {
    set lines {}
    set control 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.control\M} $line]} {
            set control 1
            set found 1
        } elseif {[regexp -nocase {^\s*\.endc\M} $line]} {
            set control 0
        } elseif {!$control && [regexp -nocase {^\s*\.end\s*$} $line]} {
            break
        } elseif {!$control} {
            lappend lines $line
        }
    }
    if {!$found} {
        error "the deck has no .control section"
    }
    return $lines
}

proc opstart::included {lines folder} {
    set texts {}
    foreach line $lines {
        if {![regexp -nocase {^\s*\.inc\w*\s+['"]?([^'"\s]+)} $line -> name]} {
            continue
        }
        if {[string match */libs.tech/* $name]} {
            continue
        }
        set path [file join $folder $name]
        set text [devices::read_text $path]
        lappend texts $text
        lappend texts {*}[included [split $text \n] [file dirname $path]]
    }
    return $texts
}

# last numeric value of a .param, in reading order
proc opstart::parameter {texts name} {
    set value ""
    foreach text $texts {
        foreach line [devices::logical_lines $text] {
            if {[regexp -nocase "^\\.param\\s.*\\m$name\\s*=\\s*(\\S+)" $line -> found]} {
                set value $found
            }
        }
    }
    return [measure::number $value ".param $name"]
}

# instance paths of a cell below the top level, with each of its ports' ngspice node names
proc opstart::instances {subckts top cell {path ""} {netmap {}}} {
    set found {}
    foreach words $top {
        set instance [lindex $words 0]
        if {[string index $instance 0] ne "x"} {
            continue
        }
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0 || $word eq "params:"} {
                break
            }
            lappend nets $word
        }
        set model [lindex $nets end]
        if {![dict exists $subckts $model]} {
            continue
        }
        set here [expr {$path eq "" ? $instance : "$path.$instance"}]
        lassign [dict get $subckts $model] ports body
        set inner {}
        foreach port $ports net [lrange $nets 0 end-1] {
            if {[dict exists $netmap $net]} {
                set net [dict get $netmap $net]
            } elseif {$path ne ""} {
                set net $path.$net
            }
            dict set inner $port $net
        }
        if {$model eq $cell} {
            lappend found $here $inner
        }
        lappend found {*}[instances $subckts $body $cell $here $inner]
    }
    return $found
}

# the one instance of cell, or nothing
proc opstart::single {subckts top cell} {
    set found [instances $subckts $top $cell]
    if {[llength $found] > 2} {
        error "the deck has [expr {[llength $found] / 2}] instances of $cell"
    }
    return $found
}

# nodes and echo lines of the operating-point check
proc opstart::check_lines {texts circuit} {
    # ngspice keeps a subcircuit's first definition
    set subckts [devices::read_subckts [lreverse $texts]]
    set top {}
    set depth 0
    foreach line [devices::logical_lines [join $circuit \n]] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt { incr depth }
            .ends { incr depth -1 }
            default {
                if {!$depth} {
                    lappend top $words
                }
            }
        }
    }

    set nodes [dict create inp inp out out]
    lassign [single $subckts $top vmid] - ports
    if {![llength $ports]} {
        error "the deck has no instance of vmid"
    }
    dict set nodes vmid [dict get $ports vmid]
    dict set nodes vdd [dict get $ports vdd]
    lassign [single $subckts $top wake] - ports
    if {[llength $ports]} {
        dict set nodes wake [dict get $ports wake]
    }
    lassign [single $subckts $top lna_core] core ports
    if {$core ne ""} {
        dict set nodes rdy [dict get $ports rdy]
        foreach net {hold refok} {
            dict set nodes $net $core.$net
        }
    }

    set saves {}
    set lines {}
    foreach name {vmid inp out wake vdd rdy hold refok} {
        if {[dict exists $nodes $name]} {
            lappend saves "v([dict get $nodes $name])"
            lappend lines "echo opcheck $name \$&v([dict get $nodes $name])"
        }
    }
    if {$core eq ""} {
        return [list $saves $lines 0]
    }
    lappend lines "echo opcheck iref [parameter $texts iref]"

    # the tail and the output stage's NMOS, each the sum of its fingers
    set devices [devices::flatten $subckts lna_core]
    lappend lines {*}[design_lines $devices]
    foreach {name model drain gate source} {
        tail   sg13_hv_pmos xfc_taild vbp1 vdd
        output sg13_hv_nmos out       gn   vss
    } {
        set terms {}
        foreach device [devices::find $devices $model $drain $gate $source] {
            lappend terms "abs([devices::probe $core $device ids])"
        }
        lappend lines "let opcheck_$name = [join $terms { + }]" "echo opcheck $name \$&opcheck_$name"
    }
    return [list $saves $lines 1]
}

# W/L of a device, its fingers summed
proc opstart::strength {devices model drain gate source} {
    set total 0.0
    foreach device [devices::find $devices $model $drain $gate $source] {
        set params [dict get $device params]
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "[dict get $device path] has no $key"
            }
        }
        set total [expr {$total + [devices::value [dict get $params w]] / [devices::value [dict get $params l]]}]
    }
    return $total
}

# the branch ratios that the core's sizes set: the bias diode carries IREF times Mloop over Mref,
# the tail mirrors the diode, and the output NMOS mirrors a replica that Mrepn_src feeds from it
proc opstart::design_lines {devices} {
    set diode [expr {[strength $devices sg13_hv_nmos xbias_na iref xbias_sna] / [strength $devices sg13_hv_nmos iref iref xbias_sref]}]
    set mirror [strength $devices sg13_hv_pmos xbias_pa vbp1 vddb]
    set tail [expr {$diode * [strength $devices sg13_hv_pmos xfc_taild vbp1 vdd] / $mirror}]
    set replica [expr {$diode * [strength $devices sg13_hv_pmos xab_vbnf vbp1 vdd] / $mirror}]
    set output [expr {$replica * [strength $devices sg13_hv_nmos out gn vss] / [strength $devices sg13_hv_nmos xab_rn xab_rn vss]}]
    return [list [format "echo opcheck tail_design %.4g" $tail] [format "echo opcheck output_design %.4g" $output]]
}

proc opstart::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# solves the deck's circuit with INP held at VDD/2, then writes DECK.start.sp and DECK.check.sp;
# returns the number of nodes seeded
proc opstart::seed {deck} {
    set folder [file dirname $deck]
    set stem [file rootname $deck]
    foreach suffix {force.sp force.log force.ic start.sp check.sp} {
        file delete $stem.$suffix
    }
    set circuit [circuit [devices::read_text $deck]]
    set texts [list [join $circuit \n] {*}[included $circuit $folder]]
    lassign [check_lines $texts $circuit] saves lines transistors

    # the Verilog-A core meets no fold, and with its internal nodes left out of a seed its op
    # stalled, so a deck without the transistor core loads its circuit unseeded
    set nodesets {}
    if {$transistors} {
        set nodesets [held $circuit $folder $stem]
    }
    write $stem.start.sp [list {*}$circuit {*}$nodesets .control "save $saves" .endc .end]
    write $stem.check.sp [list *ng_script .control {*}$lines .endc]
    return [llength $nodesets]
}

# nodesets of every node from the op with INP held at VDD/2
proc opstart::held {circuit folder stem} {
    set log [held_run $circuit $folder $stem {}]
    if {[catch {measure::converged $log}]} {
        # the finger-by-finger netlist folds in every homotopy at some corners; with more Newton
        # iterations ngspice then reaches the held point by its transient op, which serves as a
        # seed alone, because the deck's own op must still converge by Newton and pass the check
        set log [held_run $circuit $folder $stem {".option itl1=500"}]
        if {![regexp -line {^\s*Note: Transient op finished successfully} $log]} {
            measure::converged $log
        }
    }

    set nodesets {}
    foreach line [split [measure::read_file $stem.force.ic] \n] {
        if {[regexp {^\.ic\s+(v\(\S+\))\s*=\s*(\S+)$} $line -> node value]} {
            lappend nodesets ".nodeset $node = [measure::number $value "held $node"]"
        }
    }
    if {[llength $nodesets] < 10} {
        error "held operating point gave [llength $nodesets] nodes"
    }
    return $nodesets
}

proc opstart::held_run {circuit folder stem options} {
    write $stem.force.sp [list {*}$circuit {*}$options "vopstart_force inp 0 dc {vdd/2}" .control \
        op "wrnodev [file tail $stem].force.ic" "rusage time" .endc .end]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file tail $stem].force.sp -o [file tail $stem].force.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on the held operating point: $message"
    }
    set log [measure::read_file $stem.force.log]
    if {[regexp -nocase -line {^\s*error.*$} $log line]} {
        error "held operating point: $line"
    }
    return $log
}

# the control lines that load the seeded copy of a deck named name (in the run's folder)
proc opstart::control {name} {
    variable here
    return [list "shell tclsh [file join $here opstart.tcl] $name" "source [file rootname $name].start.sp"]
}

# ngspice leaves device vectors (@dev[...]) that were saved before a sourced script frozen in
# later analyses, so a deck saves them again after this line
proc opstart::check {name} {
    return "source [file rootname $name].check.sp"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts "Error: opstart: usage: tclsh opstart.tcl DECK"
        exit 1
    }
    if {[catch {opstart::seed [lindex $argv 0]} count]} {
        # ngspice goes on after a failed shell command, and signoff voids a run on this line
        puts "Error: opstart: $count"
        exit 1
    }
    if {$count} {
        puts "opstart: $count nodes seeded from the operating point with INP held at VDD/2"
    } else {
        puts "opstart: no transistor core, so no seed"
    }
}
