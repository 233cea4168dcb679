source [file join [file dirname [info script]] measure.tcl]

namespace eval longrun {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable output [file join $root build longrun]
    variable fit_runs [file join $root build model fit spec model]
    variable corners {tt ss_hot ss_cold ff_cold}

    # three ngspice runs at once, because the other cores are shared
    variable most 3

    # distortion: MHz and Vpp at OUT
    variable thd_points {{1 1.8} {2 1.8} {5 1.8} {10 1.8} {15 1.8} {5 0.9} {5 2.4}}
    variable periods 64
    variable grid 500
    variable settle 1e-6
    variable thd_limit -40.0
    variable thd_stretch -45.0

    # echo train
    variable burst_freq 5e6
    variable bursts 16
    variable burst_cycles 12
    variable burst_pitch 4e-6
    variable burst_first 100e-9
    variable burst_span_db 40.0
    variable gain_cycles {6 10}
    variable baseline_span 200e-9
    variable echo_step 0.5e-9
    variable gain_low 14.5
    variable gain_high 15.5
    variable baseline_limit 20e-3

    variable thd_columns {corner freq_mhz vpp thd_dbc}
    variable harmonic_columns {corner freq_mhz vpp hd2_dbc hd3_dbc out_vpp source_mv cpu_s}
    variable echo_columns {corner burst source_mv inp_mvpp out_mvpp gain_db small_gain_db error_db baseline_mv}
    variable check_columns {corner freq_mhz core thd_dbc hd2_dbc hd3_dbc out_vpp cpu_s wall_s}
    # points run on both the model and the transistors, and the gap between them that counts as a miss
    variable check_points {{tt 5} {ss_hot 15}}
    variable check_gap_db 3.0
    variable stamp_fields {commit date wall_s cpu_s}
    variable text_columns {corner core commit date}
}

# amplitudes and windows

# fractions of full scale, from 1/10^(span/20) to 1 in equal dB steps
proc longrun::amplitudes {count span_db} {
    if {$count < 2} {
        error "an amplitude ramp needs at least two steps"
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {pow(10.0, -$span_db * ($count - 1 - $k) / (20.0 * ($count - 1)))}]
    }
    return $result
}

# start, gain window and baseline window of each burst; the last baseline ends the record
proc longrun::burst_windows {count first pitch freq cycles gain_cycles baseline_span} {
    lassign $gain_cycles from to
    if {$from < 0 || $to <= $from || $to > $cycles} {
        error "gain window of cycles $from to $to lies outside a burst of $cycles cycles"
    }
    set length [expr {$cycles / $freq}]
    if {$length + $baseline_span > $pitch} {
        error "bursts of [format %.3g [expr {$length * 1e6}]] us leave no baseline within a pitch of [format %.3g [expr {$pitch * 1e6}]] us"
    }
    set windows {}
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$first + $k * $pitch}]
        set next [expr {$start + $pitch}]
        lappend windows [dict create start $start end [expr {$start + $length}] \
            gain_from [expr {$start + $from / $freq}] gain_to [expr {$start + $to / $freq}] \
            base_from [expr {$next - $baseline_span}] base_to $next]
    }
    return $windows
}

# waveform windows

proc longrun::slice {times values from to} {
    set result {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend result $value
        }
    }
    if {[llength $result] < 2} {
        error [format "no record between %.4g and %.4g us" [expr {$from * 1e6}] [expr {$to * 1e6}]]
    }
    return $result
}

