package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fit.tcl]
set pi [expr {acos(-1.0)}]

proc near {value expected relative} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

# the bench's grid: 20 points a decade from 1 kHz to 200 MHz
proc response_data {params} {
    set data {}
    for {set k 60} {$k <= 166} {incr k} {
        set freq [expr {pow(10.0, $k / 20.0)}]
        lappend data $freq [fit::twopole $params $freq]
    }
    return $data
}

proc fitted {result} {
    return [list [dict get $result a0] [dict get $result f1] [dict get $result f2] [dict get $result tz]]
}

# response

test response-lhp-zero {a two-pole response with a zero in the left half plane} -body {
    set result [fit::response [response_data {4e5 450.0 85e6 0.4e-9}]]
    list [near [dict get $result a0] 4e5 1e-3] [near [dict get $result f1] 450.0 1e-3] \
        [near [dict get $result f2] 85e6 1e-3] [near [dict get $result tz] 0.4e-9 1e-3] \
        [expr {[dict get $result rms] < 1e-6}]
} -result {1 1 1 1 1}

test response-rhp-zero {the zero's sign is kept} -body {
    set result [fit::response [response_data {4e5 450.0 85e6 -0.3e-9}]]
    list [near [dict get $result tz] -0.3e-9 1e-3] [near [dict get $result f2] 85e6 1e-3]
} -result {1 1}

test response-no-zero {no zero fits as none} -body {
    set result [fit::response [response_data {1e5 1000.0 200e6 0.0}]]
    list [expr {abs([dict get $result tz]) < 1e-13}] [near [dict get $result a0] 1e5 1e-3]
} -result {1 1}

test response-pole-order {the poles come back in order whatever the data} -body {
    set result [fit::response [response_data {2e5 300.0 60e6 0.0}]]
    expr {[dict get $result f1] < [dict get $result f2]}
} -result 1

test unity-single-pole {unity gain of a0 f1 with the second pole far out} -body {
    near [fit::unity {1e4 1e4 1e12 0.0}] 1e8 1e-3
} -result 1

test unity-two-pole {unity gain below a0 f1 where the second pole lowers it} -body {
    set gbw [fit::unity {4e5 450.0 85e6 0.0}]
    list [expr {$gbw < 1.8e8}] [near [fit::magnitude [fit::twopole {4e5 450.0 85e6 0.0} $gbw]] 1.0 1e-6]
} -result {1 1}

test response-garbled {a value that is no number fails} -body {
    set data [response_data {4e5 450.0 85e6 0.0}]
    lset data 5 {0.3 abc}
    fit::response $data
} -returnCodes error -match glob -result {response data garbled*}

test response-short {too few points fail} -body {
    fit::response [lrange [response_data {4e5 450.0 85e6 0.0}] 0 9]
} -returnCodes error -match glob -result {*at least eight*}

test response-no-crossing {a sweep that never reaches unity fails} -body {
    set data {}
    foreach {freq value} [response_data {4e5 450.0 85e6 0.0}] {
        if {$freq < 1e6} {
            lappend data $freq $value
        }
    }
    fit::response $data
} -returnCodes error -match glob -result {*no unity crossing*}

# noise floor

proc noise_data {white flicker rise} {
    set freqs {}
    set densities {}
    for {set k 100} {$k <= 149} {incr k} {
        set freq [expr {pow(10.0, $k / 20.0)}]
        lappend freqs $freq
        lappend densities [expr {sqrt($white + $flicker / $freq + $rise * $freq * $freq)}]
    }
    return [list $freqs $densities]
}

test noise-white {a white density alone} -body {
    lassign [noise_data 1e-17 0.0 0.0] freqs densities
    near [fit::noise_floor $freqs $densities 1e6 10e6] [expr {sqrt(1e-17)}] 1e-6
} -result 1

test noise-floor {the floor under flicker and a rise with frequency} -body {
    lassign [noise_data 9.6e-18 8e-12 3e-32] freqs densities
    near [fit::noise_floor $freqs $densities 1e6 10e6] [expr {sqrt(9.6e-18)}] 1e-6
} -result 1

test noise-garbled {a negative density fails} -body {
    lassign [noise_data 1e-17 0.0 0.0] freqs densities
    lset densities 3 -1e-9
    fit::noise_floor $freqs $densities 1e6 10e6
} -returnCodes error -match glob -result {noise data garbled*}

test noise-not-a-number {a word in the table fails} -body {
    lassign [noise_data 1e-17 0.0 0.0] freqs densities
    lset densities 30 nan
    fit::noise_floor $freqs $densities 1e6 10e6
} -returnCodes error -match glob -result {noise data garbled*}

test noise-few-points {a range with too few points fails} -body {
    lassign [noise_data 1e-17 0.0 0.0] freqs densities
    fit::noise_floor $freqs $densities 1e6 1.5e6
} -returnCodes error -match glob -result {*six points*}

# slopes

