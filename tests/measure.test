package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc sine_record {periods points harmonics {f0 5e6}} {
    set pi [expr {acos(-1.0)}]
    set count [expr {$periods * $points + 1}]
    set step [expr {1.0 / ($f0 * $points)}]
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $step}]
        set v [expr {0.9 * sin(2 * $pi * $f0 * $t) + 1.65}]
        foreach {order level} $harmonics {
            set v [expr {$v + 0.9 * pow(10, $level / 20.0) * sin(2 * $pi * $order * $f0 * $t + 0.3)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# operating point

test opcheck-good {a converged point near VMID passes} {
    measure::opcheck [measure::read_file [file join $cases op_good.log]]
} 1

test opcheck-two-points {both points of a two-mode bench are checked} {
    measure::opcheck [measure::read_file [file join $cases op_two_points.log]]
} 2

test opcheck-nonconverged {a point found only by transient op fails} -body {
    measure::opcheck [measure::read_file [file join $cases op_nonconverged.log]]
} -returnCodes error -match glob -result {operating point not trusted*}

test converged-transient-op {a log with the transient fallback fails even without opcheck lines} -body {
    measure::converged "Note: Starting transient op\nNo. of Data Rows : 12\n"
} -returnCodes error -match glob -result {operating point not trusted*}

test converged-clean {a clean log passes} {
    measure::converged "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 12\n"
} {}

test opcheck-offset {OUT 25 mV from VMID fails} -body {
    measure::opcheck [measure::read_file [file join $cases op_offset.log]]
} -returnCodes error -result {OUT is 25.0 mV from VMID}

# one printed operating point, a live one at tt unless changed
proc op_point {args} {
    set point [dict create vmid 1.65 inp 1.65 out 1.65 wake 1e-9 vdd 3.3 rdy 3.3 hold 1e-9 \
        refok 3.3 iref 2e-5 tail 9.6e-4 tail_design 50 output 7.2e-4 output_design 35]
    foreach {name value} $args {
        if {$value eq "-"} {
            dict unset point $name
        } else {
            dict set point $name $value
        }
    }
    set text "No. of Data Rows : 1\n"
    dict for {name value} $point {
        append text "opcheck $name $value\n"
    }
    return $text
}

test opcheck-offset-negative {INP 21 mV below VMID fails} -body {
    measure::opcheck [op_point inp 1.629]
} -returnCodes error -result {INP is -21.0 mV from VMID}

test opcheck-second-point-bad {a bad second point fails after a good first} -body {
    measure::opcheck "[op_point][op_point out 1.70]"
} -returnCodes error -result {OUT is 50.0 mV from VMID}

test opcheck-first-point-bad {a bad first point fails before a good second} -body {
    measure::opcheck "[op_point out 1.70][op_point]"
} -returnCodes error -result {OUT is 50.0 mV from VMID}

test opcheck-garbled {a value that ngspice failed to print fails} -body {
    measure::opcheck [measure::read_file [file join $cases op_garbled.log]]
} -returnCodes error -match glob -result {opcheck out is not a number*}

test opcheck-missing {a point without OUT fails} -body {
    measure::opcheck [op_point out -]
} -returnCodes error -result {operating point lacks out}

# the grown check: levels and branch ratios

test opcheck-dead {a dead amplifier with WAKE high passes the offsets and still fails} -body {
    measure::opcheck [measure::read_file [file join $cases op_dead.log]]
} -returnCodes error -result {WAKE is 3.599 V, not low (supply 3.599 V)}

test opcheck-hold-high {HOLD high with all else live fails} -body {
    measure::opcheck [op_point hold 3.2]
} -returnCodes error -result {HOLD is 3.200 V, not low (supply 3.300 V)}

test opcheck-rdy-low {RDY low fails} -body {
    measure::opcheck [op_point rdy 0.01]
} -returnCodes error -result {RDY is 0.010 V, not high (supply 3.300 V)}

test opcheck-refok-low {REFOK at mid-supply fails} -body {
    measure::opcheck [op_point refok 1.65]
} -returnCodes error -result {REFOK is 1.650 V, not high (supply 3.300 V)}

test opcheck-level-share {a level is judged against the printed supply, not a fixed voltage} -body {
    list [measure::opcheck [op_point wake 0.30]] \
        [catch {measure::opcheck [op_point wake 0.30 vdd 2.7 rdy 2.7 refok 2.7]} message] $message
} -result {1 1 {WAKE is 0.300 V, not low (supply 2.700 V)}}

test opcheck-tail-half {a tail at half its ratio fails} -body {
    measure::opcheck [op_point tail 4.8e-4]
} -returnCodes error -result {tail current is 24.0 IREF, outside 45.00 to 55.00}

test opcheck-tail-double {a tail at twice its ratio fails} -body {
    measure::opcheck [op_point tail 1.92e-3]
} -returnCodes error -result {tail current is 96.0 IREF, outside 45.00 to 55.00}

test opcheck-tail-edges {9 % low passes, 11 % high fails} -body {
    list [measure::opcheck [op_point tail 9.1e-4]] \
        [catch {measure::opcheck [op_point tail 1.11e-3]} message] $message
} -result {1 1 {tail current is 55.5 IREF, outside 45.00 to 55.00}}

test opcheck-output-double {an output stage at twice its ratio fails} -body {
    measure::opcheck [op_point output 1.44e-3]
} -returnCodes error -result {output current is 72.0 IREF, outside 29.75 to 42.00}

test opcheck-swapped {the tail's and the output stage's currents swapped fail} -body {
    measure::opcheck [op_point tail 7.2e-4 output 9.6e-4]
} -returnCodes error -result {tail current is 36.0 IREF, outside 45.00 to 55.00}

test opcheck-iref-zero {IREF at zero fails} -body {
    measure::opcheck [op_point iref 0]
} -returnCodes error -result {IREF or the tail's design ratio is not positive}

test opcheck-design-follows {a tail drawn with half its fingers is judged against its own design ratio} -body {
    list [measure::opcheck [op_point tail 4.8e-4 tail_design 25]] \
        [catch {measure::opcheck [op_point tail 9.6e-4 tail_design 25]} message] $message
} -result {1 1 {tail current is 48.0 IREF, outside 22.50 to 27.50}}

test opcheck-design-missing {a point without the output stage's design ratio fails} -body {
    measure::opcheck [op_point output_design -]
} -returnCodes error -result {operating point lacks output_design}

test opcheck-output-edges {the output stage passes at 41.2 IREF, the most that the mismatch samples read, and fails at 43} -body {
    list [measure::opcheck [op_point output 8.24e-4]] \
        [catch {measure::opcheck [op_point output 8.6e-4]} message] $message
} -result {1 1 {output current is 43.0 IREF, outside 29.75 to 42.00}}

test opcheck-output-low {the output stage passes at 31.5 IREF, the least that the mismatch samples read, and fails at 29} -body {
    list [measure::opcheck [op_point output 6.3e-4]] \
        [catch {measure::opcheck [op_point output 5.8e-4]} message] $message
} -result {1 1 {output current is 29.0 IREF, outside 29.75 to 42.00}}

test opcheck-iref-garbled {a garbled IREF fails} -body {
    measure::opcheck [op_point iref 2e-5e]
} -returnCodes error -match glob -result {opcheck iref is not a number*}

test opcheck-lacks-tail {a transistor deck that does not print the tail fails} -body {
    measure::opcheck [op_point tail -]
} -returnCodes error -result {operating point lacks tail}

test opcheck-skip-model {a model deck passes without the core's nets and branches} -body {
    measure::opcheck [op_point hold - rdy - refok - iref - tail - tail_design - output - output_design -] {hold rdy refok iref tail output}
} -result 1

test opcheck-skip-still-checks {a skipped branch leaves WAKE judged} -body {
    measure::opcheck [op_point wake 3.3] {iref tail output}
} -returnCodes error -result {WAKE is 3.300 V, not low (supply 3.300 V)}

test opcheck-skip-offsets {VMID, INP and OUT cannot be skipped} -body {
    measure::opcheck [op_point] {out}
} -returnCodes error -result {opcheck cannot skip 'out'}

test opcheck-skip-supply {the supply cannot be skipped while a level is judged} -body {
    measure::opcheck [op_point vdd -] {vdd hold rdy refok}
} -returnCodes error -result {opcheck needs the supply to judge the levels it does not skip}

test opcheck-skip-unknown {an unknown name to skip fails} -body {
    measure::opcheck [op_point] {bias}
} -returnCodes error -result {opcheck cannot skip 'bias'}

test opcheck-empty {a log with no operating point fails} -body {
    measure::opcheck "ngspice done\n"
} -returnCodes error -result {no operating point printed}

test opcheck-missing-file {a missing log fails} -body {
    measure::read_file [file join $cases no_such.log]
} -returnCodes error -match glob -result {cannot read*}

# tables

test table-garbled {a non-numeric cell fails} -body {
    measure::read_table [file join $cases table_garbled.dat] 2
} -returnCodes error -match glob -result {*not a number*}

test table-columns {a short row fails} -body {
    measure::read_table [file join $cases table_short_row.dat] 3
} -returnCodes error -match glob -result {*expected 3 columns*}

# distortion

test thd-known {HD2 at -50 and HD3 at -60 dBc are found} -body {
    lassign [sine_record 8 200 {2 -50 3 -60}] times values
    set result [measure::distortion $times $values 5e6]
    list [near [dict get $result hd2] -50 0.05] [near [dict get $result hd3] -60 0.05] \
        [near [dict get $result thd] [expr {10 * log10(1e-5 + 1e-6)}] 0.05]
} -result {1 1 1}

test thd-orders-apart {HD2 and HD3 are not swapped} -body {
    lassign [sine_record 8 200 {2 -60 3 -50}] times values
    set result [measure::distortion $times $values 5e6]
    list [near [dict get $result hd2] -60 0.05] [near [dict get $result hd3] -50 0.05]
} -result {1 1}

test thd-factor-two {a harmonic twice as large reads 6 dB higher} -body {
    lassign [sine_record 8 200 {2 -44}] times values
    set result [measure::distortion $times $values 5e6]
    near [dict get $result hd2] -44 0.05
} -result 1

test thd-fifth {the fifth harmonic counts in THD} -body {
    lassign [sine_record 8 200 {5 -45}] times values
    set result [measure::distortion $times $values 5e6]
    near [dict get $result thd] -45 0.05
} -result 1

test thd-not-coherent {a record of 8.5 periods fails} -body {
    lassign [sine_record 8 200 {}] times values
    set extra [expr {[lindex $times end] + [lindex $times 1]}]
    for {set k 0} {$k < 100} {incr k} {
        lappend times [expr {$extra + $k * [lindex $times 1]}]
        lappend values 1.65
    }
    measure::distortion $times $values 5e6
} -returnCodes error -match glob -result {record holds 8.5* periods*}

test thd-uneven {a record off a fixed grid fails} -body {
    lassign [sine_record 8 200 {}] times values
    lset times 10 [expr {[lindex $times 10] + 0.3 * [lindex $times 1]}]
    measure::distortion $times $values 5e6
} -returnCodes error -result {record is not on a fixed grid}

test thd-short {a record of a few points fails} -body {
    measure::distortion {0 1 2} {0 1 0} 5e6
} -returnCodes error -result {distortion record too short or uneven}

# loop gain

proc two_pole {freq a0 f1 f2} {
    set first [list 1.0 [expr {$freq / $f1}]]
    set second [list 1.0 [expr {$freq / $f2}]]
    return [measure::cdiv [list $a0 0.0] [measure::cmul $first $second]]
}

proc injections {k zl zo} {
    # run 1: v(b) - v(a) = 1, v(a) = -k v(b) - zo v(b) / zl
    set ratio [measure::cdiv $zo $zl]
    set vb [measure::cdiv {1.0 0.0} [measure::cadd [measure::cadd {1.0 0.0} $k] $ratio]]
    set va [list [expr {[lindex $vb 0] - 1.0}] [lindex $vb 1]]
    # run 2: unit current into b, shared by the load and the driver
    set driver [measure::cdiv [measure::cadd {1.0 0.0} $k] $zo]
    set v [measure::cdiv {1.0 0.0} [measure::cadd [measure::cdiv {1.0 0.0} $zl] $driver]]
    set ia [measure::cmul $v $driver]
    return [list $va $vb $ia]
}

test tian-known {Tian's formula returns k zl / (zl + zo)} -body {
    set k {120.0 -45.0}
    set zl {800.0 -300.0}
    set zo {150.0 40.0}
    lassign [injections $k $zl $zo] va vb ia
    set loop [measure::tian $va $vb $ia]
    set expected [measure::cdiv [measure::cmul $k $zl] [measure::cadd $zl $zo]]
    list [near [lindex $loop 0] [lindex $expected 0] 1e-9] [near [lindex $loop 1] [lindex $expected 1] 1e-9]
} -result {1 1}

test tian-ideal-driver {with no driver impedance Tian reads the voltage ratio} -body {
    lassign [injections {50.0 0.0} {1000.0 0.0} {1e-9 0.0}] va vb ia
    near [lindex [measure::tian $va $vb $ia] 0] 50.0 1e-4
} -result 1

proc margin_of {a0 f1 f2} {
    set freqs {}
    set loop {}
    for {set i 0} {$i <= 200} {incr i} {
        set freq [expr {1e5 * pow(10, $i / 40.0)}]
        lappend freqs $freq
        lappend loop [two_pole $freq $a0 $f1 $f2]
    }
    return [measure::phase_margin $freqs $loop]
}

proc exact_margin {a0 f1 f2} {
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($low * $high)}]
        lassign [two_pole $mid $a0 $f1 $f2] re im
        if {hypot($re, $im) > 1.0} { set low $mid } else { set high $mid }
    }
    set pi [expr {acos(-1.0)}]
    return [list [expr {180.0 - (atan($low / $f1) + atan($low / $f2)) * 180.0 / $pi}] $low]
}

test pm-two-pole {a two-pole loop gives its exact margin} -body {
    lassign [margin_of 1e4 3e3 80e6] margin crossover
    lassign [exact_margin 1e4 3e3 80e6] exact exact_crossover
    list [near $margin $exact 0.3] [near $crossover $exact_crossover [expr {0.01 * $exact_crossover}]]
} -result {1 1}

test pm-low-margin {a close second pole gives a small margin} -body {
    lassign [margin_of 1e4 3e3 10e6] margin
    near $margin [lindex [exact_margin 1e4 3e3 10e6] 0] 0.3
} -result 1

test pm-sign {positive feedback reads 180 degrees less} -body {
    set freqs {}
    set loop {}
    for {set i 0} {$i <= 200} {incr i} {
        set freq [expr {1e5 * pow(10, $i / 40.0)}]
        lappend freqs $freq
        set value [two_pole $freq 1e4 3e3 80e6]
        lappend loop [list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]]
    }
    set margin [lindex [measure::phase_margin $freqs $loop] 0]
    near [expr {abs($margin - [lindex [exact_margin 1e4 3e3 80e6] 0])}] 180 0.5
} -result 1