proc longrun::span {values} {
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# fixed-point text without a negative zero
proc longrun::decimal {value digits} {
    set text [format %.${digits}f $value]
    if {[regexp {^-[0.]+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# the deviation of largest size, with its sign
proc longrun::worst_offset {values references} {
    set worst 0.0
    foreach value $values reference $references {
        set offset [expr {$value - $reference}]
        if {abs($offset) > abs($worst)} {
            set worst $offset
        }
    }
    return $worst
}

# tables

proc longrun::write_csv {path columns rows} {
    set lines [list [join $columns ,]]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            error "$path: row has [llength $row] fields, expected [llength $columns]: $row"
        }
        foreach field $row {
            if {[string match {*[,\n]*} $field] || $field eq ""} {
                error "$path: field '$field' cannot be written"
            }
        }
        lappend lines [join $row ,]
    }
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
}

# rows as dicts; every column but the named text ones must hold a finite number
proc longrun::read_csv {path columns} {
    variable text_columns
    return [measure::read_csv $path $columns $text_columns]
}

# a wrdata table that names its run when it fails
proc longrun::data_table {path columns} {
    if {[catch {measure::read_table $path $columns} rows]} {
        if {[string first $path $rows] < 0} {
            set rows "$path: $rows"
        }
        error $rows
    }
    return $rows
}

proc longrun::write_stamp {part wall cpu} {
    variable output
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain -- . :!doc/longrun.md] ne ""} {
        append commit "+changes"
    }
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set channel [open [file join $output $part.stamp] w]
    puts $channel "commit $commit"
    puts $channel "date $date"
    puts $channel [format "wall_s %.1f" $wall]
    puts $channel [format "cpu_s %.1f" $cpu]
    close $channel
}

proc longrun::read_stamp {part} {
    variable output
    variable stamp_fields
    set path [file join $output $part.stamp]
    if {![file readable $path]} {
        error "no $path: the $part run has not finished"
    }
    set stamp {}
    foreach line [split [measure::read_file $path] \n] {
        if {[regexp {^(\w+) (.+)$} $line -> name value]} {
            dict set stamp $name $value
        }
    }
    foreach name $stamp_fields {
        if {![dict exists $stamp $name]} {
            error "$path: no $name"
        }
    }
    return $stamp
}

# decks

proc longrun::header {corner} {
    variable fit_runs
    set path [file join $fit_runs $corner header.spice]
    if {![file readable $path]} {
        error "no kit header for $corner in $path: run make model-fit"
    }
    return $path
}

# supply, temperature and IREF of a corner, as its header sets them
proc longrun::corner_title {corner} {
    set text [measure::read_file [header $corner]]
    if {![regexp -line {^\.temp\s+(\S+)} $text -> temp]
        || ![regexp -line {^\.param\s+vdd\s*=\s*(\S+)} $text -> vdd]
        || ![regexp -line {^\.param\s+iref\s*=\s*(\S+)} $text -> iref]} {
        error "[header $corner]: no .temp, vdd or iref"
    }
    return [format "%s (%.1f V, %g °C, IREF %g uA)" $corner $vdd $temp [expr {$iref * 1e6}]]
}

# the kit's OSDI files as signoff loads them, and the model's
proc longrun::spiceinit {folder} {
    variable root
    set source [file join $root build model fit spice .spiceinit]
    set model [file join $root build model lna_ota.osdi]
    if {![file readable $model]} {
        error "no $model: run make model"
    }
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    set found 0
    foreach line [split [measure::read_file $source] \n] {
        if {[regexp {^\s*osdi\s+'?([^']+?)'?\s*$} $line -> path]} {
            if {![file readable $path]} {
                error "$source: no OSDI file $path"
            }
            if {[file normalize $path] ne $model} {
                lappend lines "osdi '$path'"
                incr found
            }
        }
    }
    if {!$found} {
        error "$source: no kit OSDI files"
    }
    lappend lines "osdi '$model'"
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# the macro with the core's instance in the middle; model or extracted
proc longrun::macro {title corner core sources} {
    variable root
    set lines [list $title "* kit corner header, as the model-fit run wrote it" ".include [header $corner]"]
    foreach cell {fbnet testsw vmid wake} {
        lappend lines ".include [file join $root build netlist $cell.spice]"
    }
    lappend lines ".include [file join $root benches parts.spice]"
    switch -- $core {
        model {
            set card [file join $root build model $corner.inc]
            if {![file readable $card]} {
                error "no fitted card $card: run make model-fit"
            }
            lappend lines ".include $card"
            set instance "ncore vdd_amp vdd_bias 0 inp inn out iref rdy lna_ota_fit"
        }
        extracted {
            lappend lines ".include [file join $root build extracted lna_core.merged.spice]"
            set instance "xcore vdd_amp vdd_bias 0 inp inn out iref rdy lna_core"
        }
        default {
            error "unknown core '$core'"
        }
    }
    lappend lines {*}$sources "" \
        "xsources vdd iref pwr_ok test_in test_en 0 static_sources" \
        "vprobe_amp vdd vdd_amp dc 0" \
        "vprobe_bias vdd vdd_bias dc 0" \
        $instance \
        "xfb inp inn out vmid 0 fbnet" \
        "xtest vdd 0 test_in test_en inn wake vmid testsw" \
        "xmid vdd 0 vmid vmid" \
        "xwake vdd 0 rdy pwr_ok inp inn out vmid wake test_en wake" \
        "xtransducer drive inp 0 bvd" \
        "cload out 0 5p"
    return $lines
}

proc longrun::opcheck_lines {} {
    return {
        "save v(inp) v(out) v(vmid)"
        op
        {echo opcheck vmid $&v(vmid)}
        {echo opcheck inp $&v(inp)}
        {echo opcheck out $&v(out)}
    }
}

# settling time in whole periods, at least 4 periods and the settling time
proc longrun::thd_timing {freq_hz} {
    variable periods
    variable grid
    variable settle
    set settle_periods [expr {max(4, int(ceil($settle * $freq_hz - 1e-9)))}]
    set start [expr {$settle_periods / $freq_hz}]
    set stop [expr {($settle_periods + $periods) / $freq_hz}]
    set step [expr {1.0 / ($freq_hz * $grid)}]
    return [list $start $stop $step $settle_periods]
}

proc longrun::thd_deck {corner freq_mhz vpp core} {
    variable periods
    variable grid
    set freq [expr {$freq_mhz * 1e6}]
    lassign [thd_timing $freq] start stop step settle_periods
    set title "longrun thd: $corner, $freq_mhz MHz at $vpp Vpp on OUT, [core_name $core]"
    set spice_freq [format %gmeg $freq_mhz]
    set sources [list ".param amplitude=0.1" "vdrive drive 0 dc 0 ac 1 sin(0 {amplitude} $spice_freq 0)"]
    set lines [macro $title $corner $core $sources]
    lappend lines "" .control "set num_threads=1" {*}[opcheck_lines] "" \
        "* source amplitude for [expr {$vpp / 2.0}] V peak at OUT" \
        "ac lin 1 $spice_freq $spice_freq" \
        "let source_peak = [expr {$vpp / 2.0}] / mag(v(out))" \
        {echo source_peak $&source_peak} \
        {alterparam amplitude = $&source_peak} \
        reset "" \
        "* $settle_periods periods to settle, then $periods coherent periods on a grid of $grid points a period" \
        [format "tran %.10g %.10g %.10g %.10g" $step $stop $start $step] \
        "linearize v(out) v(vmid)" \
        "wrdata thd.dat v(out) v(vmid)" \
        "rusage time" .endc .end
    return [join $lines \n]
}

proc longrun::echo_deck {corner} {
    variable burst_freq
    variable bursts
    variable burst_cycles
    variable burst_pitch
    variable burst_first
    variable burst_span_db
    variable echo_step
    set fractions [amplitudes $bursts $burst_span_db]
    set spice_freq [format %gmeg [expr {$burst_freq / 1e6}]]
    set sources [list ".param full=0.1" "" \
        "* each burst is cancelled by a second source $burst_cycles cycles later"]
    set node drive
    set k 0
    foreach fraction $fractions {
        incr k
        set start [expr {$burst_first + ($k - 1) * $burst_pitch}]
        set end [expr {$start + $burst_cycles / $burst_freq}]
        set ac [expr {$k == 1 ? "ac 1 " : ""}]
        set middle train_$k
        set after [expr {$k == $bursts ? 0 : "train_${k}_end"}]
        lappend sources \
            [format "vburst_%d %s %s dc 0 %ssin(0 {full*%.9g} %s %.10g)" $k $node $middle $ac $fraction $spice_freq $start] \
            [format "vburst_%d_end %s %s dc 0 sin(0 {-full*%.9g} %s %.10g)" $k $middle $after $fraction $spice_freq $end]
        set node $after
    }
    set stop [expr {$burst_first + $bursts * $burst_pitch}]
    set lines [macro "longrun echo: $corner, $bursts bursts at 5 MHz, [core_name model]" $corner model $sources]
    lappend lines "" .control "set num_threads=1" {*}[opcheck_lines] "" \
        "* full scale for 0.9 V peak at OUT, and the small-signal gain" \
        "ac lin 1 $spice_freq $spice_freq" \
        "let small_gain = vdb(out) - vdb(inp)" \
        {echo small_gain $&small_gain} \
        "let source_peak = 0.9 / mag(v(out))" \
        {echo source_peak $&source_peak} \
        {alterparam full = $&source_peak} \
        reset "" \
        [format "tran %.10g %.10g 0 %.10g" $echo_step $stop $echo_step] \
        "wrdata echo.dat v(inp) v(out) v(vmid)" \
        "rusage time" .endc .end
    return [join $lines \n]
}

proc longrun::core_name {core} {
    return [dict get {model "Verilog-A model of lna_core" extracted "extracted lna_core"} $core]
}

# runs

# jobs are dicts of name, folder and deck; at most $most run at once
proc longrun::simulate {jobs} {
    variable most
    variable running {}
    variable results {}
    set queue $jobs
    foreach job $jobs {
        set folder [dict get $job folder]
        file delete -force $folder
        file mkdir $folder
        spiceinit $folder
        set channel [open [file join $folder deck.sp] w]
        puts $channel [dict get $job deck]
        close $channel
    }
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $most} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait longrun::results
    }
    return $results
}

