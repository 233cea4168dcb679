package require Tcl 8.6

namespace eval measure {
    variable pi [expr {acos(-1.0)}]

    # an op that needed these is not trusted, even where ngspice went on
    variable failures {
        {timestep too small}
        {source stepping failed}
        {transient op}
        {iteration limit reached}
        {no convergence}
        {simulation\(s\) aborted}
        {^\s*error}
        {could not find}
    }
}

# input

proc measure::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc measure::read_table {path columns} {
    set rows {}
    foreach line [split [read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[llength $words] != $columns} {
            error "$path: expected $columns columns: $line"
        }
        set row {}
        foreach word $words {
            if {![string is double -strict $word]} {
                error "$path: not a number: $line"
            }
            lappend row [expr {double($word)}]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path: no data"
    }
    return $rows
}

proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

proc measure::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# a table with a header line; returns a dict per row, every column a finite number but text_columns
proc measure::read_csv {path columns {text_columns {}}} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set lines [split [string trim [read_file $path]] \n]
    set header [string trim [lindex $lines 0]]
    if {$header ne [join $columns ,]} {
        error "$path: header is '$header', expected [join $columns ,]"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path: expected [llength $columns] fields: $line"
        }
        set row {}
        foreach column $columns field $fields {
            set field [string trim $field]
            if {$column ni $text_columns} {
                if {![string is double -strict $field] || [catch {expr {abs($field) < 1e300}} finite] || !$finite} {
                    error "$path: $column is not a number: $line"
                }
            } elseif {$field eq ""} {
                error "$path: empty $column: $line"
            }
            dict set row $column $field
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path: no rows"
    }
    return $rows
}

# operating point

proc measure::converged {log} {
    variable failures
    foreach line [split $log \n] {
        foreach pattern $failures {
            if {[regexp -nocase -- $pattern $line]} {
                error "operating point not trusted: $line"
            }
        }
    }
}

# The check prints each branch's design ratio to IREF from the core's sizes (50 for the tail,
# 35 for the output stage), and each branch must lie in its band around it. The class-AB stage's
# quiescent current reads 33.5 to 38.3 IREF over the corners and 31.5 to 41.2 IREF over the
# mismatch samples, which touch -10 %, so its band is -15 % to +20 %.
namespace eval measure {
    variable op_names {vmid inp out vdd wake hold rdy refok iref tail tail_design output output_design}
    variable op_ratios {tail {0.9 1.1} output {0.85 1.2}}
}

# skip names the quantities that a deck's circuit does not have (the model in place of the core)
proc measure::opcheck {log {skip {}} {window 0.02}} {
    variable op_names
    variable op_ratios
    converged $log

    foreach name {tail output} {
        if {$name in $skip} {
            lappend skip ${name}_design
        }
    }
    foreach name $skip {
        if {$name ni $op_names || $name in {vmid inp out}} {
            error "opcheck cannot skip '$name'"
        }
    }
    foreach level {wake hold rdy refok} {
        if {"vdd" in $skip && $level ni $skip} {
            error "opcheck needs the supply to judge the levels it does not skip"
        }
    }
    set wanted {}
    foreach name $op_names {
        if {$name ni $skip} {
            lappend wanted $name
        }
    }

    set points {}
    set point {}
    foreach line [split $log \n] {
        if {![regexp {^\s*opcheck\s+(\S+)\s*(.*)$} $line -> name value]} {
            continue
        }
        set value [number [string trim $value] "opcheck $name"]
        if {$name eq "vmid" && [dict size $point]} {
            lappend points $point
            set point {}
        }
        dict set point $name $value
    }
    if {[dict size $point]} {
        lappend points $point
    }
    if {![llength $points]} {
        error "no operating point printed"
    }

    foreach point $points {
        foreach name $wanted {
            if {![dict exists $point $name]} {
                error "operating point lacks $name"
            }
        }
        set vmid [dict get $point vmid]
        foreach name {inp out} {
            set offset [expr {[dict get $point $name] - $vmid}]
            if {abs($offset) > $window} {
                error [format "%s is %.1f mV from VMID" [string toupper $name] [expr {$offset * 1e3}]]
            }
        }

        # logic levels within a tenth of the supply of their rail
        foreach {name level} {wake low hold low rdy high refok high} {
            if {$name ni $wanted} {
                continue
            }
            set supply [dict get $point vdd]
            set share [expr {[dict get $point $name] / $supply}]
            if {($level eq "low" && $share > 0.1) || ($level eq "high" && $share < 0.9)} {
                error [format "%s is %.3f V, not %s (supply %.3f V)" [string toupper $name] \
                    [dict get $point $name] $level $supply]
            }
        }

        foreach {name band} $op_ratios {
            if {$name ni $wanted} {
                continue
            }
            set iref [dict get $point iref]
            set design [dict get $point ${name}_design]
            if {$iref <= 0.0 || $design <= 0.0} {
                error "IREF or the $name's design ratio is not positive"
            }
            lassign $band low high
            set share [expr {[dict get $point $name] / $iref}]
            if {$share < $low * $design || $share > $high * $design} {
                error [format "%s current is %.1f IREF, outside %.2f to %.2f" $name $share \
                    [expr {$low * $design}] [expr {$high * $design}]]
            }
        }
    }
    return [llength $points]
}