# two unity crossings, the worse one first or last
set crossings_freqs {1e6 2e6 3e6 4e6 5e6}
test pm-worst-last {the worse of two crossings counts when it comes last} -body {
    set loop [list {2.0 0.0} {0.0 -0.5} {0.0 -2.0} {-1.5 -0.3} {-0.5 -0.05}]
    near [lindex [measure::phase_margin $crossings_freqs $loop] 0] 9.17 0.05
} -result 1

test pm-worst-first {the worse of two crossings counts when it comes first} -body {
    set loop [list {-1.5 -0.3} {-0.5 -0.05} {0.0 -2.0} {0.0 -0.5} {0.0 -0.2}]
    near [lindex [measure::phase_margin $crossings_freqs $loop] 0] 9.17 0.05
} -result 1

test pm-no-crossing {a loop that never reaches unity fails} -body {
    measure::phase_margin {1e6 2e6} {{0.5 0.0} {0.2 -0.1}}
} -returnCodes error -result {loop gain never crosses unity}

# settling

proc exponential {start tau final end step} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $end} {set t [expr {$t + $step}]} {
        lappend times $t
        if {$t < $start} {
            lappend values 0.0
        } else {
            lappend values [expr {$final * (1.0 - exp(-($t - $start) / $tau))}]
        }
    }
    return [list $times $values]
}