proc longrun::start {job} {
    variable running
    set here [pwd]
    cd [dict get $job folder]
    set pipe [open [list | /usr/bin/time -f "%U %S %e" -o time.txt ngspice -b deck.sp -o deck.log 2>@1] r]
    cd $here
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list longrun::drain $pipe]
    dict set running $pipe $job
    puts "longrun: started [dict get $job name]"
}

proc longrun::drain {pipe} {
    variable running
    variable results
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set job [dict get $running $pipe]
    dict unset running $pipe
    set failed [catch {close $pipe}]
    set name [dict get $job name]
    if {$failed} {
        set log [file join [dict get $job folder] deck.log]
        if {[catch {log_failure [measure::read_file $log]} reason] || $reason eq ""} {
            set reason "see $log"
        }
        dict set results $name [dict create error "ngspice exited with an error: $reason"]
        return
    }
    if {[catch {finish $job} result]} {
        dict set results $name [dict create error $result]
        return
    }
    dict set results $name $result
}

# the first line of a log that voids its run
proc longrun::log_failure {log} {
    foreach pattern {{^\s*error} {timestep too small} {simulation\(s\) aborted} {could not find} {unrecognized parameter}} {
        if {[regexp -nocase -line -- "^.*(?:$pattern).*\$" $log line]} {
            return [string trim $line]
        }
    }
    return ""
}

