source [file join [file dirname [info script]] measure.tcl]

proc data {name} {
    return [file join $::env(SIGNOFF_DIR) $name]
}

proc loop_figures {} {
    set rows [measure::read_table [data loop.dat] 7]
    set freqs {}
    set loop {}
    foreach row $rows {
        lassign $row freq va_re va_im vb_re vb_im ia_re ia_im
        lappend freqs $freq
        lappend loop [measure::tian [list $va_re $va_im] [list $vb_re $vb_im] [list $ia_re $ia_im]]
    }
    lassign [measure::phase_margin $freqs $loop] margin crossover
    puts [format "crossover %.2f MHz" [expr {$crossover / 1e6}]]
    puts [format "pm_deg = %.2f" $margin]
}

proc thd_figures {{file thd.dat}} {
    set rows [measure::read_table [data $file] 2]
    set result [measure::distortion [measure::column $rows 0] [measure::column $rows 1] 5e6]
    foreach name {thd hd2 hd3} {
        puts [format "%s_dbc = %.2f" $name [dict get $result $name]]
    }
}

proc teststep_figures {} {
    set rows [measure::read_table [data step_test.dat] 3]
    set ratio [measure::step_ratio [measure::column $rows 0] [measure::column $rows 1] \
        [measure::column $rows 2] -1.0 150e-9]
    puts [format "error_pct = %.3f" [expr {$ratio - 100.0}]]
}

set bench [lindex $argv 0]
if {[catch {
    set log [measure::read_file [data run.log]]
    # the open-loop bench has no wake cell
    measure::opcheck $log [expr {$bench eq "openloop" ? {wake} : {}}]
    switch -- $bench {
        ac - noise - power - echo - powerup - ramp - mode - testecho - toggle - psrr - overload {}
        loop { loop_figures }
        thd { thd_figures }
        openloop { thd_figures openloop.dat }
        teststep { teststep_figures }
        default { error "unknown bench '$bench'" }
    }
} message]} {
    puts stderr "post $bench: $message"
    exit 1
}
