source [file join [file dirname [info script]] command.tcl]

# branch currents held to their operating point: name model drain gate source
set branches {
    tail       sg13_hv_pmos xfc_taild vbp1 vdd
    sink1      sg13_hv_nmos xfc_fl    iref xfc_sl
    sink2      sg13_hv_nmos xfc_fr    iref xfc_sr
    replica_n  sg13_hv_pmos xab_vbnf  vbp1 vdd
    replica_p  sg13_hv_nmos xab_vbpf  iref xab_sp
    output     sg13_hv_nmos out       gn   vss
}

# one let per branch: the sum of its fingers
proc branch_lets {} {
    global devices branches
    set lets {}
    set names {}
    foreach {name model drain gate source} $branches {
        set terms {}
        foreach device [devices::find $devices $model $drain $gate $source] {
            lappend terms "abs([devices::probe xcore $device ids])"
        }
        lappend lets "let $name = [join $terms { + }]"
        lappend names $name
    }
    return [list $lets $names]
}

proc saves {} {
    global devices branches
    set vectors {}
    foreach {name model drain gate source} $branches {
        foreach device [devices::find $devices $model $drain $gate $source] {
            lappend vectors [devices::probe xcore $device ids]
        }
    }
    return "save v(vdd) v(xcore.hold) v(inp) v(out) v(vmid) i(vsource) i(vprobe_amp) i(vprobe_bias) [join $vectors]"
}

# the supply as a source with its 0.2 Ohm, so that i(vsource) is the whole macro's current
proc supply {waveform} {
    global vdd
    return [list "vsource source 0 dc $vdd pwl($waveform)" "rsource source vdd 0.2"]
}

proc reference {dc waveform} {
    return [list "isource 0 iref dc $dc pwl($waveform)" "rsource_iref iref 0 10meg" "csource_iref iref 0 1p"]
}

proc power_ok {waveform} {
    global vdd
    return [list "vpwrok pwrok_source 0 dc $vdd pwl($waveform)" "rpwrok pwrok_source pwr_ok 1k" "vdrive drive 0 dc 0"]
}

proc hold_waveforms {run} {
    return [list [dict get $run times] [dict get $run supply] [dict get $run hold]]
}

# the numbers that the deck echoed after name
proc printed {log name count} {
    if {![regexp -line "^\\s*$name\\s+(.*)$" $log -> values]} {
        error "$name not printed"
    }
    set values [regexp -all -inline {\S+} $values]
    if {[llength $values] != $count} {
        error "$name: [llength $values] values printed"
    }
    set numbers {}
    foreach value $values {
        lappend numbers [measure::number $value $name]
    }
    return $numbers
}

# currents at full supply, then a transient; returns the settling of the slowest branch after start,
# the offsets at read_at, OUT's ringing up to 1 us past start, the waveforms of the supply and HOLD,
# and the macro's supply current over the last microsecond
proc settle {name sources tran_lines start read_at stop} {
    global devices
    lassign [branch_lets] lets names
    # device vectors saved before the check's script would stay frozen in the transient
    set control [list {*}[opstart::control $name.sp] [saves] op [opstart::check $name.sp] [saves]]
    lappend control {*}$lets
    lappend control "echo final amplifier \$&i(vprobe_amp)" "echo final bias \$&i(vprobe_bias)"
    foreach branch $names {
        lappend control "echo final $branch \$&$branch"
    }
    lappend control {*}$tran_lines {*}$lets
    lappend control "let inp_error = abs(v(inp) - v(vmid))" "let out_error = abs(v(out) - v(vmid))"
    lappend control "meas tran inp_offset find inp_error at=$read_at" "meas tran out_offset find out_error at=$read_at"
    lappend control "echo offsets \$&inp_offset \$&out_offset"
    lappend control "meas tran supply_current avg i(vsource) from=[expr {$stop - 1e-6}] to=$stop"
    lappend control "echo supply \$&supply_current"
    foreach net {vmid inp out} {
        lappend control "meas tran end_$net find v($net) at=[expr {$stop - 1e-9}]"
    }
    lappend control "echo ends \$&end_vmid \$&end_inp \$&end_out"
    lappend control "wrdata $name.dat i(vprobe_amp) i(vprobe_bias) [join $names] v(out) v(vdd) v(xcore.hold)"
    set log [simulate $name [deck "startup $name" $sources $control]]
    measure::opcheck $log

    set finals {}
    foreach {- branch value} [regexp -all -line -inline {^\s*final\s+(\S+)\s+(\S+)} $log] {
        dict set finals $branch [measure::number $value "final $branch"]
    }
    if {[dict size $finals] != [llength $names] + 2} {
        error "$name: [dict size $finals] final currents printed"
    }
    set rows [measure::read_table [file join $::env(SIGNOFF_DIR) $name.dat] [expr {2 * [dict size $finals] + 6}]]
    set times [measure::column $rows 0]
    set waveforms {}
    set index 1
    dict for {branch final} $finals {
        dict set waveforms $branch [list $times [measure::column $rows $index] $final]
        incr index 2
    }
    set out [measure::column $rows $index]
    set supply [measure::column $rows [incr index 2]]
    set hold [measure::column $rows [incr index 2]]
    lassign [printed $log offsets 2] inp_offset out_offset
    set offset [expr {1e3 * max($inp_offset, $out_offset)}]
    lassign [measure::worst_settle $waveforms 0.01 $start] slowest time

    # the seeded operating point against the end of the run
    set match_v 0.0
    foreach net {vmid inp out} value [printed $log ends 3] {
        regexp -line "^\\s*opcheck $net\\s+(\\S+)" $log -> seeded
        set match_v [expr {max($match_v, abs($value - [measure::number $seeded "opcheck $net"]))}]
    }
    set match_i 0.0
    dict for {branch waveform} $waveforms {
        lassign $waveform - values final
        set match_i [expr {max($match_i, abs([lindex $values end] / $final - 1.0))}]
    }

    # ringing of OUT while the precharge holds it, up to 1 us past start
    set out_times {}
    set out_values {}
    foreach t $times value $out {
        if {$t <= $start + 1e-6} {
            lappend out_times $t
            lappend out_values $value
        }
    }
    return [dict create slowest $slowest settle $time inp_offset [expr {1e3 * $inp_offset}] \
        out_offset [expr {1e3 * $out_offset}] offset $offset \
        ripple [measure::ripple $out_times $out_values 0.5e-6] times $times supply $supply hold $hold out $out \
        current [expr {-[printed $log supply 1]}] match_v $match_v match_i $match_i]
}