# the log and the operating point of a finished run, and its CPU time
proc longrun::finish {job} {
    set folder [dict get $job folder]
    set log [measure::read_file [file join $folder deck.log]]
    set failure [log_failure $log]
    if {$failure ne ""} {
        error "ngspice: $failure"
    }
    # these decks print VMID, INP and OUT only
    measure::opcheck $log {vdd wake hold rdy refok iref tail output}
    set times [lindex [split [string trim [measure::read_file [file join $folder time.txt]]] \n] end]
    if {![regexp {^([0-9.]+) ([0-9.]+) ([0-9.]+)$} $times -> user system wall]} {
        error "no CPU time in [file join $folder time.txt]"
    }
    set result [dict create cpu [expr {$user + $system}] wall $wall]
    foreach name {source_peak small_gain} {
        if {[regexp -line "^$name\\s+(\\S+)\\s*\$" $log -> value]} {
            dict set result $name [measure::number $value $name]
        }
    }
    if {![dict exists $result source_peak]} {
        error "no source amplitude printed"
    }
    return $result
}

# every failed run is named before the part fails
proc longrun::require {results} {
    set failures {}
    dict for {name result} $results {
        if {[dict exists $result error]} {
            lappend failures "$name: [dict get $result error]"
        }
    }
    if {[llength $failures]} {
        error "[llength $failures] of [dict size $results] runs failed\n  [join $failures "\n  "]"
    }
}

proc longrun::cpu_sum {results} {
    set sum 0.0
    dict for {name result} $results {
        set sum [expr {$sum + [dict get $result cpu]}]
    }
    return $sum
}

# distortion

proc longrun::point_name {corner freq_mhz vpp} {
    return "${corner}_${freq_mhz}mhz_${vpp}vpp"
}

# the record must span exactly the coherent periods that the deck asked for
proc longrun::distortion {folder freq_mhz} {
    variable periods
    set freq [expr {$freq_mhz * 1e6}]
    lassign [thd_timing $freq] start stop step
    set path [file join $folder thd.dat]
    set rows [data_table $path 4]
    set times [measure::column $rows 0]
    set out [measure::column $rows 1]
    foreach {name expected found} [list start $start [lindex $times 0] end $stop [lindex $times end]] {
        if {abs($found - $expected) > 0.01 * $step} {
            error [format "%s: record %s at %.6g us, expected %.6g us" $path $name [expr {$found * 1e6}] [expr {$expected * 1e6}]]
        }
    }
    if {[catch {measure::coherent $times $out $freq 5} coherent]} {
        error "$path: $coherent"
    }
    if {[lindex $coherent 1] != $periods} {
        error "$path: record holds [lindex $coherent 1] periods, expected $periods"
    }
    set result [measure::distortion $times $out $freq]
    dict set result out_vpp [span $out]
    return $result
}

