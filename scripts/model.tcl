source [file join [file dirname [info script]] command.tcl]
source [file join [file dirname [info script]] fit.tcl]

set transistors "xcore vdd vdd 0 inp inn out iref rdy lna_core"
set model "ncore vdd vdd 0 inp inn out iref rdy lna_ota_fit"
set fit_file [file join [env_value SIGNOFF_DIR] fit.inc]

proc table {name columns} {
    return [measure::read_table [file join $::env(SIGNOFF_DIR) $name] $columns]
}

proc analysis_seconds {log} {
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
        error "no analysis time in the log"
    }
    return [measure::number $seconds "analysis time"]
}

# the core alone with its real load, driven from mid-supply through 50 Ohm; a lag-lead servo
# from OUT to INN holds the DC point with a gain of 0.001 above 100 kHz, and its source
# drives INN for the second admittance run
proc openloop {name title core control} {
    global root netlist_files fit_file
    set lines [list $title ".include $::env(SIGNOFF_HEADER)"]
    foreach file $netlist_files {
        lappend lines ".include $file"
    }
    lappend lines ".include [file join $root benches parts.spice]"
    lappend lines {*}[fit_include]
    lappend lines {
.param amplitude=1m common=0 common_phase=0
xsupply vdd 0 supply ramped=0
xiref iref 0 iref_source ramped=0
xmid vdd 0 vmid vmid
xfb inp_load inn_load out vmid 0 fbnet
cload out 0 5p
vcenter center 0 dc {vdd/2} sin({vdd/2} {common} 5e6 0 0 {common_phase})
vdrive drive center dc 0 ac 1 sin(0 {amplitude} 5e6 0)
rdrive drive inp_pin 50 noisy=0
vprobe_inp inp_pin inp dc 0
vprobe_inn inn_pin inn dc 0
rservo out inn_pin 1.6meg noisy=0
rzero inn_pin servo 1.6k noisy=0
cservo servo servo_drive 1n
vservo servo_drive 0 dc 0 ac 0 sin(0 {common} 5e6 0 0 {common_phase})} $core
    lappend lines .control {*}[opstart::control $name.sp] \
        "save v(inp) v(inn) v(out) v(vmid) i(vprobe_inp) i(vprobe_inn)" op [opstart::check $name.sp]
    lappend lines {*}$control "rusage time" .endc .end
    return [join $lines \n]
}

# drive for 0.9 V peak at OUT, then 92 periods for the servo to settle and 8 coherent ones;
# both inputs also carry the common-mode swing that the closed loop puts on them (OUT over the
# closed-loop gain), because the input pair's response to it is much of the closed loop's HD2
proc distortion {name core gain} {
    lassign $gain magnitude phase
    set control [list "ac lin 1 5e6 5e6" \
        "let source_peak = 0.9 / mag(v(out))" \
        "let common = 0.9 / $magnitude" \
        "let common_phase = 180 / pi * ph(v(out)) - $phase" \
        {alterparam amplitude = $&source_peak} \
        {alterparam common = $&common} \
        {alterparam common_phase = $&common_phase} \
        reset "save v(out)" {*}[fine_after 18.4u 0.25n 20u 18.4u] "linearize v(out)" "wrdata distortion.dat v(out)"]
    set log [simulate $name [openloop $name "model $name" $core $control]]
    measure::opcheck $log [op_skip $core 0]
    set rows [table distortion.dat 2]
    set times [measure::column $rows 0]
    set values [measure::column $rows 1]
    return [list [measure::phasors $times $values 5e6 3] [measure::distortion $times $values 5e6]]
}

# settled supply, IREF and PWR_OK, and the operating point's check
set settled {
    "xsupply vdd 0 supply ramped=0"
    "xiref iref 0 iref_source ramped=0"
    "vpwrok pwrok_source 0 dc {vdd}"
    "rpwrok pwrok_source pwr_ok 1k"
}
# the seeded start, the control's first line (its saves), then the operating point and its check
proc with_operating_point {name control} {
    return [list {*}[opstart::control $name.sp] [lindex $control 0] op [opstart::check $name.sp] {*}[lrange $control 1 end]]
}

# what a deck's check cannot print: the Verilog-A core has no bias nets or branches, and the
# open-loop rig has no wake cell
proc op_skip {core macro} {
    set skip [expr {$macro ? {} : {wake}}]
    if {[string match *lna_ota_fit* $core]} {
        lappend skip hold rdy refok iref tail output
    }
    return $skip
}

