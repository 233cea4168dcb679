package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts longrun.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests longrun]
file delete -force $scratch
file mkdir $scratch

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc complaint {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [lindex [split $message \n] 0]
    }
    return "no failure"
}

# amplitude steps

test amplitudes-ends {the train rises from 1/100 of full scale to full scale} -body {
    set fractions [longrun::amplitudes 16 40.0]
    list [llength $fractions] [near [lindex $fractions 0] 0.01 1e-12] [near [lindex $fractions end] 1.0 1e-12]
} -result {16 1 1}

test amplitudes-equal-steps {every step is 40/15 dB} -body {
    set fractions [longrun::amplitudes 16 40.0]
    set steps {}
    foreach low [lrange $fractions 0 end-1] high [lrange $fractions 1 end] {
        lappend steps [near [expr {20.0 * log10($high / $low)}] [expr {40.0 / 15}] 1e-9]
    }
    lsort -unique $steps
} -result 1

test amplitudes-one-step {a single burst has no ramp} -body {
    longrun::amplitudes 1 40.0
} -returnCodes error -result {an amplitude ramp needs at least two steps}

# burst windows

test windows-train {bursts 4 us apart, gain from cycle 6 to 10, baseline in the 200 ns before the next start} -body {
    set windows [longrun::burst_windows 16 100e-9 4e-6 5e6 12 {6 10} 200e-9]
    set third [lindex $windows 2]
    list [llength $windows] \
        [near [dict get $third start] 8.1e-6 1e-15] [near [dict get $third end] 10.5e-6 1e-15] \
        [near [dict get $third gain_from] 9.3e-6 1e-15] [near [dict get $third gain_to] 10.1e-6 1e-15] \
        [near [dict get $third base_from] 11.9e-6 1e-15] [near [dict get $third base_to] 12.1e-6 1e-15] \
        [near [dict get [lindex $windows end] base_to] 64.1e-6 1e-15]
} -result {16 1 1 1 1 1 1 1}

test windows-overlap {a burst that fills its pitch leaves no baseline} -body {
    longrun::burst_windows 16 100e-9 4e-6 5e6 20 {6 10} 200e-9
} -returnCodes error -result {bursts of 4 us leave no baseline within a pitch of 4 us}

test windows-outside {a gain window past the burst's end fails} -body {
    longrun::burst_windows 16 100e-9 4e-6 5e6 12 {6 14} 200e-9
} -returnCodes error -result {gain window of cycles 6 to 14 lies outside a burst of 12 cycles}

# csv writer and reader

test csv-round-trip {rows read back as written} -body {
    set path [file join $scratch round.csv]
    longrun::write_csv $path {corner freq_mhz vpp thd_dbc} {{tt 5 1.8 -65.84} {ss_hot 15 1.8 -41.20}}
    set rows [longrun::read_csv $path {corner freq_mhz vpp thd_dbc}]
    list [measure::read_file $path] [dict get [lindex $rows 1] corner] [dict get [lindex $rows 1] thd_dbc]
} -result [list "corner,freq_mhz,vpp,thd_dbc\ntt,5,1.8,-65.84\nss_hot,15,1.8,-41.20\n" ss_hot -41.20]

test decimal-zero {a figure that rounds to zero is written without a sign} -body {
    list [longrun::decimal -0.0004 3] [longrun::decimal -0.0006 3] [longrun::decimal 0.0 2]
} -result {0.000 -0.001 0.00}

test csv-empty-field {an empty field is never written} -body {
    longrun::write_csv [file join $scratch empty.csv] {corner thd_dbc} {{tt {}}}
} -returnCodes error -match glob -result {*field '' cannot be written}

test csv-comma {a field with a comma is never written} -body {
    longrun::write_csv [file join $scratch comma.csv] {corner thd_dbc} {{tt,ss -60}}
} -returnCodes error -match glob -result {*field 'tt,ss' cannot be written}

test csv-missing {a missing table fails} -body {
    complaint {longrun::read_csv [file join $scratch none.csv] {corner thd_dbc}}
} -result "no table [file join $scratch none.csv]"

test csv-header {a table with other columns fails} -body {
    set path [file join $scratch header.csv]
    write_text $path "corner,frequency,vpp,thd_dbc\ntt,5,1.8,-60\n"
    complaint {longrun::read_csv $path {corner freq_mhz vpp thd_dbc}}
} -result "[file join $scratch header.csv]: header is 'corner,frequency,vpp,thd_dbc', expected corner,freq_mhz,vpp,thd_dbc"