proc longrun::thd_part {} {
    variable output
    variable corners
    variable thd_points
    variable thd_columns
    variable harmonic_columns
    set folder [file join $output thd]
    foreach file {thd.csv harmonics.csv thd.stamp} {
        file delete [file join $output $file]
    }

    set jobs {}
    foreach corner $corners {
        foreach point $thd_points {
            lassign $point freq_mhz vpp
            set name [point_name $corner $freq_mhz $vpp]
            lappend jobs [dict create name thd_$name folder [file join $folder $name] \
                deck [thd_deck $corner $freq_mhz $vpp model]]
        }
    }
    set begun [clock milliseconds]
    set results [simulate $jobs]
    set wall [expr {([clock milliseconds] - $begun) / 1000.0}]
    require $results

    set thd_rows {}
    set harmonic_rows {}
    foreach corner $corners {
        foreach point $thd_points {
            lassign $point freq_mhz vpp
            set name [point_name $corner $freq_mhz $vpp]
            set result [dict get $results thd_$name]
            set figures [distortion [file join $folder $name] $freq_mhz]
            lappend thd_rows [list $corner $freq_mhz $vpp [decimal [dict get $figures thd] 2]]
            lappend harmonic_rows [list $corner $freq_mhz $vpp \
                [decimal [dict get $figures hd2] 2] [decimal [dict get $figures hd3] 2] \
                [decimal [dict get $figures out_vpp] 4] [decimal [expr {[dict get $result source_peak] * 1e3}] 4] \
                [decimal [dict get $result cpu] 2]]
            puts [format "longrun: thd %s %s MHz %s Vpp: THD %.2f dBc, HD2 %.2f dBc, HD3 %.2f dBc (model)" \
                $corner $freq_mhz $vpp [dict get $figures thd] [dict get $figures hd2] [dict get $figures hd3]]
        }
    }
    write_csv [file join $output harmonics.csv] $harmonic_columns $harmonic_rows
    write_csv [file join $output thd.csv] $thd_columns $thd_rows
    write_stamp thd $wall [cpu_sum $results]
}

# echo train

proc longrun::echo_figures {folder result} {
    variable bursts
    variable burst_first
    variable burst_pitch
    variable burst_freq
    variable burst_cycles
    variable burst_span_db
    variable gain_cycles
    variable baseline_span
    set path [file join $folder echo.dat]
    set rows [data_table $path 6]
    set times [measure::column $rows 0]
    set inp [measure::column $rows 1]
    set out [measure::column $rows 3]
    set vmid [measure::column $rows 5]
    set stop [expr {$burst_first + $bursts * $burst_pitch}]
    if {abs([lindex $times end] - $stop) > 1e-12} {
        error [format "%s: record ends at %.6g us, expected %.6g us" $path [expr {[lindex $times end] * 1e6}] [expr {$stop * 1e6}]]
    }

    set full [dict get $result source_peak]
    set small [dict get $result small_gain]
    set figures {}
    set k 0
    foreach window [burst_windows $bursts $burst_first $burst_pitch $burst_freq $burst_cycles $gain_cycles $baseline_span] \
        fraction [amplitudes $bursts $burst_span_db] {
        incr k
        dict with window {
            set inp_pp [span [slice $times $inp $gain_from $gain_to]]
            set out_pp [span [slice $times $out $gain_from $gain_to]]
            set baseline [worst_offset [slice $times $out $base_from $base_to] [slice $times $vmid $base_from $base_to]]
        }
        if {$inp_pp <= 0.0 || $out_pp <= 0.0} {
            error "$path: burst $k has no swing"
        }
        set gain [expr {20.0 * log10($out_pp / $inp_pp)}]
        lappend figures [dict create burst $k source [expr {$fraction * $full}] inp_pp $inp_pp out_pp $out_pp \
            gain $gain small $small error [expr {$gain - $small}] baseline $baseline]
    }
    return $figures
}

proc longrun::echo_part {} {
    variable output
    variable corners
    variable echo_columns
    set folder [file join $output echo]
    foreach file {echo.csv echo.stamp} {
        file delete [file join $output $file]
    }

    set jobs {}
    foreach corner $corners {
        lappend jobs [dict create name echo_$corner folder [file join $folder $corner] deck [echo_deck $corner]]
    }
    set begun [clock milliseconds]
    set results [simulate $jobs]
    set wall [expr {([clock milliseconds] - $begun) / 1000.0}]
    require $results

    set rows {}
    foreach corner $corners {
        set result [dict get $results echo_$corner]
        if {![dict exists $result small_gain]} {
            error "echo_$corner: no small-signal gain printed"
        }
        foreach figure [echo_figures [file join $folder $corner] $result] {
            dict with figure {
                lappend rows [list $corner $burst [decimal [expr {$source * 1e3}] 4] \
                    [decimal [expr {$inp_pp * 1e3}] 4] [decimal [expr {$out_pp * 1e3}] 3] \
                    [decimal $gain 3] [decimal $small 3] [decimal $error 3] [decimal [expr {$baseline * 1e3}] 2]]
                puts [format "longrun: echo %s burst %d: gain %.3f dB, error %.3f dB, baseline %.2f mV (model)" \
                    $corner $burst $gain $error [expr {$baseline * 1e3}]]
            }
        }
    }
    write_csv [file join $output echo.csv] $echo_columns $rows
    write_stamp echo $wall [cpu_sum $results]
}

