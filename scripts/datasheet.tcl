source [file join [file dirname [info script]] measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set corners {tt ss_hot ss_cold ff_cold}

# every "name = number" line a run printed, from its deck, post script or command
proc printed {folder} {
    set figures {}
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file exists $path]} {
            continue
        }
        foreach {- name value} [regexp -all -line -inline {^\s*(\w+)\s*=\s*(\S+)\s*$} [measure::read_file $path]] {
            if {[string is double -strict $value]} {
                dict lappend figures $name [expr {double($value)}]
            }
        }
    }
    return $figures
}

# values of one figure by corner, over every run folder of the bench (samples and swept parameters)
proc collect {runs bench name {required ""} {seeds_only 0}} {
    global corners
    if {$required eq ""} {
        set required $corners
    }
    set base [file join $runs spec $bench]
    if {![file isdirectory $base]} {
        error "no runs of bench $bench in $runs"
    }
    set values {}
    foreach folder [lsort [glob -nocomplain -type d -directory $base *]] {
        set tail [file tail $folder]
        set corner ""
        foreach candidate $corners {
            if {$tail eq $candidate || [string match "${candidate}_*" $tail]} {
                set corner $candidate
            }
        }
        if {$corner eq "" || ($seeds_only && ![string match *_sample_* $tail])} {
            continue
        }
        set figures [printed $folder]
        if {[dict exists $figures $name]} {
            dict lappend values $corner {*}[dict get $figures $name]
        }
    }
    foreach corner $required {
        if {![dict exists $values $corner]} {
            error "bench $bench printed no $name at $corner in $runs"
        }
    }
    return $values
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

# four significant digits, whole numbers from 1000 up
proc number {value} {
    if {abs($value) >= 1000.0} {
        return [format "%.0f" $value]
    }
    return [format "%.4g" $value]
}

# min and max over the four corners (and seeds), typical at tt (mean of its seeds)
proc figure_row {runs bench name source label unit {required ""}} {
    set values [collect $runs $bench $name $required]
    set all [concat {*}[dict values $values]]
    set typical [mean [dict get $values tt]]
    return [format "| %s | %s | %s | %s | %s | %s | %s |" $label \
        [number [tcl::mathfunc::min {*}$all]] [number $typical] [number [tcl::mathfunc::max {*}$all]] \
        $unit $bench $source]
}

# one line a corner: its values of each named figure
proc corner_table {runs bench names} {
    global corners
    set lines {}
    foreach corner $corners {
        set row [list $corner]
        foreach name $names {
            lappend row [number [mean [dict get [collect $runs $bench $name] $corner]]]
        }
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

# output offset over the seeds: mean, sigma and the largest magnitude at each corner
proc offset_table {runs} {
    global corners
    set values [collect $runs ac out_offset_mv "" 1]
    set lines {}
    foreach corner $corners {
        set samples [dict get $values $corner]
        set average [mean $samples]
        set sum 0.0
        foreach value $samples {
            set sum [expr {$sum + ($value - $average) ** 2}]
        }
        set sigma [expr {[llength $samples] > 1 ? sqrt($sum / ([llength $samples] - 1)) : 0.0}]
        set largest [tcl::mathfunc::max {*}[lmap value $samples {expr {abs($value)}}]]
        lappend lines [format "| %s | %d | %s | %s | %s |" $corner [llength $samples] \
            [number $average] [number $sigma] [number $largest]]
    }
    return $lines
}

# the long runs' spot checks: the model against the extracted core at the same points
proc check_table {} {
    global root
    set rows [measure::read_csv [file join $root build longrun check.csv] \
        {corner freq_mhz core thd_dbc hd2_dbc hd3_dbc out_vpp cpu_s wall_s} {corner core}]
    set lines {}
    foreach row $rows {
        dict with row {
            set source [expr {$core eq "model" ? "model" : "extracted"}]
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %s |" $corner $freq_mhz $source \
                [number $thd_dbc] [number $hd2_dbc] [number $hd3_dbc] [number $cpu_s]]
        }
    }
    return $lines
}

proc runs {config} {
    global root
    switch -- $config {
        cowrie_echo - lna_core {
            return [file join $root build signoff $config]
        }
        offset - toggle - fingers {
            return [file join $root build datasheet $config]
        }
    }
    error "unknown run set '$config'"
}

# {{config/bench/figure/corner}} in running text: the figure's mean at that corner,
# or its least or greatest value over every corner and seed for min or max
proc inline {line} {
    while {[regexp {\{\{(\w+)/(\w+)/(\w+)/(\w+)\}\}} $line token config bench name corner]} {
        set values [collect [runs $config] $bench $name [expr {$corner in {min max} ? "" : [list $corner]}]]
        set all [concat {*}[dict values $values]]
        if {$corner in {min max}} {
            set value [tcl::mathfunc::$corner {*}$all]
        } elseif {[dict exists $values $corner]} {
            set value [mean [dict get $values $corner]]
        } else {
            error "no corner $corner for $token"
        }
        set line [string map [list $token [number $value]] $line]
    }
    return $line
}

proc expand {line} {
    foreach config {cowrie_echo lna_core offset toggle fingers} {
        set runs($config) [runs $config]
    }
    set words [lrange $line 1 end]
    switch -- [lindex $line 0] {
        @figure {
            lassign $words config bench name source label unit required
            return [list [figure_row $runs($config) $bench $name $source $label $unit $required]]
        }
        @corners {
            lassign $words config bench names
            return [corner_table $runs($config) $bench $names]
        }
        @offsets {
            return [offset_table $runs(offset)]
        }
        @check {
            return [check_table]
        }
        default {
            error "unknown directive: $line"
        }
    }
}

proc main {template output commit} {
    if {$commit eq ""} {
        error "usage: datasheet.tcl TEMPLATE OUTPUT COMMIT"
    }
    set lines [list "<!-- generated by make datasheet (scripts/datasheet.tcl) from doc/datasheet.in and the runs of commit $commit; edit the template -->"]
    foreach line [split [measure::read_file $template] \n] {
        if {[string match @* $line]} {
            lappend lines {*}[expand $line]
        } else {
            lappend lines [inline [string map [list @commit@ $commit] $line]]
        }
    }
    set channel [open $output.new w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    file rename -force $output.new $output
}

# run as a script; tests source it for its procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    lassign $argv template output commit
    if {[catch {main $template $output $commit} message]} {
        puts stderr "datasheet: $message"
        file delete -force $output.new
        exit 1
    }
}