test csv-not-a-number {a figure that is not a number fails} -body {
    set path [file join $scratch nan.csv]
    write_text $path "corner,freq_mhz,vpp,thd_dbc\ntt,5,1.8,nan\n"
    complaint {longrun::read_csv $path {corner freq_mhz vpp thd_dbc}}
} -result "[file join $scratch nan.csv]: thd_dbc is not a number: tt,5,1.8,nan"

test csv-short-row {a row with a field missing fails} -body {
    set path [file join $scratch short.csv]
    write_text $path "corner,freq_mhz,vpp,thd_dbc\ntt,5,-60\n"
    complaint {longrun::read_csv $path {corner freq_mhz vpp thd_dbc}}
} -result "[file join $scratch short.csv]: expected 4 fields: tt,5,-60"

test csv-no-rows {a header alone fails} -body {
    set path [file join $scratch bare.csv]
    write_text $path "corner,freq_mhz,vpp,thd_dbc\n"
    complaint {longrun::read_csv $path {corner freq_mhz vpp thd_dbc}}
} -result "[file join $scratch bare.csv]: no rows"

# simulator tables

test data-missing {a run that wrote no table fails with its path} -body {
    complaint {longrun::data_table [file join $scratch run thd.dat] 4}
} -result "cannot read [file join $scratch run thd.dat]"

test data-garbled {a garbled table fails with its path} -body {
    complaint {longrun::data_table [file join $cases table_garbled.dat] 2}
} -result "[file join $cases table_garbled.dat]: not a number:  2.0e-9 nan(ind)"

# a record as the THD deck writes it: OUT and VMID over the deck's own span and grid
proc thd_record {folder freq_mhz {hd2_db -60.0} {cut 0}} {
    set freq [expr {$freq_mhz * 1e6}]
    lassign [longrun::thd_timing $freq] start stop step
    set pi [expr {acos(-1.0)}]
    set count [expr {int(round(($stop - $start) / $step)) + 1 - $cut}]
    set lines {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $step}]
        set v [expr {1.65 + 0.9 * sin(2 * $pi * $freq * $t) + 0.9 * pow(10, $hd2_db / 20.0) * sin(4 * $pi * $freq * $t + 0.3)}]
        lappend lines [format "%.10e %.10e %.10e 1.65" $t $v $t]
    }
    write_text [file join $folder thd.dat] "[join $lines \n]\n"
}

test timing-settle {at least 4 periods and 1 us to settle, then 64 periods} -body {
    lmap freq {1e6 5e6 15e6} {
        lassign [longrun::thd_timing $freq] start stop step periods
        list [format %.4g [expr {$start * 1e6}]] [format %.4g [expr {($stop - $start) * $freq}]] $periods
    }
} -result {{4 64 4} {1 64 5} {1 64 15}}

test distortion-coherent {a coherent record with HD2 at -60 dBc} -body {
    set folder [file join $scratch coherent]
    thd_record $folder 15
    set result [longrun::distortion $folder 15]
    list [near [dict get $result thd] -60.0 0.01] [near [dict get $result hd2] -60.0 0.01] [near [dict get $result out_vpp] 1.8 0.01]
} -result {1 1 1}

test distortion-cut-short {a record that stops early fails} -body {
    set folder [file join $scratch short]
    thd_record $folder 5 -60.0 250
    complaint {longrun::distortion $folder 5}
} -result "[file join $scratch short thd.dat]: record end at 13.7 us, expected 13.8 us"

test distortion-uneven {a record off its fixed grid fails} -body {
    set folder [file join $scratch uneven]
    thd_record $folder 5
    set lines [split [string trim [measure::read_file [file join $folder thd.dat]]] \n]
    lset lines 100 [string map {1.0400000000e-06 1.0401000000e-06} [lindex $lines 100]]
    write_text [file join $folder thd.dat] "[join $lines \n]\n"
    complaint {longrun::distortion $folder 5}
} -result "[file join $scratch uneven thd.dat]: record is not on a fixed grid"