# interpolation

proc measure::at {times values time} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "waveform needs at least two points and equal lengths"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the record"
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# distortion of a coherent record under a Hann window

proc measure::bin {samples index} {
    variable pi
    set count [llength $samples]
    set re 0.0
    set im 0.0
    set k 0
    foreach x $samples {
        set angle [expr {2.0 * $pi * $index * $k / $count}]
        set re [expr {$re + $x * cos($angle)}]
        set im [expr {$im - $x * sin($angle)}]
        incr k
    }
    return [list $re $im]
}

proc measure::bin_power {samples index} {
    lassign [bin $samples $index] re im
    return [expr {$re * $re + $im * $im}]
}

# mean removed and Hann window applied; returns the samples and the number of periods
proc measure::coherent {times values f0 highest} {
    variable pi
    set count [llength $times]
    if {$count < 64 || $count != [llength $values]} {
        error "distortion record too short or uneven"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    for {set i 1} {$i < $count} {incr i} {
        set gap [expr {[lindex $times $i] - [lindex $times [expr {$i - 1}]]}]
        if {abs($gap - $step) > 1e-3 * $step} {
            error "record is not on a fixed grid"
        }
    }

    # the last point repeats the first period when the span is whole periods
    set cycles [expr {($count - 1) * $step * $f0}]
    if {abs($cycles - round($cycles)) < 1e-3} {
        set values [lrange $values 0 end-1]
        incr count -1
    } else {
        set cycles [expr {$count * $step * $f0}]
        if {abs($cycles - round($cycles)) >= 1e-3} {
            error [format "record holds %.4f periods, not a whole number" $cycles]
        }
    }
    set periods [expr {int(round($cycles))}]
    if {$periods < 2 || ($highest + 1) * $periods >= $count / 2} {
        error "record has too few periods or points for $highest harmonics"
    }

    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set samples {}
    set k 0
    foreach v $values {
        lappend samples [expr {($v - $mean) * 0.5 * (1.0 - cos(2.0 * $pi * $k / $count))}]
        incr k
    }
    return [list $samples $periods]
}

proc measure::harmonics {times values f0 {highest 5}} {
    lassign [coherent $times $values $f0 $highest] samples periods
    set powers {}
    for {set h 1} {$h <= $highest} {incr h} {
        set centre [expr {$h * $periods}]
        set power 0.0
        foreach index [list [expr {$centre - 1}] $centre [expr {$centre + 1}]] {
            set power [expr {$power + [bin_power $samples $index]}]
        }
        lappend powers $power
    }
    return $powers
}

# complex amplitude {re im} of each harmonic, as v = re cos(wt) - im sin(wt);
# the Hann window halves the centre bin of a coherent tone
proc measure::phasors {times values f0 {highest 3}} {
    lassign [coherent $times $values $f0 $highest] samples periods
    set count [llength $samples]
    set result {}
    for {set h 1} {$h <= $highest} {incr h} {
        lassign [bin $samples [expr {$h * $periods}]] re im
        lappend result [list [expr {4.0 * $re / $count}] [expr {4.0 * $im / $count}]]
    }
    return $result
}

proc measure::distortion {times values f0 {highest 5}} {
    set powers [harmonics $times $values $f0 $highest]
    set fundamental [lindex $powers 0]
    if {$fundamental <= 0.0} {
        error "no fundamental in the record"
    }
    set floor [expr {1e-30 * $fundamental}]
    set sum 0.0
    foreach power [lrange $powers 1 end] {
        set sum [expr {$sum + $power}]
    }
    set hd2 [expr {max([lindex $powers 1], $floor)}]
    set hd3 [expr {max([lindex $powers 2], $floor)}]
    return [dict create \
        thd [expr {10.0 * log10(max($sum, $floor) / $fundamental)}] \
        hd2 [expr {10.0 * log10($hd2 / $fundamental)}] \
        hd3 [expr {10.0 * log10($hd3 / $fundamental)}]]
}

# complex arithmetic on {re im} pairs

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc measure::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# loop gain by Tian's double injection
# run 1: voltage injection v(b) - v(a) = 1 with a on the driver side
# run 2: current 1 into b, with ia the share that flows into the driver
proc measure::tian {va vb ia} {
    set voltage_ratio [cdiv [list [expr {-[lindex $va 0]}] [expr {-[lindex $va 1]}]] $vb]
    set current_ratio [cdiv $ia [list [expr {1.0 - [lindex $ia 0]}] [expr {-[lindex $ia 1]}]]]
    set product [cmul $voltage_ratio $current_ratio]
    set numerator [list [expr {[lindex $product 0] - 1.0}] [lindex $product 1]]
    set denominator [cadd [cadd $voltage_ratio $current_ratio] {2.0 0.0}]
    return [cdiv $numerator $denominator]
}

proc measure::phase_margin {freqs loop} {
    variable pi
    set count [llength $freqs]
    if {$count < 2 || $count != [llength $loop]} {
        error "loop gain needs at least two points"
    }

    set gains {}
    set phases {}
    set previous {}
    foreach value $loop {
        lassign $value re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            error "loop gain is zero"
        }
        lappend gains [expr {20.0 * log10($magnitude)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        lappend phases $phase
        set previous $phase
    }

    # every unity crossing counts, and the worst one is the margin
    set margins {}
    for {set i 1} {$i < $count} {incr i} {
        set g0 [lindex $gains [expr {$i - 1}]]
        set g1 [lindex $gains $i]
        if {($g0 > 0.0) == ($g1 > 0.0)} {
            continue
        }
        set share [expr {$g0 / ($g0 - $g1)}]
        set p0 [lindex $phases [expr {$i - 1}]]
        set p1 [lindex $phases $i]
        set f0 [lindex $freqs [expr {$i - 1}]]
        set f1 [lindex $freqs $i]
        set phase [expr {$p0 + ($p1 - $p0) * $share}]
        set freq [expr {$f0 * pow($f1 / $f0, $share)}]
        lappend margins [list [expr {180.0 + $phase}] $freq]
    }
    if {![llength $margins]} {
        error "loop gain never crosses unity"
    }
    return [lindex [lsort -real -index 0 $margins] 0]
}

# settling

proc measure::settle_time {times values final tolerance start} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "waveform needs at least two points and equal lengths"
    }
    if {$final == 0.0} {
        error "final value is zero"
    }
    set band [expr {abs($tolerance * $final)}]
    if {abs([lindex $values end] - $final) > $band} {
        error [format "not within %.2f %% of final at the end of the record" [expr {$tolerance * 100}]]
    }
    set last -1
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $values $i] - $final) > $band} {
            set last $i
            break
        }
    }
    if {$last < 0} {
        return 0.0
    }

    # where the waveform enters the band for good
    set t0 [lindex $times $last]
    set t1 [lindex $times [expr {$last + 1}]]
    set e0 [expr {abs([lindex $values $last] - $final) - $band}]
    set e1 [expr {abs([lindex $values [expr {$last + 1}]] - $final) - $band}]
    set enter [expr {$t0 + ($t1 - $t0) * $e0 / ($e0 - $e1)}]
    return [expr {max(0.0, $enter - $start)}]
}

