source [file join [file dirname [info script]] measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set corners {tt ss_hot ss_cold ff_cold}
set made_by(core) "made by make datasheet, extracted lna_core, other cells schematic"
set made_by(model) "made by make datasheet, Verilog-A model"

# corner names with their supply and temperature, for the keys
proc corner_keys {path} {
    global corners
    set found {}
    set table ""
    foreach line [split [measure::read_file $path] \n] {
        if {[regexp {^\s*\[+([^\]]+)\]} $line -> table]} {
            if {$table eq "corner"} {
                lappend found {}
            }
            continue
        }
        if {$table eq "corner" && [regexp {^\s*(name|vdd|temp)\s*=\s*"?([^"\s]+)"?} $line -> field value]} {
            lset found end [dict replace [lindex $found end] $field $value]
        }
    }

    set keys {}
    foreach corner $found {
        foreach field {name vdd temp} {
            if {![dict exists $corner $field]} {
                error "$path: a corner lacks its $field"
            }
        }
        dict with corner {
            dict set keys $name [format "%s, %.1f V, %s °C" $name $vdd $temp]
        }
    }
    foreach corner $corners {
        if {![dict exists $keys $corner]} {
            error "$path: no corner $corner"
        }
    }
    return $keys
}

# tables

# a table must span its whole sweep, so that a run cut short cannot pass as a plot
proc run_table {bench corner file columns first last} {
    global runs
    set path [file join $runs $bench spec $bench $corner $file]
    if {[catch {measure::read_table $path $columns} rows]} {
        if {[string first $path $rows] < 0} {
            set rows "$path: $rows"
        }
        error $rows
    }
    set tolerance [expr {1e-3 * ($last - $first)}]
    set start [lindex $rows 0 0]
    set end [lindex $rows end 0]
    if {$start > $first + $tolerance || $end < $last - $tolerance} {
        error "$path: sweep runs from $start to $end, not from $first to $last"
    }
    return $rows
}

proc write_columns {name rows} {
    global columns
    set path [file join $columns $name.dat]
    set channel [open $path w]
    foreach row $rows {
        foreach value $row {
            if {abs($value) > 1e300} {
                close $channel
                error "$name: value out of range in row: $row"
            }
        }
        puts $channel [join [lmap value $row {format %.9g $value}] " "]
    }
    close $channel
}

proc unwrap {degrees} {
    set result {}
    set previous {}
    foreach phase $degrees {
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        lappend result $phase
        set previous $phase
    }
    return $result
}

# gnuplot

# gnuplot keeps going after a bad table and only warns, so any output at all counts as a failure
proc draw {script png {variables {}}} {
    global columns output corners keys
    set defaults [dict create data $columns output [file join $output $png] corners $corners]
    dict for {corner key} $keys {
        dict set defaults key_$corner $key
    }
    set variables [dict merge $defaults $variables]
    set assignments {}
    dict for {name value} $variables {
        if {[string first ' $value] >= 0} {
            error "quote in gnuplot variable $name"
        }
        lappend assignments "$name='$value'"
    }

    # the style's labels are UTF-8, which gnuplot fails to convert under the C locale of an empty environment
    set ::env(LC_ALL) C.UTF-8

    set path [file join $output $png]
    file delete $path
    set failed [catch {exec gnuplot -e [join $assignments "; "] [file join plots $script] 2>@1} message]
    if {$failed || $message ne ""} {
        file delete $path
        error "gnuplot $script: $message"
    }
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot $script wrote no $path"
    }
    puts "plots: $path"
}

# transistor benches

proc ac_plot {} {
    global corners made_by
    foreach corner $corners {
        write_columns ac_$corner [run_table ac $corner ac.dat 3 100 1e9]
    }
    draw ac.gp gain_phase.png [dict create made_by $made_by(core)]
}

proc noise_plot {} {
    global corners made_by
    foreach corner $corners {
        set rows {}
        foreach row [run_table noise $corner noise.dat 3 1e5 2.8e7] {
            lassign $row freq inp source
            lappend rows [list $freq [expr {$inp * 1e9}] [expr {$source * 1e9}]]
        }
        write_columns noise_$corner $rows
    }
    draw noise.gp noise.png [dict create made_by $made_by(core)]
}