# the echo record: OUT 15 dB above INP in every burst, 25 mV off VMID after the third
proc echo_record {folder} {
    set pi [expr {acos(-1.0)}]
    set gain [expr {pow(10.0, 0.75)}]
    set windows [longrun::burst_windows 16 100e-9 4e-6 5e6 12 {6 10} 200e-9]
    set fractions [longrun::amplitudes 16 40.0]
    set lines {}
    for {set k 0} {$k <= 32050} {incr k} {
        set t [expr {$k * 2e-9}]
        set index [expr {min(15, int(($t - 100e-9) / 4e-6))}]
        set window [lindex $windows $index]
        set signal 0.0
        if {$t >= [dict get $window start] && $t <= [dict get $window end]} {
            set signal [expr {0.15 * [lindex $fractions $index] * sin(2 * $pi * 5e6 * ($t - [dict get $window start]))}]
        }
        set offset [expr {$index == 2 && $t > [dict get $window end] ? 0.025 : 0.0}]
        lappend lines [format "%.6e %.9e %.6e %.9e %.6e 1.65" $t [expr {1.65 + $signal}] $t \
            [expr {1.65 + $gain * $signal + $offset}] $t]
    }
    write_text [file join $folder echo.dat] "[join $lines \n]\n"
}

test echo-figures {gain and baseline of every burst} -body {
    set folder [file join $scratch echo]
    echo_record $folder
    set figures [longrun::echo_figures $folder {source_peak 0.3 small_gain 15.1}]
    set gains {}
    set baselines {}
    foreach figure $figures {
        lappend gains [near [dict get $figure gain] 15.0 1e-3]
        lappend baselines [format %.1f [expr {[dict get $figure baseline] * 1e3}]]
    }
    list [llength $figures] [lsort -unique $gains] [lrange $baselines 0 3] \
        [near [dict get [lindex $figures 0] error] -0.1 1e-3] \
        [near [dict get [lindex $figures 0] source] 0.003 1e-12]
} -result {16 1 {0.0 0.0 25.0 0.0} 1 1}

# finished runs

proc run_folder {name log {times "12.30 0.20 12.60"}} {
    set folder [file join $::scratch runs $name]
    write_text [file join $folder deck.log] $log
    write_text [file join $folder time.txt] "$times\n"
    return [dict create name $name folder $folder]
}

set good_log "opcheck vmid 1.65\nopcheck inp 1.6499\nopcheck out 1.6501\nsource_peak 0.30889\n"

test finish-good {a clean run gives its CPU time and source amplitude} -body {
    set result [longrun::finish [run_folder good $good_log]]
    list [dict get $result cpu] [dict get $result source_peak]
} -result {12.5 0.30889}

test finish-error {an ngspice error fails the run} -body {
    complaint {longrun::finish [run_folder error "$good_log\nError: no such vector v(ot)\n"]}
} -result {ngspice: Error: no such vector v(ot)}

test finish-timestep {a transient cut short fails the run} -body {
    complaint {longrun::finish [run_folder timestep "$good_log\ndoAnalyses: TRAN:  Timestep too small; time = 3.2e-06\n"]}
} -result {ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.2e-06}

test finish-card {a misspelt parameter on the card fails the run} -body {
    complaint {longrun::finish [run_folder card "Warning: unrecognized parameter (slewrate) - ignored\n$good_log"]}
} -result {ngspice: Warning: unrecognized parameter (slewrate) - ignored}

test finish-op {a failed operating point fails the run} -body {
    complaint {longrun::finish [run_folder op [measure::read_file [file join $cases op_nonconverged.log]]]}
} -match glob -result {operating point not trusted*}

test finish-no-amplitude {a run that printed no source amplitude fails} -body {
    complaint {longrun::finish [run_folder amplitude "opcheck vmid 1.65\nopcheck inp 1.65\nopcheck out 1.65\n"]}
} -result {no source amplitude printed}

test finish-no-time {a run without its CPU time fails} -body {
    complaint {longrun::finish [run_folder time $good_log "Command terminated by signal 9"]}
} -result "no CPU time in [file join $scratch runs time time.txt]"

test require-failures {every failed run is named} -body {
    longrun::require {thd_a {cpu 1.0} thd_b {error "ngspice: Error: x"} thd_c {error "no source amplitude printed"}}
} -returnCodes error -result "2 of 3 runs failed\n  thd_b: ngspice: Error: x\n  thd_c: no source amplitude printed"

# verdicts and the document

test verdict-limit {the limit holds at 5 MHz and 1.8 Vpp only} -body {
    list [longrun::thd_verdict 5 1.8 -39.5] [longrun::thd_verdict 5 1.8 -42] [longrun::thd_verdict 5 1.8 -50] \
        [longrun::thd_verdict 15 1.8 -38] [longrun::thd_verdict 5 2.4 -41]
} -result {missed {met, stretch missed} {met, stretch met} {above, for information} {below, for information}}