# spot check against the extracted core

proc longrun::check_part {} {
    variable output
    variable check_columns
    variable check_points
    set folder [file join $output check]
    foreach file {check.csv check.stamp} {
        file delete [file join $output $file]
    }

    set jobs {}
    foreach point $check_points {
        lassign $point corner freq_mhz
        foreach core {model extracted} {
            lappend jobs [dict create name check_${corner}_${freq_mhz}_$core \
                folder [file join $folder ${corner}_${freq_mhz}mhz $core] deck [thd_deck $corner $freq_mhz 1.8 $core]]
        }
    }
    set begun [clock milliseconds]
    set results [simulate $jobs]
    set wall [expr {([clock milliseconds] - $begun) / 1000.0}]
    require $results

    set rows {}
    foreach point $check_points {
        lassign $point corner freq_mhz
        foreach core {model extracted} {
            set result [dict get $results check_${corner}_${freq_mhz}_$core]
            set figures [distortion [file join $folder ${corner}_${freq_mhz}mhz $core] $freq_mhz]
            lappend rows [list $corner $freq_mhz $core [decimal [dict get $figures thd] 2] [decimal [dict get $figures hd2] 2] \
                [decimal [dict get $figures hd3] 2] [decimal [dict get $figures out_vpp] 4] \
                [decimal [dict get $result cpu] 2] [decimal [dict get $result wall] 2]]
            puts [format "longrun: check %s %s MHz 1.8 Vpp: THD %.2f dBc in %.1f s of CPU (%s)" \
                $corner $freq_mhz [dict get $figures thd] [dict get $result cpu] [core_name $core]]
        }
    }
    write_csv [file join $output check.csv] $check_columns $rows
    write_stamp check $wall [cpu_sum $results]
}

# document

proc longrun::pick {rows args} {
    set found {}
    foreach row $rows {
        set match 1
        foreach {column value} $args {
            set field [dict get $row $column]
            if {[string is double -strict $value] ? $field != $value : $field ne $value} {
                set match 0
                break
            }
        }
        if {$match} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] rows for $args, expected one"
    }
    return [lindex $found 0]
}

proc longrun::table {columns rows} {
    set lines [list "| [join $columns " | "] |" "|[string repeat ---| [llength $columns]]"]
    foreach row $rows {
        lappend lines "| [join $row " | "] |"
    }
    return $lines
}

proc longrun::thd_verdict {freq_mhz vpp thd} {
    variable thd_limit
    variable thd_stretch
    if {$freq_mhz == 5 && $vpp == 1.8} {
        if {$thd > $thd_limit} {
            return missed
        }
        return [expr {$thd > $thd_stretch ? "met, stretch missed" : "met, stretch met"}]
    }
    return [expr {$thd > $thd_limit ? "above, for information" : "below, for information"}]
}