test settle-known {an exponential enters 1 % after tau ln 100} -body {
    lassign [exponential 10e-6 0.4e-6 1.5e-3 20e-6 1e-9] times values
    set time [measure::settle_time $times $values 1.5e-3 0.01 10e-6]
    near $time [expr {0.4e-6 * log(100)}] 5e-9
} -result 1

test settle-negative {a negative current settles the same way} -body {
    lassign [exponential 10e-6 0.4e-6 -1.5e-3 20e-6 1e-9] times values
    set time [measure::settle_time $times $values -1.5e-3 0.01 10e-6]
    near $time [expr {0.4e-6 * log(100)}] 5e-9
} -result 1

test settle-worst-last {the slower of two currents is picked when listed last} -body {
    lassign [exponential 10e-6 0.2e-6 1e-3 20e-6 2e-9] times fast
    lassign [exponential 10e-6 0.6e-6 2e-4 20e-6 2e-9] times slow
    measure::worst_settle [dict create fast [list $times $fast 1e-3] slow [list $times $slow 2e-4]] 0.01 10e-6
} -match glob -result {slow 2.76*}

test settle-worst-first {the slower of two currents is picked when listed first} -body {
    lassign [exponential 10e-6 0.2e-6 1e-3 20e-6 2e-9] times fast
    lassign [exponential 10e-6 0.6e-6 2e-4 20e-6 2e-9] times slow
    measure::worst_settle [dict create slow [list $times $slow 2e-4] fast [list $times $fast 1e-3]] 0.01 10e-6
} -match glob -result {slow 2.76*}