# a transient at the largest step of tstep inside each window {from to ...} and at the truncation
# error's own step between them, paused and resumed as in fine_after; a window may start at 0
proc fine_windows {step stop windows} {
    set lines {}
    set run "tran $step $stop"
    foreach {from to} $windows {
        if {[seconds $from] > 0.0} {
            if {$run ne "resume"} {
                lappend lines "set nostepsizelimit"
            }
            lappend lines "stop when time > $from" $run "unset nostepsizelimit" "delete all"
            set run resume
        }
        lappend lines "stop when time > $to" $run "set nostepsizelimit" "delete all"
        set run resume
    }
    return [list {*}$lines resume "unset nostepsizelimit"]
}

# closed loop in the macro: steps of +0.5 V and then -1 V at INP, which ask OUT for more than either
# rail, from 50 Ohm and through 10 nF because the transducer's motional branch would round a step off
set step_sources [concat $settled {
    "vdrive drive 0 dc 0"
    "vstep step_source 0 dc 0 pwl(0 0 50n 0 51n 0.5 600n 0.5 601n -0.5)"
    "rstep step_source step_couple 50"
    "cstep step_couple inp 10n"
}]
# the fine step covers each edge (51 and 601 ns) and the 200 ns after it; in between OUT rests
# at a rail. linearize still samples core and model alike on the 0.1 ns grid from 0 to 1.2 us
set step_control [list "save v(inp) v(out) v(vmid) v(vdd)" {*}[fine_windows 0.1n 1.2u {49n 250n 599n 800n}] \
    "linearize v(out) v(vdd)" "wrdata step.dat v(out) v(vdd)"]

proc step {name core} {
    global step_sources step_control
    set control [with_operating_point $name $step_control]
    set log [simulate $name [deck "model $name" [concat $step_sources [fit_include]] $control [core_line $core]]]
    measure::opcheck $log [op_skip $core 1]
    file rename -force [file join $::env(SIGNOFF_DIR) step.dat] [file join $::env(SIGNOFF_DIR) $name.dat]
    set rows [table $name.dat 4]
    set times [measure::column $rows 0]
    set out [measure::column $rows 1]
    set slopes [fit::slopes $times $out]
    set supply [tcl::mathfunc::min {*}[measure::column $rows 3]]
    dict set slopes high [expr {$supply - [tcl::mathfunc::max {*}$out]}]
    dict set slopes low [tcl::mathfunc::min {*}$out]
    return $slopes
}

# closed loop in the macro: gain at 5 MHz, then a full-scale echo burst of 12 cycles for the CPU time
set closed_sources [concat $settled {
    ".param amplitude=0.1"
    "vburst drive burst_end dc 0 ac 1 sin(0 {amplitude} 5e6 100n)"
    "vburst_end burst_end 0 dc 0 sin(0 {-amplitude} 5e6 2.5u)"
}]
set closed_control {
    "save v(inp) v(out) v(vmid) v(iref) i(vprobe_amp) i(vprobe_bias)"
    {echo supply amplifier $&i(vprobe_amp)}
    {echo supply bias $&i(vprobe_bias)}
    {echo supply iref $&v(iref)}
    "ac lin 1 5e6 5e6"
    "let gain = vdb(out) - vdb(inp)"
    "let phase = 180 / pi * (ph(v(out)) - ph(v(inp)))"
    {echo closed gain $&gain}
    {echo closed phase $&phase}
    "let source_peak = 0.9 / mag(v(out))"
    "alterparam amplitude = $&source_peak"
    reset
    "save v(inp) v(out)"
}
# the burst's lead-in keeps the fine step, because a coarse one moved both peak-to-peak readings
# by 0.7 %; nothing is read after 2.1 us
lappend closed_control {*}[fine_windows 0.5n 3u {0 2.1u}] {*}{
    "meas tran out_pp pp v(out) from=1.3u to=2.1u"
    "meas tran inp_pp pp v(inp) from=1.3u to=2.1u"
    "let echo_gain = 20 * log10(out_pp / inp_pp)"
    {echo closed echo $&echo_gain}
}

proc closed {name core} {
    global closed_sources closed_control
    set control [with_operating_point $name $closed_control]
    set log [simulate $name [deck "model $name" [concat $closed_sources [fit_include]] $control [core_line $core]]]
    measure::opcheck $log [op_skip $core 1]
    set result [dict create seconds [analysis_seconds $log]]
    foreach {- group name value} [regexp -all -line -inline {^\s*(supply|closed)\s+(\S+)\s+(\S+)\s*$} $log] {
        dict set result $name [measure::number $value "$group $name"]
    }
    foreach name {gain phase echo} {
        if {![dict exists $result $name]} {
            error "$name not printed in $name.log"
        }
    }
    return $result
}