# a transient from zero that is read only for the macro's supply current over its last microsecond
proc supply_run {name sources tran_lines stop} {
    set control [list "save i(vsource)" {*}$tran_lines]
    lappend control "meas tran supply_current avg i(vsource) from=[expr {$stop - 1e-6}] to=$stop"
    lappend control "echo supply \$&supply_current"
    set log [simulate $name [deck "startup $name" $sources $control]]
    measure::converged $log
    return [expr {-[printed $log supply 1]}]
}

if {[catch {
    set devices [load_core]

    set vdd [env_value SIGNOFF_VDD]
    set tramp_text [env_value SIGNOFF_TRAMP 10u]
    set tramp [seconds $tramp_text]

    # 20 ns at most from VDD = 1.0 V on, so that a ring of up to 13 MHz shows at any ramp;
    # below it every device is off and the truncation error alone sets the step
    set step [expr {min(20e-9, max(5e-9, $tramp / 4000.0))}]
    set fine_from [expr {$tramp * 1.0 / $vdd}]

    # supply ramp, PWR_OK once the ramp ends
    set stop [expr {$tramp + 10e-6}]
    set sources [concat [supply "0 0 $tramp $vdd"] [reference "{iref}" "0 0 $tramp {iref}"] \
        [power_ok "0 0 $tramp 0 [expr {$tramp + 5e-9}] $vdd"]]
    set ramp [settle ramp $sources [fine_after $fine_from $step $stop] $tramp [expr {$tramp + 5e-6}] $stop]
    puts "ramp $tramp_text, slowest [dict get $ramp slowest]"
    puts [format "settle_us = %.3f" [expr {[dict get $ramp settle] * 1e6}]]
    puts [format "ramp_offset_mv = %.2f" [dict get $ramp offset]]
    puts [format "ripple_mv = %.1f" [expr {[dict get $ramp ripple] * 1e3}]]

    # the seeded operating point against the end of the ramp; own rows hold them to 5 mV and 1 %
    puts [format "seed_match_mv = %.2f" [expr {[dict get $ramp match_v] * 1e3}]]
    puts [format "seed_match_pct = %.3f" [expr {[dict get $ramp match_i] * 1e2}]]

    # a HOLD that never releases, or never holds, leaves release_v unprinted, so its row fails
    if {[catch {measure::release_level {*}[hold_waveforms $ramp]} release]} {
        puts stderr "startup: no release_v: $release"
    } else {
        puts [format "release_v = %.3f" $release]
    }

    # the run at the default ramp alone carries the dips, HOLD's levels and the IREF cases;
    # the rows held at tramp=10u read only its ramp, and the argument ramp leaves them out
    set default_ramp [expr {![info exists ::env(SIGNOFF_TRAMP)] || $::env(SIGNOFF_TRAMP) eq ""}]
    if {$default_ramp && $argv ne "ramp"} {
        # dip to 1.0 V for 5 us from the settled macro; the supervisor drops PWR_OK meanwhile
        set low 1.0
        set sources [concat [supply "0 $vdd 2u $vdd 2.2u $low 7.2u $low 8.2u $vdd"] [reference "{iref}" "0 {iref} 1 {iref}"] \
            [power_ok "0 $vdd 2.1u $vdd 2.105u 0 8.2u 0 8.205u $vdd"]]
        set dip [settle dip $sources [list "tran 5n 20u 0 5n"] 8.2e-6 13.2e-6 20e-6]
        puts "dip, slowest [dict get $dip slowest]"
        puts [format "dip_settle_us = %.3f" [expr {[dict get $dip settle] * 1e6}]]
        puts [format "dip_offset_mv = %.2f" [dict get $dip offset]]

        # transmit droop of 0.3 V for 5 us with PWR_OK high, so WAKE stays low
        set low [expr {$vdd - 0.3}]
        set sources [concat [supply "0 $vdd 2u $vdd 2.2u $low 7.2u $low 8.2u $vdd"] [reference "{iref}" "0 {iref} 1 {iref}"] \
            [power_ok "0 $vdd 1 $vdd"]]
        set droop [settle droop $sources [list "tran 5n 20u 0 5n"] 8.2e-6 13.2e-6 20e-6]
        puts [format "droop_out_mv = %.2f" [dict get $droop out_offset]]
        puts [format "droop_inp_mv = %.2f" [dict get $droop inp_offset]]

        # slow fall to 1.0 V and back, with PWR_OK low below 2.7 V as the supervisor drives it;
        # OUT's ringing is read from the start of the fall to 2 us after the bottom
        set low 1.0
        set fall_end 60e-6
        set warning [expr {$fall_end * ($vdd - 2.7) / ($vdd - $low)}]
        set sources [concat [supply "0 $vdd 60u $low 70u $low 130u $vdd"] [reference "{iref}" "0 {iref} 1 {iref}"] \
            [power_ok "0 $vdd $warning $vdd [expr {$warning + 5e-9}] 0 135u 0 135.005u $vdd"]]
        set levels [settle levels $sources [list "tran 20n 140u 0 20n"] 130e-6 135e-6 140e-6]
        set fall_times {}
        set fall_out {}
        foreach t [dict get $levels times] value [dict get $levels out] {
            if {$t <= $fall_end + 2e-6} {
                lappend fall_times $t
                lappend fall_out $value
            }
        }
        puts [format "fall_ripple_mv = %.1f" [expr {[measure::ripple $fall_times $fall_out 0.5e-6] * 1e3}]]
        if {[catch {
            set assert [measure::assert_level {*}[hold_waveforms $levels]]
            set slow_release [measure::release_level {*}[hold_waveforms $levels]]
        } message]} {
            puts stderr "startup: no HOLD levels: $message"
        } else {
            puts [format "assert_v = %.3f" $assert]
            puts [format "slow_release_v = %.3f" $slow_release]
            puts [format "hysteresis_v = %.3f" [expr {$slow_release - $assert}]]
        }

        # IREF open through the ramp, against the supply current at the end of the ramp run
        set sources [concat [supply "0 0 $tramp $vdd"] [reference 0 "0 0 1 0"] \
            [power_ok "0 0 $tramp 0 [expr {$tramp + 5e-9}] $vdd"]]
        set open_stop [expr {$tramp + 30e-6}]
        # only the last microsecond is read
        set open_current [supply_run open $sources [fine_after [expr {$open_stop - 2e-6}] 20e-9 $open_stop] $open_stop]
        set operating [dict get $ramp current]
        puts [format "operating_ma = %.3f" [expr {$operating * 1e3}]]
        puts [format "iref_open_ma = %.3f" [expr {$open_current * 1e3}]]
        puts [format "iref_open_ratio = %.3f" [expr {$open_current / $operating}]]

        # IREF arriving 50 us after PWR_OK, with a 100 ns edge
        set arrival [expr {$tramp + 50e-6}]
        set late_stop [expr {$arrival + 20e-6}]
        set sources [concat [supply "0 0 $tramp $vdd"] [reference "{iref}" "0 0 $arrival 0 [expr {$arrival + 100e-9}] {iref}"] \
            [power_ok "0 0 $tramp 0 [expr {$tramp + 5e-9}] $vdd"]]
        set late [settle late $sources [fine_after [expr {$arrival - 1e-6}] 5e-9 $late_stop] $arrival [expr {$arrival + 5e-6}] $late_stop]
        puts "late IREF, slowest [dict get $late slowest]"
        puts [format "late_settle_us = %.3f" [expr {[dict get $late settle] * 1e6}]]
        puts [format "late_out_mv = %.2f" [dict get $late out_offset]]
        puts [format "late_inp_mv = %.2f" [dict get $late inp_offset]]
    }
} message]} {
    puts stderr "startup: $message"
    exit 1
}