test settle-unsettled {a current still off at the end fails} -body {
    lassign [exponential 10e-6 5e-6 1e-3 20e-6 1e-8] times values
    measure::settle_time $times $values 1e-3 0.01 10e-6
} -returnCodes error -match glob -result {not within 1.00 % of final*}

test settle-zero-final {a zero final value fails} -body {
    measure::settle_time {0 1} {0 0} 0.0 0.01 0
} -returnCodes error -result {final value is zero}

test settle-uneven {waveforms of unequal length fail} -body {
    measure::settle_time {0 1 2} {0 1} 1.0 0.01 0
} -returnCodes error -match glob -result {waveform needs*}

# test-mode step

proc step_record {amplitude gain droop {edge 100e-9}} {
    set times {}
    set input {}
    set output {}
    for {set i 0} {$i <= 600} {incr i} {
        set t [expr {$i * 0.5e-9}]
        lappend times $t
        set share [expr {min(1.0, max(0.0, ($t - $edge + 2.5e-9) / 5e-9))}]
        lappend input [expr {$amplitude * $share}]
        set decay [expr {$t > $edge ? 1.0 - $droop * ($t - $edge) / 150e-9 : 1.0}]
        lappend output [expr {1.65 + $gain * $amplitude * $share * $decay}]
    }
    return [list $times $input $output]
}