proc loop_plot {} {
    global corners made_by
    set variables [dict create made_by $made_by(core)]
    foreach corner $corners {
        set freqs {}
        set loop {}
        foreach row [run_table loop $corner loop.dat 7 1e5 2e9] {
            lassign $row freq va_re va_im vb_re vb_im ia_re ia_im
            lappend freqs $freq
            lappend loop [measure::tian [list $va_re $va_im] [list $vb_re $vb_im] [list $ia_re $ia_im]]
        }
        lassign [measure::phase_margin $freqs $loop] margin
        dict set variables margin_$corner [format %.1f $margin]

        set gains {}
        set phases {}
        foreach value $loop {
            lassign $value re im
            lappend gains [expr {20.0 * log10(hypot($re, $im))}]
            lappend phases [expr {atan2($im, $re) * 180.0 / $measure::pi}]
        }
        write_columns loop_$corner [lmap freq $freqs gain $gains phase [unwrap $phases] {
            list $freq $gain $phase
        }]
    }
    draw loop.gp loop.png $variables
}

proc step_plot {} {
    global corners made_by
    foreach corner $corners {
        set rows [run_table teststep $corner step_test.dat 3 0 300e-9]
        lassign [lindex $rows 0] -> input_start output_start
        write_columns step_$corner [lmap row $rows {
            lassign $row time input output
            list [expr {$time * 1e9}] [expr {($input - $input_start) * 1e3}] \
                [expr {($output - $output_start) * 1e3}]
        }]
    }
    draw step.gp test_step.png [dict create made_by $made_by(core)]
}

proc powerup_plot {} {
    global made_by
    set rows [run_table powerup tt powerup.dat 6 0 21e-6]
    write_columns powerup_tt [lmap row $rows {
        lreplace $row 0 0 [expr {[lindex $row 0] * 1e6}]
    }]
    draw powerup.gp powerup.png [dict create made_by $made_by(core) corners tt]
}

proc psrr_plot {} {
    global corners made_by
    foreach corner $corners {
        write_columns psrr_$corner [run_table psrr $corner psrr.dat 2 100 1e8]
    }
    draw psrr.gp psrr.png [dict create made_by $made_by(core)]
}

# model distortion, from the long run's table

proc thd_points {path} {
    global corners
    if {![file readable $path]} {
        error "no $path: the THD plots need the Verilog-A model's long THD run"
    }
    set points {}
    foreach row [measure::read_csv $path {corner freq_mhz vpp thd_dbc} corner] {
        dict with row {
            if {$corner ni $corners} {
                error "$path: unknown corner: [join [list $corner $freq_mhz $vpp $thd_dbc] ,]"
            }
            dict lappend points $corner [list [expr {double($freq_mhz)}] [expr {double($vpp)}] [expr {double($thd_dbc)}]]
        }
    }
    return $points
}

proc thd_at {points corner freq vpp} {
    set found {}
    if {[dict exists $points $corner]} {
        foreach point [dict get $points $corner] {
            lassign $point f v thd
            if {abs($f - $freq) < 1e-6 && abs($v - $vpp) < 1e-6} {
                lappend found $thd
            }
        }
    }
    if {[llength $found] != 1} {
        error "thd table: [llength $found] rows for $corner at $freq MHz and $vpp Vpp, expected one"
    }
    return [lindex $found 0]
}

proc thd_plots {path} {
    global corners made_by
    set points [thd_points $path]
    foreach corner $corners {
        write_columns thd_frequency_$corner [lmap freq {1 2 5 10 15} {
            list $freq [thd_at $points $corner $freq 1.8]
        }]
        write_columns thd_amplitude_$corner [lmap vpp {0.9 1.8 2.4} {
            list $vpp [thd_at $points $corner 5 $vpp]
        }]
    }
    draw thd_frequency.gp thd_frequency.png [dict create made_by $made_by(model)]
    draw thd_amplitude.gp thd_amplitude.png [dict create made_by $made_by(model)]
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/plots.tcl RUNS THD_TABLE OUTPUT"
    exit 2
}
lassign $argv runs thd_table output
cd $root
set columns [file join $runs columns]

if {[catch {
    set keys [corner_keys signoff/cowrie_echo.limits.toml]
    file mkdir $columns $output
    thd_plots $thd_table
    ac_plot
    noise_plot
    loop_plot
    step_plot
    powerup_plot
    psrr_plot
} message]} {
    puts stderr "plots: $message"
    exit 1
}
