source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] devices.tcl]
source [file join [file dirname [info script]] opstart.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

proc env_value {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "$name is not set"
    }
    return $default
}

proc seconds {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number unit]} {
        set value [measure::number $number "time $text"]
        return [expr {$unit eq "" ? $value : $value * [dict get $scale $unit]}]
    }
    error "not a time: $text"
}

# transducer, idle test inputs and the load
set bench_parts {
xtransducer drive inp 0 bvd
vtestin testin_source 0 dc 0
rtestin testin_source test_in 50
vtesten testen_source 0 dc 0
rtesten testen_source test_en 1k
cload out 0 5p
}

# the macro around the core, with 0 V probes in the core's two supply pins;
# core replaces the core's instance line, for a model in its place, and parts replaces bench_parts
proc deck {title sources control {core "xcore vdd_amp vdd_bias 0 inp inn out iref rdy lna_core"} {parts ""}} {
    global root netlist_files bench_parts
    if {$parts eq ""} {
        set parts $bench_parts
    }
    set lines [list $title]
    lappend lines ".include $::env(SIGNOFF_HEADER)"
    foreach file $netlist_files {
        lappend lines ".include $file"
    }
    lappend lines ".include [file join $root benches parts.spice]"
    lappend lines {*}$sources
    lappend lines {
vprobe_amp vdd vdd_amp dc 0
vprobe_bias vdd vdd_bias dc 0} $core {xfb inp inn out vmid 0 fbnet
xtest vdd 0 test_in test_en inn wake vmid testsw
xmid vdd 0 vmid vmid
xwake vdd 0 rdy pwr_ok inp inn out vmid wake test_en wake} $parts
    lappend lines .control {*}$control "rusage time" .endc .end
    return [join $lines \n]
}

proc simulate {name text} {
    set log [run_deck $name $text]
    if {[regexp -nocase {timestep too small} $log] && [single_step $text] ne $text} {
        # ngspice 45 fails the first points after a resume at some pause times, so a split run
        # that stopped there is made again at one step from end to end
        puts "$name: the split run stopped after its resume, run again at one step"
        set log [run_deck $name.single [single_step $text]]
    }
    foreach pattern {{^\s*error} {timestep too small} {simulation\(s\) aborted} {could not find}} {
        if {[regexp -nocase -line -- $pattern $log line]} {
            error "ngspice $name: $line"
        }
    }
    return $log
}

proc run_deck {name text} {
    set deck [file join $::env(SIGNOFF_DIR) $name.sp]
    set log [file join $::env(SIGNOFF_DIR) $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $::env(SIGNOFF_DIR)
    set failed [catch {exec ngspice -b $deck -o $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice $name failed: $message"
    }
    return [measure::read_file $log]
}

# a deck's split transient (fine_after) as one transient at its fine step
proc single_step {text} {
    set lines {}
    set split 0
    foreach line [split $text \n] {
        if {$line in {"set nostepsizelimit" "unset nostepsizelimit" "delete all" resume}
                || [string match "stop when time > *" $line]} {
            set split 1
            continue
        }
        lappend lines $line
    }
    if {!$split} {
        return $text
    }
    set single {}
    foreach line $lines {
        if {[regexp {^tran (\S+) (\S+)( (\S+))?$} $line -> step stop - start]} {
            set line [format "tran %s %s %s %s" $step $stop [expr {$start eq "" ? 0 : $start}] $step]
        }
        lappend single $line
    }
    return [join $single \n]
}

# the core as signoff gives it, the rest of the macro from the project's netlists
proc load_core {} {
    global root netlist_files
    set netlist [env_value SIGNOFF_NETLIST]
    set texts [list [devices::read_text $netlist]]
    set netlist_files [list $netlist]
    set cells {fbnet testsw vmid wake}
    if {"lna_core" ni [dict keys [devices::read_subckts $texts]]} {
        lappend netlist_files [file join $root spice lna_core.spice]
        lappend texts [devices::read_text [lindex $netlist_files end]]
        lappend cells ota_fc ota_ab comp bias
    }
    set defined [dict keys [devices::read_subckts $texts]]
    foreach cell $cells {
        if {$cell ni $defined} {
            lappend netlist_files [file join $root build netlist $cell.spice]
            lappend texts [devices::read_text [lindex $netlist_files end]]
        }
    }
    return [devices::flatten [devices::read_subckts $texts] lna_core]
}

# one transient whose step only the truncation error limits up to time, and step after it;
# ngspice takes its largest step again from tstep on resume, once nostepsizelimit is unset
proc fine_after {time step stop {start 0}} {
    set tran "tran $step $stop"
    if {$start ne "0"} {
        append tran " $start"
    }
    return [list "set nostepsizelimit" "stop when time > $time" $tran "unset nostepsizelimit" "delete all" resume]
}