test step-known {a 2 % droop at 150 ns reads 98 %} -body {
    lassign [step_record 0.1 -1.0 0.02] times input output
    near [measure::step_ratio $times $input $output -1.0 150e-9] 98.0 0.05
} -result 1

test step-factor-two {a step twice the capacitor ratio reads 200 %} -body {
    lassign [step_record 0.1 -2.0 0.0] times input output
    near [measure::step_ratio $times $input $output -1.0 150e-9] 200.0 0.05
} -result 1

test step-sign {an output step of the wrong sign reads -100 %} -body {
    lassign [step_record 0.1 1.0 0.0] times input output
    near [measure::step_ratio $times $input $output -1.0 150e-9] -100.0 0.05
} -result 1

test step-falling {a falling input edge reads the same ratio} -body {
    lassign [step_record -0.1 -1.0 0.02] times input output
    near [measure::step_ratio $times $input $output -1.0 150e-9] 98.0 0.05
} -result 1

test step-read-time {the step is read 150 ns after the edge, not at the end} -body {
    lassign [step_record 0.1 -1.0 0.02 50e-9] times input output
    near [measure::step_ratio $times $input $output -1.0 150e-9] 98.0 0.05
} -result 1

test step-no-edge {an input without a step fails} -body {
    measure::step_ratio {0 1e-7 2e-7} {0 0 0} {1 1 1} -1.0 150e-9
} -returnCodes error -result {input has no step}

test step-late-edge {an edge too late to read fails} -body {
    lassign [step_record 0.1 -1.0 0.0 250e-9] times input output
    measure::step_ratio $times $input $output -1.0 150e-9
} -returnCodes error -match glob -result {time * is outside the record}

# ringing during the ramp

proc ring_record {amplitude frequency cycles {slope 0.0}} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    set step [expr {1.0 / ($frequency * 40)}]
    for {set k 0} {$k <= 40 * $cycles} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [expr {1.0 + $slope * $t + $amplitude * sin(2 * $pi * $frequency * $t)}]
    }
    return [list $times $values]
}

test ripple-sine {a 13 MHz ring of 0.15 V peak reads its 0.3 V swing} -body {
    lassign [ring_record 0.15 13e6 6 1e5] times values
    near [measure::ripple $times $values 0.5e-6] 0.3 0.01
} -result 1

test ripple-half-amplitude {halving the ring halves the figure} -body {
    lassign [ring_record 0.075 13e6 6 1e5] times values
    near [measure::ripple $times $values 0.5e-6] 0.15 0.01
} -result 1