proc fit_include {} {
    global fit_file
    return [expr {[file exists $fit_file] ? [list ".include $fit_file"] : {}}]
}

# the macro's instance names its supplies vdd_amp and vdd_bias
proc core_line {core} {
    return [string map {"core vdd vdd 0" "core vdd_amp vdd_bias 0"} $core]
}

# small-signal runs: two admittance runs and the noise
set small_control {
    "ac dec 20 10 1g"
    "wrdata drive_inp.dat v(inp) v(inn) v(out) i(vprobe_inp) i(vprobe_inn)"
    "alter @vdrive\[acmag\]=0"
    "alter @vservo\[acmag\]=1"
    "ac dec 20 10 1g"
    "wrdata drive_inn.dat v(inp) v(inn) v(out) i(vprobe_inp) i(vprobe_inn)"
    "alter @vdrive\[acmag\]=1"
    "alter @vservo\[acmag\]=0"
    "save all"
    "noise v(out) vdrive dec 20 100k 30meg"
    "setplot previous"
    "wrdata noise.dat inoise_spectrum"
}

# complex values of a wrdata row: x re im for each vector
proc complex_row {row count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [lrange $row [expr {3 * $i + 1}] [expr {3 * $i + 2}]]
    }
    return $values
}

proc small_signal {} {
    global transistors small_control
    set log [simulate small [openloop small "model small signal" $transistors $small_control]]
    measure::opcheck $log [op_skip $transistors 0]
    set rows_a [table drive_inp.dat 15]
    set rows_b [table drive_inn.dat 15]
    if {[llength $rows_a] != [llength $rows_b]} {
        error "admittance runs differ in length"
    }

    set response {}
    set caps {}
    foreach row_a $rows_a row_b $rows_b {
        set freq [lindex $row_a 0]
        lassign [complex_row $row_a 5] vp vn out ip in
        set vd [list [expr {[lindex $vp 0] - [lindex $vn 0]}] [expr {[lindex $vp 1] - [lindex $vn 1]}]]
        # below 1 kHz the core has a doublet, and above 200 MHz further poles, that the model leaves out
        if {$freq >= 1e3 && $freq <= 2e8} {
            lappend response $freq [measure::cdiv $out $vd]
        }
        if {$freq == [lindex $rows_a 0 0]} {
            set low_gain [fit::magnitude [measure::cdiv $out $vd]]
        }

        # a probe's current flows from its first node, so into the core's pin
        if {$freq >= 1e6 && $freq <= 10e6} {
            lassign [complex_row $row_b 5] vp_b vn_b - ip_b in_b
            lappend caps [fit::input_caps $freq [list $vp $vn $ip $in] [list $vp_b $vn_b $ip_b $in_b]]
        }
    }
    if {![llength $caps]} {
        error "no admittance points between 1 and 10 MHz"
    }
    set result [fit::response $response]
    dict set result low_gain $low_gain
    foreach name {cinp cinn cdiff} {
        set sum 0.0
        foreach point $caps {
            set sum [expr {$sum + [dict get $point $name]}]
        }
        dict set result $name [expr {$sum / [llength $caps]}]
    }

    set rows [table noise.dat 2]
    dict set result vn [fit::noise_floor [measure::column $rows 0] [measure::column $rows 1] 1e6 10e6]
    dict set result vn_5mhz [measure::at [measure::column $rows 0] [measure::column $rows 1] 5e6]
    return $result
}

proc write_fit {params} {
    global fit_file
    set card ".model lna_ota_fit lna_ota"
    foreach name {a0 f1 f2 tz cinp cinn cdiff vn slew_rate k2 k3 head_high head_low iq iqb riref} {
        append card [format " %s=%.6e" $name [dict get $params $name]]
    }
    set channel [open $fit_file w]
    puts $channel "* fitted by scripts/model.tcl at corner $::env(SIGNOFF_CORNER)"
    puts $channel $card
    close $channel
}

# the model's symmetric slew is fitted to the slower edge of the transistors;
# the tanh never quite reaches its limit, so the rate is scaled until the model's steepest edge agrees
proc fit_slew {params target} {
    global model
    dict set params slew_rate $target
    for {set run 1} {$run <= 4} {incr run} {
        write_fit $params
        set reached [dict get [step step_model_$run $model] worst]
        set ratio [expr {$target / $reached}]
        if {abs($ratio - 1.0) < 0.02} {
            return $params
        }
        dict set params slew_rate [expr {[dict get $params slew_rate] * $ratio}]
    }
    error [format "slew fit did not converge: %.3g V/us against %.3g V/us after 4 runs" \
        [expr {$reached * 1e-6}] [expr {$target * 1e-6}]]
}