proc tanh_step {rise_amplitude rise_time fall_amplitude fall_time} {
    set times {}
    set values {}
    for {set k 0} {$k < 4000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set v [expr {$rise_amplitude * (1.0 + tanh(($t - 100e-9) / $rise_time))}]
        set v [expr {$v - $fall_amplitude * (1.0 + tanh(($t - 300e-9) / $fall_time))}]
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test slopes-tanh {the steepest point of a tanh step is its amplitude over its time} -body {
    lassign [tanh_step 0.5 5e-9 0.5 5e-9] times values
    set result [fit::slopes $times $values 1]
    list [near [dict get $result rise] 1e8 1e-3] [near [dict get $result fall] 1e8 1e-3]
} -result {1 1}

test slopes-worst-fall {a slower fall is the worst} -body {
    lassign [tanh_step 0.5 5e-9 0.5 10e-9] times values
    near [dict get [fit::slopes $times $values 1] worst] 0.5e8 1e-3
} -result 1

test slopes-worst-rise {a slower rise is the worst} -body {
    lassign [tanh_step 0.5 10e-9 0.5 5e-9] times values
    near [dict get [fit::slopes $times $values 1] worst] 0.5e8 1e-3
} -result 1

test slopes-one-edge {a record with no fall fails} -body {
    lassign [tanh_step 0.5 5e-9 0.0 5e-9] times values
    fit::slopes $times $values
} -returnCodes error -match glob -result {*lacks a rising or a falling edge*}

test slopes-short {a record too short fails} -body {
    fit::slopes {0 1 2} {0 1 2}
} -returnCodes error -match glob -result {*too short*}

# distortion terms; the cubic's own compression of the fundamental (3 k3 A^2 / 4) sits
# within the 2 % that these cases allow

proc polynomial_record {amplitude phase k2 k3} {
    set pi [expr {acos(-1.0)}]
    set f0 5e6
    set times {}
    set values {}
    for {set k 0} {$k <= 8 * 400} {incr k} {
        set t [expr {$k / (400.0 * $f0)}]
        set y [expr {$amplitude * cos(2 * $pi * $f0 * $t + $phase)}]
        lappend times $t
        lappend values [expr {1.65 + $y + $k2 * $y * $y + $k3 * $y * $y * $y}]
    }
    return [list $times $values]
}

test phasors-amplitude {the fundamental's amplitude and phase} -body {
    lassign [polynomial_record 0.9 0.4 0.0 0.0] times values
    lassign [lindex [measure::phasors $times $values 5e6 3] 0] re im
    list [near [expr {hypot($re, $im)}] 0.9 1e-6] [near [expr {atan2($im, $re)}] 0.4 1e-6]
} -result {1 1}

test polynomial-compressive {a compressive cubic and a positive quadratic} -body {
    lassign [polynomial_record 0.9 0.4 0.004 -0.005] times values
    set result [fit::polynomial [measure::phasors $times $values 5e6 3]]
    list [near [dict get $result k2] 0.004 0.02] [near [dict get $result k3] -0.005 0.02]
} -result {1 1}

test polynomial-expansive {an expansive cubic and a negative quadratic} -body {
    lassign [polynomial_record 0.9 -1.2 -0.003 0.006] times values
    set result [fit::polynomial [measure::phasors $times $values 5e6 3]]
    list [near [dict get $result k2] -0.003 0.02] [near [dict get $result k3] 0.006 0.02]
} -result {1 1}

test polynomial-base {the model's own third harmonic is taken off} -body {
    lassign [polynomial_record 0.9 0.4 0.0 -0.005] times values
    set target [measure::phasors $times $values 5e6 3]
    lassign [polynomial_record 0.9 0.4 0.0 -0.002] times values
    set base [measure::phasors $times $values 5e6 3]
    near [dict get [fit::polynomial $target $base] k3] -0.003 0.02
} -result 1

test polynomial-garbled {a harmonic that is no number fails} -body {
    fit::polynomial {{0.9 0.0} {1e-3 x} {1e-4 0.0}}
} -returnCodes error -match glob -result {harmonic garbled*}

test polynomial-missing {two harmonics are not enough} -body {
    fit::polynomial {{0.9 0.0} {1e-3 0.0}}
} -returnCodes error -match glob -result {need the first three*}

test term-unreachable {the least-squares term where no real one reaches the target} -body {
    near [fit::term {1e-4 0.0} {2e-4 5e-4} {1.0 0.0}] -2e-4 1e-9
} -result 1

# input capacitances

proc admittance_run {freq cinp cinn cdiff vp vn} {
    set w [expr {2.0 * acos(-1.0) * $freq}]
    set ip [list 0.0 [expr {$w * ($cinp * $vp + $cdiff * ($vp - $vn))}]]
    set in [list 0.0 [expr {$w * ($cinn * $vn + $cdiff * ($vn - $vp))}]]
    return [list [list $vp 0.0] [list $vn 0.0] $ip $in]
}

test caps-known {three capacitances from two drives} -body {
    set a [admittance_run 2e6 0.23e-12 0.25e-12 1.2e-12 1.0 0.2]
    set b [admittance_run 2e6 0.23e-12 0.25e-12 1.2e-12 0.1 1.0]
    set result [fit::input_caps 2e6 $a $b]
    list [near [dict get $result cinp] 0.23e-12 1e-6] [near [dict get $result cinn] 0.25e-12 1e-6] \
        [near [dict get $result cdiff] 1.2e-12 1e-6]
} -result {1 1 1}

test caps-dependent {two drives that are the same fail} -body {
    set a [admittance_run 2e6 0.23e-12 0.25e-12 1.2e-12 1.0 0.2]
    fit::input_caps 2e6 $a $a
} -returnCodes error -match glob -result {*not independent*}

cleanupTests