test ripple-single-dip {one dip and recovery is settling, not ringing} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        lappend values [expr {$t < 100e-9 ? 2.0 : ($t < 150e-9 ? 2.0 - ($t - 100e-9) * 4e7 : min(1.5, ($t - 150e-9) * 1e7))}]
    }
    expr {[measure::ripple $times $values 0.5e-6] < 0.01}
} -result 1

test ripple-slow-ring {a ring slower than the span is not counted} -body {
    lassign [ring_record 0.15 1e6 4] times values
    measure::ripple $times $values 0.5e-6
} -result 0.0

test ripple-short {a record of two points fails} -body {
    measure::ripple {0 1e-9} {1 1} 0.5e-6
} -returnCodes error -match glob -result {waveform needs*}


# HOLD release and re-assertion

# supply as straight segments {time volts ...}; HOLD follows the supply while asserted
# and falls or rises over 20 ns at each listed change
proc hold_record {segments changes {points 2000}} {
    set end [lindex $segments end-1]
    set times {}
    set supply {}
    set hold {}
    for {set k 0} {$k <= $points} {incr k} {
        set t [expr {$end * $k / double($points)}]
        set s [lindex $segments end]
        foreach {t0 v0} [lrange $segments 0 end-2] {t1 v1} [lrange $segments 2 end] {
            if {$t >= $t0 && $t <= $t1} {
                set s [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
        }
        set level 1.0
        foreach {change asserted} $changes {
            if {$t >= $change} {
                set level [expr {min(1.0, ($t - $change) / 20e-9)}]
                if {!$asserted} {
                    set level [expr {1.0 - $level}]
                }
            }
        }
        lappend times $t
        lappend supply $s
        lappend hold [expr {$level * $s}]
    }
    return [list $times $supply $hold]
}

test release-ramp {HOLD released 6.4 us into a 10 us ramp to 3.3 V reads 2.11 V} -body {
    lassign [hold_record {0 0 10e-6 3.3 12e-6 3.3} {6.4e-6 0}] times supply hold
    near [measure::release_level $times $supply $hold] 2.115 0.01
} -result 1

test release-after-glitch {a dip of HOLD at 0.7 V is passed over for the real release} -body {
    lassign [hold_record {0 0 10e-6 3.3 12e-6 3.3} {2.1e-6 0 2.5e-6 1 6.4e-6 0}] times supply hold
    near [measure::release_level $times $supply $hold] 2.115 0.01
} -result 1

test release-early-glitch-late {of two releases the later counts} -body {
    lassign [hold_record {0 0 10e-6 3.3 12e-6 3.3} {5.0e-6 0 5.5e-6 1 7.0e-6 0}] times supply hold
    near [measure::release_level $times $supply $hold] 2.313 0.01
} -result 1

test release-still-high {HOLD high at the end of the ramp fails} -body {
    lassign [hold_record {0 0 10e-6 3.3 12e-6 3.3} {}] times supply hold
    measure::release_level $times $supply $hold
} -returnCodes error -result {HOLD is still high at the end of the record}

test release-never-high {HOLD low throughout has no release} -body {
    lassign [hold_record {0 0 10e-6 3.3 12e-6 3.3} {-20e-9 0}] times supply hold
    measure::release_level $times $supply $hold
} -returnCodes error -result {HOLD never falls}

test release-uneven {waveforms of unequal length fail} -body {
    measure::release_level {0 1e-6 2e-6} {0 1 2} {0 0}
} -returnCodes error -match glob -result {waveforms need*}

test assert-falling {on a supply falling from 3.0 V, HOLD rising at 1.9 V reads 1.9 V} -body {
    lassign [hold_record {0 3.0 55e-6 1.35 60e-6 1.35 115e-6 3.0} {-20e-9 0 36.65e-6 1 83.0e-6 0}] times supply hold
    list [near [measure::assert_level $times $supply $hold] 1.9 0.01] \
        [near [measure::release_level $times $supply $hold] 2.04 0.01]
} -result {1 1}

test assert-high-start {HOLD high at the start of a falling record fails} -body {
    lassign [hold_record {0 3.0 55e-6 1.35 60e-6 1.35 115e-6 3.0} {83.0e-6 0}] times supply hold
    measure::assert_level $times $supply $hold
} -returnCodes error -result {HOLD is high at the start of the record}

test assert-never {HOLD that never rises again fails} -body {
    lassign [hold_record {0 3.0 55e-6 1.35 60e-6 1.35 115e-6 3.0} {-20e-9 0}] times supply hold
    measure::assert_level $times $supply $hold
} -returnCodes error -result {HOLD never rises}

cleanupTests