# a full set of tables with one THD miss at ss_hot and one echo gain miss at ff_cold
proc fake_runs {folder} {
    foreach corner $longrun::corners vdd {3.3 3.0 3.0 3.6} temp {27 85 0 0} iref {2e-05 1.8e-05 1.8e-05 2.2e-05} {
        write_text [file join $folder fit $corner header.spice] ".temp $temp\n.param vdd=$vdd\n.param iref=$iref\n"
    }
    set thd {}
    set harmonics {}
    set echo {}
    foreach corner $longrun::corners {
        foreach point $longrun::thd_points {
            lassign $point freq vpp
            set value -60.00
            if {$corner eq "ss_hot" && $freq == 5 && $vpp == 1.8} {
                set value -38.00
            }
            lappend thd [list $corner $freq $vpp $value]
            lappend harmonics [list $corner $freq $vpp -61.00 -70.00 $vpp 300.0 20.00]
        }
        for {set k 1} {$k <= 16} {incr k} {
            set gain 15.080
            if {$corner eq "ff_cold" && $k == 16} {
                set gain 14.200
            }
            lappend echo [list $corner $k 3.0 3.2 18.0 $gain 15.090 -0.010 0.50]
        }
    }
    longrun::write_csv [file join $folder thd.csv] $longrun::thd_columns $thd
    longrun::write_csv [file join $folder harmonics.csv] $longrun::harmonic_columns $harmonics
    longrun::write_csv [file join $folder echo.csv] $longrun::echo_columns $echo
    longrun::write_csv [file join $folder check.csv] $longrun::check_columns {{tt 5 model -60.00 -61 -70 1.8 20.5 20.6} {tt 5 extracted -58.00 -59 -70 1.8 70.1 70.2} {ss_hot 15 model -60.00 -61 -70 1.8 20.5 20.6} {ss_hot 15 extracted -55.00 -56 -60 1.8 70.1 70.2}}
    foreach part {thd echo check} {
        write_text [file join $folder $part.stamp] "commit 0123abc\ndate 2000-01-01 00:00 UTC\nwall_s 1.0\ncpu_s 2.0\n"
    }
}

proc with_runs {folder script} {
    set saved [list $longrun::output $longrun::fit_runs]
    set longrun::output $folder
    set longrun::fit_runs [file join $folder fit]
    set failed [catch {uplevel 1 $script} message]
    lassign $saved longrun::output longrun::fit_runs
    if {$failed} {
        return [lindex [split $message \n] 0]
    }
    return $message
}

test document-misses {every miss is listed} -body {
    set folder [file join $scratch doc]
    fake_runs $folder
    set path [file join $folder longrun.md]
    with_runs $folder {longrun::document $path}
    set text [measure::read_file $path]
    list [string match {<!-- generated by make longrun with scripts/longrun.tcl*} $text] \
        [regexp -all -line {^- } $text] \
        [string match "*THD at ss_hot, 5 MHz and 1.8 Vpp is -38.00 dBc, above the -40 dBc limit (model).*" $text] \
        [string match "*Burst 16 at ff_cold has a gain of 14.200 dB, outside 14.5 to 15.5 dB (model).*" $text] \
        [string match "*| 5 | 1.8 | -38.00 | -61.00 | -70.00 | 1.8 | missed | model |*" $text] \
        [string match "*At ss_hot, 15 MHz and 1.8 Vpp the model's THD of -60.00 dBc is 5.00 dB below the extracted core's -55.00 dBc*" $text]
} -result {1 3 1 1 1 1}

test document-missing-table {a missing echo table fails the document} -body {
    set folder [file join $scratch doc_missing]
    fake_runs $folder
    file delete [file join $folder echo.csv]
    with_runs $folder {longrun::document [file join $folder longrun.md]}
} -result "no table [file join $scratch doc_missing echo.csv]"

test document-missing-row {a table without a point fails the document} -body {
    set folder [file join $scratch doc_row]
    fake_runs $folder
    set text [measure::read_file [file join $folder thd.csv]]
    write_text [file join $folder thd.csv] [string map {"ss_cold,10,1.8,-60.00\n" ""} $text]
    with_runs $folder {longrun::document [file join $folder longrun.md]}
} -result {0 rows for corner ss_cold freq_mhz 10 vpp 1.8, expected one}

test main-unknown-part {an unknown part fails before any run} -body {
    longrun::main {thd plot}
} -returnCodes error -result {unknown part 'plot'}

file delete -force $scratch
cleanupTests