proc measure::worst_settle {waveforms tolerance start} {
    set worst {}
    dict for {name waveform} $waveforms {
        lassign $waveform times values final
        set time [settle_time $times $values $final $tolerance $start]
        if {![llength $worst] || $time > [lindex $worst 1]} {
            set worst [list $name $time]
        }
    }
    if {![llength $worst]} {
        error "no waveform to settle"
    }
    return $worst
}

# test-mode step, read a fixed delay after the input edge

proc measure::step_ratio {times input output gain delay {before 20e-9}} {
    set first [lindex $input 0]
    set last [lindex $input end]
    if {abs($last - $first) < 1e-6} {
        error "input has no step"
    }
    set half [expr {($first + $last) / 2.0}]
    set edge {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set v0 [lindex $input [expr {$i - 1}]]
        set v1 [lindex $input $i]
        if {($v0 - $half) * ($v1 - $half) <= 0.0 && $v0 != $v1} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            set edge [expr {$t0 + ($t1 - $t0) * ($half - $v0) / ($v1 - $v0)}]
            break
        }
    }
    if {$edge eq ""} {
        error "input edge not found"
    }
    set step_in [expr {[at $times $input [expr {$edge + $delay}]] - [at $times $input [expr {$edge - $before}]]}]
    set step_out [expr {[at $times $output [expr {$edge + $delay}]] - [at $times $output [expr {$edge - $before}]]}]
    return [expr {100.0 * $step_out / ($gain * $step_in)}]
}