proc longrun::document {path} {
    variable output
    variable check_points
    variable check_gap_db
    variable corners
    variable thd_points
    variable thd_columns
    variable harmonic_columns
    variable echo_columns
    variable check_columns
    variable periods
    variable grid
    variable settle
    variable bursts
    variable burst_cycles
    variable burst_pitch
    variable burst_span_db
    variable gain_cycles
    variable baseline_span
    variable gain_low
    variable gain_high
    variable baseline_limit
    variable thd_limit
    variable thd_stretch

    set thd [read_csv [file join $output thd.csv] $thd_columns]
    set harmonics [read_csv [file join $output harmonics.csv] $harmonic_columns]
    set echo [read_csv [file join $output echo.csv] $echo_columns]
    set check [read_csv [file join $output check.csv] $check_columns]
    foreach part {thd echo check} {
        set stamp($part) [read_stamp $part]
    }
    set misses {}

    set lines [list "<!-- generated by make longrun with scripts/longrun.tcl from the tables in build/longrun; edit the script, not this file -->" \
        "# Long runs on the Verilog-A model" "" \
        "These runs drive the cowrie-echo macro for longer than CI can afford." \
        "lna_core is replaced by the Verilog-A model lna_ota with the card that `make model-fit` fitted at each corner (build/model/CORNER.inc), while fbnet, testsw, vmid and wake are the schematic netlists, as in the model bench." \
        "Every deck includes the kit's corner header written by the model-fit run, loads the kit's OSDI files and the model as signoff does, and runs ngspice on one thread." \
        "The transducer's Butterworth-Van Dyke branch drives INP, and OUT carries 5 pF." \
        "Every figure comes from the model, except the extracted core's row in the spot check." "" \
        "| Run | Make target | Commit | Date | Wall time (s) | CPU time (s) |" "|---|---|---|---|---|---|"]
    foreach part {thd echo check} {
        dict with stamp($part) {
            lappend lines "| $part | longrun-$part | $commit | $date | $wall_s | $cpu_s |"
        }
    }

    # distortion
    lappend lines "" "## Distortion" "" \
        "THD is taken from the second to the fifth harmonic over $periods coherent periods of OUT, on a fixed grid of $grid points a period, after a settling time of at least [format %g [expr {$settle * 1e6}]] us and 4 periods." \
        "An ac run at the same frequency sets the source amplitude for the wanted swing at OUT." \
        "The specification limits THD to [format %g $thd_limit] dBc (stretch [format %g $thd_stretch] dBc) at 5 MHz and 1.8 Vpp only, and the other points are compared with that limit for information." \
        "The OUT swing column is the peak-to-peak value of the whole record."
    foreach corner $corners {
        set rows {}
        foreach point $thd_points {
            lassign $point freq_mhz vpp
            set value [dict get [pick $thd corner $corner freq_mhz $freq_mhz vpp $vpp] thd_dbc]
            set more [pick $harmonics corner $corner freq_mhz $freq_mhz vpp $vpp]
            set verdict [thd_verdict $freq_mhz $vpp $value]
            lappend rows [list $freq_mhz $vpp $value [dict get $more hd2_dbc] [dict get $more hd3_dbc] \
                [dict get $more out_vpp] $verdict model]
            if {$verdict eq "missed"} {
                lappend misses "THD at $corner, $freq_mhz MHz and $vpp Vpp is $value dBc, above the [format %g $thd_limit] dBc limit (model)."
            } elseif {$verdict eq "met, stretch missed"} {
                lappend misses "THD at $corner, $freq_mhz MHz and $vpp Vpp is $value dBc, which meets the limit but misses the [format %g $thd_stretch] dBc stretch (model)."
            } elseif {$verdict eq "above, for information"} {
                lappend misses "THD at $corner, $freq_mhz MHz and $vpp Vpp is $value dBc, above [format %g $thd_limit] dBc, where the specification sets no limit (model)."
            }
        }
        lappend lines "" "### [corner_title $corner]" "" {*}[table \
            [list "Frequency (MHz)" "Wanted OUT (Vpp)" "THD (dBc)" "HD2 (dBc)" "HD3 (dBc)" "OUT swing (Vpp)" "Against [format %g $thd_limit] dBc" From] $rows]
    }

    # echo train
    set step_db [expr {$burst_span_db / ($bursts - 1)}]
    lappend lines "" "## Echo train" "" \
        "A train of $bursts bursts of $burst_cycles cycles at 5 MHz, [format %g [expr {$burst_pitch * 1e6}]] us apart from start to start, reaches INP through the transducer." \
        "The source amplitude rises in equal steps of [decimal $step_db 2] dB from 1/[format %g [expr {pow(10.0, $burst_span_db / 20.0)}]] of full scale to full scale, where full scale is the source amplitude that an ac run at 5 MHz finds for 1.8 Vpp at OUT." \
        "A burst's gain is OUT over INP peak-to-peak from cycle [lindex $gain_cycles 0] to cycle [lindex $gain_cycles 1] of the burst, and its error is taken against the small-signal gain of the same ac run." \
        "The baseline is the largest deviation of OUT from VMID in the [format %g [expr {$baseline_span * 1e9}]] ns before the next burst starts (for the last burst, before the end of the record)." \
        "Every gain must lie within $gain_low to $gain_high dB and every baseline within [format %g [expr {$baseline_limit * 1e3}]] mV."
    foreach corner $corners {
        set rows {}
        set small {}
        for {set k 1} {$k <= $bursts} {incr k} {
            set row [pick $echo corner $corner burst $k]
            dict with row {
                set verdicts {}
                if {$gain_db < $gain_low || $gain_db > $gain_high} {
                    lappend verdicts "gain missed"
                    lappend misses "Burst $k at $corner has a gain of $gain_db dB, outside $gain_low to $gain_high dB (model)."
                }
                if {abs($baseline_mv) > $baseline_limit * 1e3} {
                    lappend verdicts "baseline missed"
                    lappend misses "The baseline after burst $k at $corner is $baseline_mv mV from VMID, beyond [format %g [expr {$baseline_limit * 1e3}]] mV (model)."
                }
                if {![llength $verdicts]} {
                    set verdicts met
                }
                lappend rows [list $burst $source_mv $inp_mvpp $out_mvpp $gain_db $error_db $baseline_mv [join $verdicts ", "] model]
                lappend small $small_gain_db
            }
        }
        if {[llength [lsort -unique -real $small]] != 1} {
            error "echo table: more than one small-signal gain at $corner"
        }
        lappend lines "" "### [corner_title $corner]" "" \
            "The small-signal gain at 5 MHz is [lindex $small 0] dB (model)." "" {*}[table \
            {"Burst" "Source (mV peak)" "INP (mVpp)" "OUT (mVpp)" "Gain (dB)" "Error (dB)" "Baseline (mV)" "Verdict" "From"} $rows]
    }

    # spot check
    lappend lines "" "## Spot check against the transistors" "" \
        "Each point below is run twice in the same deck, once with the model and once with the extracted lna_core (build/extracted/lna_core.merged.spice), at the same time and each on one thread." \
        "CPU time is that of the whole ngspice run, from the operating point to the end of the record." \
        [format "A model THD more than %g dB from the transistors' is listed as a miss of the model." $check_gap_db]
    foreach point $check_points {
        lassign $point corner freq_mhz
        set rows {}
        foreach core {model extracted} from {model "extracted transistors"} {
            set row [pick $check corner $corner freq_mhz $freq_mhz core $core]
            dict with row {
                lappend rows [list [core_name $core] $thd_dbc $hd2_dbc $hd3_dbc $out_vpp $cpu_s $wall_s $from]
            }
        }
        set model_thd [dict get [pick $check corner $corner freq_mhz $freq_mhz core model] thd_dbc]
        set extracted_thd [dict get [pick $check corner $corner freq_mhz $freq_mhz core extracted] thd_dbc]
        set table_thd [dict get [pick $thd corner $corner freq_mhz $freq_mhz vpp 1.8] thd_dbc]
        lappend lines "" "### [corner_title $corner], $freq_mhz MHz and 1.8 Vpp" "" {*}[table \
            {"Core" "THD (dBc)" "HD2 (dBc)" "HD3 (dBc)" "OUT swing (Vpp)" "CPU time (s)" "Wall time (s)" "From"} $rows]
        set gap [expr {abs($model_thd - $extracted_thd)}]
        lappend lines "" [format "The model's THD is %.2f dB %s that of the extracted core at this point." \
            $gap [expr {$model_thd <= $extracted_thd ? "below" : "above"}]]
        if {abs($model_thd - $table_thd) > 0.01} {
            lappend misses "The spot check's model THD of $model_thd dBc differs from the distortion table's $table_thd dBc at $corner, $freq_mhz MHz and 1.8 Vpp (model)."
        }
        if {$gap > $check_gap_db} {
            lappend misses [format "At %s, %s MHz and 1.8 Vpp the model's THD of %s dBc is %.2f dB %s the extracted core's %s dBc (model against extracted transistors)." \
                $corner $freq_mhz $model_thd $gap [expr {$model_thd <= $extracted_thd ? "below" : "above"}] $extracted_thd]
        }
        if {$freq_mhz == 5 && $extracted_thd > $thd_limit} {
            lappend misses "THD of the extracted core at $corner, 5 MHz and 1.8 Vpp is $extracted_thd dBc, above the [format %g $thd_limit] dBc limit (extracted transistors)."
        }
    }

    lappend lines "" "## Misses" ""
    if {[llength $misses]} {
        foreach miss $misses {
            lappend lines "- $miss"
        }
    } else {
        lappend lines "Every run finished, and no figure misses its limit."
    }

    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
    return [llength $misses]
}

proc longrun::main {parts} {
    variable root
    variable output
    if {![llength $parts]} {
        error "usage: tclsh scripts/longrun.tcl thd|echo|check|doc ..."
    }
    foreach part $parts {
        if {$part ni {thd echo check doc}} {
            error "unknown part '$part'"
        }
    }
    if {[auto_execok /usr/bin/time] eq "" || [auto_execok ngspice] eq ""} {
        error "ngspice and /usr/bin/time are needed"
    }
    file mkdir $output
    foreach part $parts {
        switch -- $part {
            thd { thd_part }
            echo { echo_part }
            check { check_part }
            doc {
                set path [file join $root doc longrun.md]
                puts "longrun: wrote $path with [document $path] misses"
            }
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "longrun.tcl"} {
    if {[catch {longrun::main $argv} message]} {
        puts stderr "longrun: $message"
        exit 1
    }
}
