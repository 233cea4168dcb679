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
    return "save v(inp) v(out) v(vmid) i(vprobe_amp) i(vprobe_bias) [join $vectors]"
}

# currents at full supply, then a transient; returns the settling of the slowest
proc settle {name sources tran_line start read_at} {
    global devices
    lassign [branch_lets] lets names
    set control [list [saves] op]
    lappend control "echo opcheck vmid \$&v(vmid)" "echo opcheck inp \$&v(inp)" "echo opcheck out \$&v(out)"
    lappend control {*}$lets
    lappend control "echo final amplifier \$&i(vprobe_amp)" "echo final bias \$&i(vprobe_bias)"
    foreach branch $names {
        lappend control "echo final $branch \$&$branch"
    }
    lappend control $tran_line {*}$lets
    lappend control "let inp_error = abs(v(inp) - v(vmid))" "let out_error = abs(v(out) - v(vmid))"
    lappend control "meas tran inp_offset find inp_error at=$read_at" "meas tran out_offset find out_error at=$read_at"
    lappend control "echo offsets \$&inp_offset \$&out_offset"
    lappend control "wrdata $name.dat i(vprobe_amp) i(vprobe_bias) [join $names] v(out)"
    set log [simulate $name [deck "startup $name" $sources $control]]
    measure::opcheck $log

    set finals {}
    foreach {- branch value} [regexp -all -line -inline {^\s*final\s+(\S+)\s+(\S+)} $log] {
        dict set finals $branch [measure::number $value "final $branch"]
    }
    if {[dict size $finals] != [llength $names] + 2} {
        error "$name: [dict size $finals] final currents printed"
    }
    set rows [measure::read_table [file join $::env(SIGNOFF_DIR) $name.dat] [expr {2 * [dict size $finals] + 2}]]
    set times [measure::column $rows 0]
    set waveforms {}
    set index 1
    dict for {branch final} $finals {
        dict set waveforms $branch [list $times [measure::column $rows $index] $final]
        incr index 2
    }
    if {![regexp -line {^\s*offsets\s+(\S+)\s+(\S+)} $log -> inp_offset out_offset]} {
        error "$name: offsets not printed"
    }
    set offset [expr {1e3 * max([measure::number $inp_offset "inp offset"], [measure::number $out_offset "out offset"])}]
    lassign [measure::worst_settle $waveforms 0.01 $start] slowest time

    # ringing of OUT while the precharge holds it, up to 1 us past the ramp
    set out_times {}
    set out_values {}
    foreach t $times value [measure::column $rows end] {
        if {$t <= $start + 1e-6} {
            lappend out_times $t
            lappend out_values $value
        }
    }
    set ripple [measure::ripple $out_times $out_values 0.5e-6]
    return [list $slowest $time $offset $ripple]
}

if {[catch {
    set devices [load_core]

    set vdd [env_value SIGNOFF_VDD]
    set tramp_text [env_value SIGNOFF_TRAMP 10u]
    set tramp [seconds $tramp_text]
    set step [expr {max(5e-9, $tramp / 4000.0)}]

    # supply ramp, PWR_OK once the ramp ends
    set stop [expr {$tramp + 10e-6}]
    set sources [list \
        "xsupply vdd 0 supply ramped=1 tramp=$tramp" \
        "xiref iref 0 iref_source ramped=1 tramp=$tramp" \
        "vpwrok pwrok_source 0 dc $vdd pwl(0 0 $tramp 0 [expr {$tramp + 5e-9}] $vdd)" \
        "rpwrok pwrok_source pwr_ok 1k" \
        "vdrive drive 0 dc 0"]
    lassign [settle ramp $sources "tran $step $stop 0 $step" $tramp [expr {$tramp + 5e-6}]] slowest time offset ripple
    puts "ramp $tramp_text, slowest $slowest"
    puts [format "settle_us = %.3f" [expr {$time * 1e6}]]
    puts [format "ramp_offset_mv = %.2f" $offset]
    puts [format "ripple_mv = %.1f" [expr {$ripple * 1e3}]]

    # dip to 1.0 V for 5 us from the settled macro; the supervisor drops PWR_OK meanwhile
    if {$tramp_text eq "10u"} {
        set low 1.0
        set sources [list \
            "vsource source 0 dc $vdd pwl(0 $vdd 2u $vdd 2.2u $low 7.2u $low 8.2u $vdd)" \
            "rsource source vdd 0.2" \
            "xiref iref 0 iref_source ramped=0" \
            "vpwrok pwrok_source 0 dc $vdd pwl(0 $vdd 2.1u $vdd 2.105u 0 8.2u 0 8.205u $vdd)" \
            "rpwrok pwrok_source pwr_ok 1k" \
            "vdrive drive 0 dc 0"]
        lassign [settle dip $sources "tran 5n 20u 0 5n" 8.2e-6 13.2e-6] slowest time offset ripple
        puts "dip, slowest $slowest"
        puts [format "dip_settle_us = %.3f" [expr {$time * 1e6}]]
        puts [format "dip_offset_mv = %.2f" $offset]
    }
} message]} {
    puts stderr "startup: $message"
    exit 1
}
