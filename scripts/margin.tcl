source [file join [file dirname [info script]] command.tcl]

# devices meant to stay saturated: name model drain gate source
set saturated {
    tail          sg13_hv_pmos xfc_taild     vbp1          vdd
    input_p       sg13_hv_pmos xfc_fr        inp           xfc_tail
    input_n       sg13_hv_pmos xfc_fl        inn           xfc_tail
    sink1         sg13_hv_nmos xfc_fl        iref          xfc_sl
    sink2         sg13_hv_nmos xfc_fr        iref          xfc_sr
    casn1         sg13_hv_nmos xfc_xl        vbn2          xfc_fl
    casn2         sg13_hv_nmos gn            vbn2          xfc_fr
    casp1         sg13_hv_pmos xfc_xl        vbp2          xfc_tl
    casp2         sg13_hv_pmos gp            vbp2          xfc_tr
    top1          sg13_hv_pmos xfc_tl        xfc_xl        vdd
    top2          sg13_hv_pmos xfc_tr        xfc_xl        vdd
    out_p         sg13_hv_pmos out           gp            vdd
    out_n         sg13_hv_nmos out           gn            vss
    float_n       sg13_hv_nmos gp            xab_vbnf      gn
    float_p       sg13_hv_pmos gn            xab_vbpf      gp
    repn_src      sg13_hv_pmos xab_vbnf      vbp1          vdd
    repn_float    sg13_hv_nmos xab_vbnf      xab_vbnf      xab_rn
    repn_out      sg13_hv_nmos xab_rn        xab_rn        vss
    repp_src      sg13_hv_nmos xab_vbpf      iref          xab_sp
    repp_float    sg13_hv_pmos xab_vbpf      xab_vbpf      xab_rp
    repp_out      sg13_hv_pmos xab_rp        xab_rp        vdd
    ref           sg13_hv_nmos iref          iref          xbias_sref
    diode         sg13_hv_pmos xbias_pa      vbp1          vddb
    diode_cas     sg13_hv_pmos vbp1          vbp2          xbias_pa
    loop_cas      sg13_hv_nmos vbp1          vbn2          xbias_na
    loop          sg13_hv_nmos xbias_na      iref          xbias_sna
    casn_src      sg13_hv_pmos xbias_pb      vbp1          vddb
    casn_src_cas  sg13_hv_pmos vbn2          vbp2          xbias_pb
    casn_diode    sg13_hv_nmos vbn2          vbn2          xbias_sv
    casp_diode    sg13_hv_pmos vbp2          vbp2          xbias_pv
    casp_sink     sg13_hv_nmos vbp2          iref          xbias_snp
}

# one finger stands for its device: every finger has the same nets
proc margin_lets {} {
    global devices saturated
    set lets {}
    foreach {name model drain gate source} $saturated {
        set finger [lindex [devices::find $devices $model $drain $gate $source] 0]
        set vds [devices::probe xcore $finger vds]
        set vdss [devices::probe xcore $finger vdss]
        lappend lets "let m_$name = abs($vds) - abs($vdss)"
    }
    return $lets
}

proc margin_saves {} {
    global devices saturated
    set vectors {}
    foreach {name model drain gate source} $saturated {
        set finger [lindex [devices::find $devices $model $drain $gate $source] 0]
        lappend vectors [devices::probe xcore $finger vds] [devices::probe xcore $finger vdss]
    }
    return "save v(inp) v(out) v(vmid) i(vprobe_amp) [join $vectors]"
}

proc output_current {} {
    global devices
    set terms {}
    foreach device [devices::find $devices sg13_hv_nmos out gn vss] {
        lappend terms "abs([devices::probe xcore $device ids])"
    }
    return "let iq = [join $terms { + }]"
}

if {[catch {
    set devices [load_core]
    set vdd [env_value SIGNOFF_VDD]
    set iref [env_value SIGNOFF_IREF]

    set sources [list \
        "xsupply vdd 0 supply ramped=0" \
        "xiref iref 0 iref_source ramped=0" \
        "vpwrok pwr_ok 0 dc $vdd" \
        ".param amplitude=0.1" \
        "vdrive drive 0 dc 0 ac 1 sin(0 {amplitude} 5e6 0)"]

    # at rest, then under 1.8 Vpp at 5 MHz from the fifth period on; the margins are smooth minima,
    # which a 1 ns step (200 points a period) reads within 0.01 mV of a 0.5 ns one
    set control [list {*}[opstart::control margin.sp] [margin_saves] op [opstart::check margin.sp]]
    lappend control [output_current] "echo quiescent \$&iq"
    foreach line [margin_lets] {
        lappend control $line "echo rest [lindex $line 1] \$&[lindex $line 1]"
    }
    lappend control "ac lin 1 5e6 5e6" "let source_peak = 0.9 / mag(v(out))" \
        "alterparam amplitude = \$&source_peak" reset [margin_saves] \
        {*}[fine_after 0.8u 1n 2.4u 0.8u] "meas tran out_pp pp v(out)" "echo swing \$&out_pp"
    foreach line [margin_lets] {
        set name [lindex $line 1]
        lappend control $line "let low_$name = vecmin($name)" "echo signal $name \$&low_$name"
    }
    set log [simulate margin [deck "margin: saturation margins at rest and under signal" $sources $control]]

    # the output stage's current is this bench's own figure (output_iq), judged by its row
    measure::opcheck $log output

    if {![regexp -line {^\s*swing\s+(\S+)} $log -> swing] || abs([measure::number $swing swing] - 1.8) > 0.05} {
        error "output swing is not 1.8 Vpp"
    }
    set worst {}
    set count 0
    foreach {- state name value} [regexp -all -line -inline {^\s*(rest|signal)\s+m_(\S+)\s+(\S+)} $log] {
        set value [measure::number $value "$state $name"]
        incr count
        if {![llength $worst] || $value < [lindex $worst 0]} {
            set worst [list $value $name $state]
        }
    }
    if {$count != 2 * [llength $saturated] / 5} {
        error "$count margins printed"
    }
    if {![regexp -line {^\s*quiescent\s+(\S+)} $log -> iq]} {
        error "quiescent current not printed"
    }
    set iq [measure::number $iq "quiescent current"]
    lassign $worst value name state
    puts "least margin: $name, $state"
    puts [format "margin_mv = %.1f" [expr {$value * 1e3}]]
    puts [format "iq_ua = %.1f" [expr {$iq * 1e6}]]
    puts [format "iq_per_iref = %.2f" [expr {$iq / $iref}]]
} message]} {
    puts stderr "margin: $message"
    exit 1
}