if {[catch {
    load_core

    set params [small_signal]
    set core_step [step step_core $transistors]
    set core_closed [closed closed_core $transistors]
    set gain [list [expr {pow(10.0, [dict get $core_closed gain] / 20.0)}] [dict get $core_closed phase]]
    lassign [distortion distortion_core $transistors $gain] core_phasors core_distortion

    dict set params head_high [expr {max(0.0, [dict get $core_step high])}]
    dict set params head_low [expr {max(0.0, [dict get $core_step low])}]
    dict set params iq [expr {abs([dict get $core_closed amplifier])}]
    dict set params iqb [expr {abs([dict get $core_closed bias])}]
    dict set params riref [expr {[dict get $core_closed iref] / [env_value SIGNOFF_IREF]}]
    dict set params k2 0.0
    dict set params k3 0.0
    set params [fit_slew $params [dict get $core_step worst]]

    # the tanh of the first stage makes some third harmonic of its own
    write_fit $params
    lassign [distortion distortion_base $model $gain] base_phasors
    set params [dict merge $params [fit::polynomial $core_phasors $base_phasors]]
    write_fit $params

    lassign [distortion distortion_model $model $gain] - model_distortion
    set model_closed [closed closed_model $model]

    lassign [list [dict get $params a0] [dict get $params f1] [dict get $params f2] [dict get $params tz]] a0 f1 f2 tz
    set gbw [fit::unity [list $a0 $f1 $f2 $tz]]
    puts [format "a0_db = %.2f" [expr {20.0 * log10($a0)}]]
    puts [format "a0_core_10hz_db = %.2f" [expr {20.0 * log10([dict get $params low_gain])}]]
    puts [format "f1_khz = %.3f" [expr {$f1 * 1e-3}]]
    puts [format "f2_mhz = %.2f" [expr {$f2 * 1e-6}]]
    puts [format "tz_ns = %.4f" [expr {$tz * 1e9}]]
    puts [format "fit_rms = %.4f" [dict get $params rms]]
    puts [format "gbw_fit_mhz = %.2f" [expr {$gbw * 1e-6}]]
    puts [format "cinp_pf = %.4f" [expr {[dict get $params cinp] * 1e12}]]
    puts [format "cinn_pf = %.4f" [expr {[dict get $params cinn] * 1e12}]]
    puts [format "cdiff_pf = %.4f" [expr {[dict get $params cdiff] * 1e12}]]
    puts [format "vn_fit_nv = %.4f" [expr {[dict get $params vn] * 1e9}]]
    puts [format "vn_core_5mhz_nv = %.4f" [expr {[dict get $params vn_5mhz] * 1e9}]]
    puts [format "slew_rise_v_per_us = %.1f" [expr {[dict get $core_step rise] * 1e-6}]]
    puts [format "slew_fall_v_per_us = %.1f" [expr {[dict get $core_step fall] * 1e-6}]]
    puts [format "slew_fit_v_per_us = %.1f" [expr {[dict get $params slew_rate] * 1e-6}]]
    puts [format "head_high_v = %.3f" [dict get $params head_high]]
    puts [format "head_low_v = %.3f" [dict get $params head_low]]
    puts [format "k2_per_v = %.4g" [dict get $params k2]]
    puts [format "k3_per_v2 = %.4g" [dict get $params k3]]
    foreach name {hd2 hd3} {
        puts [format "%s_core_dbc = %.2f" $name [dict get $core_distortion $name]]
        puts [format "%s_model_dbc = %.2f" $name [dict get $model_distortion $name]]
    }
    puts [format "iq_ma = %.4f" [expr {[dict get $params iq] * 1e3}]]
    puts [format "gain_core_db = %.4f" [dict get $core_closed gain]]
    puts [format "gain_model_db = %.4f" [dict get $model_closed gain]]
    puts [format "gain_error_db = %.4f" [expr {[dict get $model_closed gain] - [dict get $core_closed gain]}]]
    puts [format "echo_error_db = %.4f" [expr {[dict get $model_closed echo] - [dict get $core_closed echo]}]]
    puts [format "cpu_core_s = %.3f" [dict get $core_closed seconds]]
    puts [format "cpu_model_s = %.3f" [dict get $model_closed seconds]]
    puts [format "cpu_ratio = %.1f" [expr {[dict get $core_closed seconds] / max([dict get $model_closed seconds], 1e-3)}]]
} message]} {
    puts stderr "model: $message"
    exit 1
}