# ringing: the largest swing that repeats three times within span, turns found with hysteresis
proc measure::ripple {times values span {hysteresis 0.005}} {
    set count [llength $times]
    if {$count < 3 || $count != [llength $values]} {
        error "waveform needs at least three points and equal lengths"
    }
    set turns {}
    set direction 0
    set high [list [lindex $times 0] [lindex $values 0]]
    set low $high
    foreach time $times value $values {
        if {$direction >= 0 && $value > [lindex $high 1]} {
            set high [list $time $value]
        }
        if {$direction <= 0 && $value < [lindex $low 1]} {
            set low [list $time $value]
        }
        if {$direction >= 0 && $value < [lindex $high 1] - $hysteresis} {
            if {$direction > 0 || [lindex $high 0] > [lindex $low 0]} {
                lappend turns $high
            }
            set direction -1
            set low [list $time $value]
        } elseif {$direction <= 0 && $value > [lindex $low 1] + $hysteresis} {
            if {$direction < 0 || [lindex $low 0] > [lindex $high 0]} {
                lappend turns $low
            }
            set direction 1
            set high [list $time $value]
        }
    }
    set worst 0.0
    for {set i 0} {$i + 3 < [llength $turns]} {incr i} {
        lassign [lindex $turns $i] t0 v0
        lassign [lindex $turns [expr {$i + 3}]] t3 v3
        if {$t3 - $t0 > $span} {
            continue
        }
        set v1 [lindex $turns [expr {$i + 1}] 1]
        set v2 [lindex $turns [expr {$i + 2}] 1]
        set swing [expr {min(abs($v1 - $v0), abs($v2 - $v1), abs($v3 - $v2))}]
        set worst [expr {max($worst, $swing)}]
    }
    return $worst
}

# HOLD against half the supply: each crossing as {time supply edge}, edge rise or fall
proc measure::half_crossings {times supply signal} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $supply] || $count != [llength $signal]} {
        error "waveforms need at least two points and equal lengths"
    }
    set crossings {}
    set previous {}
    foreach t $times s $supply v $signal {
        set d [expr {$v - 0.5 * $s}]
        if {[llength $previous]} {
            lassign $previous t0 s0 d0
            if {($d0 > 0.0) != ($d > 0.0)} {
                set share [expr {$d0 / ($d0 - $d)}]
                lappend crossings [list [expr {$t0 + ($t - $t0) * $share}] \
                    [expr {$s0 + ($s - $s0) * $share}] [expr {$d > 0.0 ? "rise" : "fall"}]]
            }
        }
        set previous [list $t $s $d]
    }
    return $crossings
}

# supply at which HOLD falls for the last time; it must stay low to the end
proc measure::release_level {times supply hold} {
    set crossings [half_crossings $times $supply $hold]
    if {[lindex $hold end] > 0.5 * [lindex $supply end]} {
        error "HOLD is still high at the end of the record"
    }
    foreach crossing [lreverse $crossings] {
        if {[lindex $crossing 2] eq "fall"} {
            return [lindex $crossing 1]
        }
    }
    error "HOLD never falls"
}

# supply at which a released HOLD first rises again
proc measure::assert_level {times supply hold} {
    if {[lindex $hold 0] > 0.5 * [lindex $supply 0]} {
        error "HOLD is high at the start of the record"
    }
    foreach crossing [half_crossings $times $supply $hold] {
        if {[lindex $crossing 2] eq "rise"} {
            return [lindex $crossing 1]
        }
    }
    error "HOLD never rises"
}
