package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval fit {
    variable pi [expr {acos(-1.0)}]
}

# a finite number: Tcl takes nan and inf for doubles
proc fit::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value * 0.0 == 0.0}} same] && $same}]
}

proc fit::magnitude {value} {
    return [expr {hypot(0.0 + [lindex $value 0], 0.0 + [lindex $value 1])}]
}

# open-loop response: a0 (1 + j w tz) / ((1 + j f/f1) (1 + j f/f2))

proc fit::twopole {params freq} {
    variable pi
    lassign $params a0 f1 f2 tz
    set w [expr {2.0 * $pi * $freq}]
    set numerator [list $a0 [expr {$a0 * $w * $tz}]]
    set denominator [measure::cmul [list 1.0 [expr {$freq / $f1}]] [list 1.0 [expr {$freq / $f2}]]]
    return [measure::cdiv $numerator $denominator]
}

# natural log of a ratio of two complex numbers: {ln|a/b| arg(a/b)}
proc fit::log_ratio {a b} {
    lassign [measure::cdiv $a $b] re im
    return [list [expr {0.5 * log($re * $re + $im * $im)}] [expr {atan2($im, $re)}]]
}

# fitted in ln a0, ln f1, ln f2 and tz in ns, so that every step is of order one
proc fit::unpack {vector} {
    lassign $vector ln_a0 ln_f1 ln_f2 tz_ns
    return [list [expr {exp($ln_a0)}] [expr {exp($ln_f1)}] [expr {exp($ln_f2)}] [expr {$tz_ns * 1e-9}]]
}

proc fit::residuals {vector data} {
    set params [unpack $vector]
    set result {}
    foreach {freq value} $data {
        lappend result {*}[log_ratio [twopole $params $freq] $value]
    }
    return $result
}

proc fit::sum_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Gauss-Jordan with partial pivoting on a small dense system
proc fit::solve {matrix rhs} {
    set n [llength $rhs]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $rhs $i]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-300} {
            error "singular system in the fit"
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set lead [lindex $matrix $col $col]
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $col} {
                continue
            }
            set factor [expr {[lindex $matrix $row $col] / $lead}]
            for {set k $col} {$k <= $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}]
    }
    return $result
}

# first guess from the curve itself: the flat gain, its -3 dB point, and the phase at unity gain
proc fit::guess {data} {
    variable pi
    lassign [lrange $data 0 1] first_freq first_value
    set a0 [magnitude $first_value]
    set f1 {}
    set fu {}
    set phase_u {}
    foreach {freq value} $data {
        set magnitude [magnitude $value]
        if {$f1 eq "" && $magnitude < $a0 / sqrt(2.0)} {
            set f1 $freq
        }
        if {$fu eq "" && $magnitude < 1.0} {
            set fu $freq
            set phase_u [expr {atan2([lindex $value 1], [lindex $value 0])}]
        }
    }
    if {$f1 eq "" || $fu eq ""} {
        error "response has no pole or no unity crossing within the sweep"
    }
    if {$f1 == $first_freq} {
        error "response starts above its first pole; sweep lower"
    }
    set lag [expr {-$phase_u - $pi / 2.0}]
    set f2 [expr {$lag > 0.05 && $lag < $pi / 2.0 ? $fu / tan($lag) : 3.0 * $fu}]
    return [list [expr {log($a0)}] [expr {log($f1)}] [expr {log($f2)}] 0.0]
}

# Levenberg-Marquardt on ln|H| and arg H from one start; returns the vector and its cost
proc fit::descend {vector data iterations} {
    set residual [residuals $vector $data]
    set cost [sum_squares $residual]
    set lambda 1e-3
    set converged 0
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        # jacobian by central differences
        set columns {}
        foreach index {0 1 2 3} {
            set h 1e-6
            set up $vector
            set down $vector
            lset up $index [expr {[lindex $vector $index] + $h}]
            lset down $index [expr {[lindex $vector $index] - $h}]
            set column {}
            foreach rp [residuals $up $data] rm [residuals $down $data] {
                lappend column [expr {($rp - $rm) / (2.0 * $h)}]
            }
            lappend columns $column
        }
        set normal {}
        set gradient {}
        foreach ci $columns {
            set row {}
            foreach cj $columns {
                set sum 0.0
                foreach a $ci b $cj {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach a $ci r $residual {
                set sum [expr {$sum - $a * $r}]
            }
            lappend gradient $sum
        }

        # damped steps until one lowers the cost
        set accepted 0
        while {$lambda < 1e12} {
            set damped $normal
            foreach i {0 1 2 3} {
                lset damped $i $i [expr {[lindex $normal $i $i] * (1.0 + $lambda) + 1e-30}]
            }
            set step [solve $damped $gradient]
            set trial {}
            foreach v $vector s $step {
                lappend trial [expr {$v + $s}]
            }
            # a step that overflows the model counts as a worse one
            if {[catch {residuals $trial $data} trial_residual]} {
                set lambda [expr {$lambda * 10.0}]
                continue
            }
            set trial_cost [sum_squares $trial_residual]
            if {$trial_cost < $cost} {
                set accepted 1
                break
            }
            set lambda [expr {$lambda * 10.0}]
        }
        if {!$accepted} {
            set converged [expr {$cost < 1e-20 || [sum_squares $gradient] < 1e-24}]
            break
        }
        set improvement [expr {($cost - $trial_cost) / max($cost, 1e-300)}]
        set vector $trial
        set residual $trial_residual
        set cost $trial_cost
        set lambda [expr {max($lambda / 10.0, 1e-12)}]
        if {$improvement < 1e-12 || $cost < 1e-20} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "response fit did not converge in $iterations iterations"
    }
    return [list $vector $cost]
}

# data is a flat list of freq {re im}; the zero may sit in either half plane, so the
# descent starts from no zero and from a zero on each side near the second pole
proc fit::response {data {iterations 200}} {
    variable pi
    if {[llength $data] < 16} {
        error "response fit needs at least eight frequencies"
    }
    foreach {freq value} $data {
        if {![finite $freq] || $freq <= 0.0 || [llength $value] != 2
                || ![finite [lindex $value 0]] || ![finite [lindex $value 1]]} {
            error "response data garbled at '$freq $value'"
        }
        if {[magnitude $value] == 0.0} {
            error "response is zero at $freq Hz"
        }
    }

    lassign [guess $data] ln_a0 ln_f1 ln_f2
    set best {}
    set failures {}
    foreach tz_share {0.0 0.5 -0.5} {
        set tz_ns [expr {$tz_share / (2.0 * $pi * exp($ln_f2)) * 1e9}]
        if {[catch {descend [list $ln_a0 $ln_f1 $ln_f2 $tz_ns] $data $iterations} result]} {
            lappend failures $result
            continue
        }
        lassign $result vector cost
        if {$best eq "" || $cost < [lindex $best 1]} {
            set best [list $vector $cost]
        }
    }
    if {$best eq ""} {
        error "response fit failed from every start: [lindex $failures 0]"
    }
    lassign $best vector cost
    lassign [unpack $vector] a0 f1 f2 tz
    if {$f2 < $f1} {
        lassign [list $f1 $f2] f2 f1
    }
    set rms [expr {sqrt($cost / [llength $data])}]
    return [dict create a0 $a0 f1 $f1 f2 $f2 tz $tz rms $rms]
}

# unity-gain frequency of a fitted response, by bisection in log frequency
proc fit::unity {params} {
    lassign $params a0 f1 f2 tz
    set low $f1
    set high [expr {$a0 * $f1 * 100.0}]
    if {[magnitude [twopole $params $low]] < 1.0} {
        error "fitted gain is below one at its first pole"
    }
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[magnitude [twopole $params $middle]] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# white floor of a noise density: least squares of S = a + b/f + c f^2 between f_low and f_high,
# flicker below and the rise from the core's own input capacitance above; returns sqrt(a)
proc fit::noise_floor {freqs densities f_low f_high} {
    if {[llength $freqs] != [llength $densities]} {
        error "noise data uneven"
    }
    set centre [expr {sqrt($f_low * $f_high)}]
    set normal {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set rhs {0.0 0.0 0.0}
    set n 0
    set scale 0.0
    foreach freq $freqs density $densities {
        if {![finite $freq] || ![finite $density] || $freq <= 0.0 || $density < 0.0} {
            error "noise data garbled at '$freq $density'"
        }
        if {$freq >= $f_low && $freq <= $f_high} {
            set scale [expr {max($scale, $density * $density)}]
        }
    }
    foreach freq $freqs density $densities {
        if {$freq < $f_low || $freq > $f_high} {
            continue
        }
        set basis [list 1.0 [expr {$centre / $freq}] [expr {pow($freq / $centre, 2)}]]
        set y [expr {$density * $density / $scale}]
        foreach i {0 1 2} {
            foreach j {0 1 2} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
            lset rhs $i [expr {[lindex $rhs $i] + [lindex $basis $i] * $y}]
        }
        incr n
    }
    if {$n < 6} {
        error "noise fit needs six points between $f_low and $f_high Hz"
    }
    set white [expr {[lindex [solve $normal $rhs] 0] * $scale}]
    if {$white <= 0.0} {
        error "noise fit found no white floor"
    }
    return [expr {sqrt($white)}]
}

# steepest rise and fall of a step response, slopes over 2 window + 1 points of a fixed grid
proc fit::slopes {times values {window 2}} {
    set count [llength $times]
    if {$count < 2 * $window + 2 || $count != [llength $values]} {
        error "step record too short or uneven"
    }
    set rise 0.0
    set fall 0.0
    for {set k $window} {$k < $count - $window} {incr k} {
        set t0 [lindex $times [expr {$k - $window}]]
        set t1 [lindex $times [expr {$k + $window}]]
        if {$t1 <= $t0} {
            error "step record times do not increase at $t0"
        }
        set slope [expr {([lindex $values [expr {$k + $window}]] - [lindex $values [expr {$k - $window}]]) / ($t1 - $t0)}]
        set rise [expr {max($rise, $slope)}]
        set fall [expr {min($fall, $slope)}]
    }
    if {$rise <= 0.0 || $fall >= 0.0} {
        error "step record lacks a rising or a falling edge"
    }
    return [dict create rise $rise fall [expr {-$fall}] worst [expr {min($rise, -$fall)}]]
}

# the real coefficient k for which base + k unit has the magnitude of target, taking of the two
# roots the one nearer to target in phase; the least-squares k where no real k reaches it
proc fit::term {target base unit} {
    set uu [expr {pow([magnitude $unit], 2)}]
    if {$uu == 0.0} {
        error "no fundamental"
    }
    set bu [expr {[lindex $base 0] * [lindex $unit 0] + [lindex $base 1] * [lindex $unit 1]}]
    set bb [expr {pow([magnitude $base], 2)}]
    set tt [expr {pow([magnitude $target], 2)}]
    set discriminant [expr {$bu * $bu - $uu * ($bb - $tt)}]
    if {$discriminant < 0.0} {
        return [expr {-$bu / $uu}]
    }
    set best {}
    foreach sign {1.0 -1.0} {
        set k [expr {(-$bu + $sign * sqrt($discriminant)) / $uu}]
        set re [expr {[lindex $base 0] + $k * [lindex $unit 0]}]
        set im [expr {[lindex $base 1] + $k * [lindex $unit 1]}]
        set alignment [expr {$re * [lindex $target 0] + $im * [lindex $target 1]}]
        if {$best eq "" || $alignment > [lindex $best 1]} {
            set best [list $k $alignment]
        }
    }
    return [lindex $best 0]
}

# quadratic and cubic terms of y + k2 y^2 + k3 y^3 from the harmonics' complex amplitudes
# {c1 c2 c3}, on top of those that the rest of the model makes by itself at the same drive (base)
proc fit::polynomial {phasors {base {}}} {
    if {[llength $phasors] < 3 || ($base ne "" && [llength $base] < 3)} {
        error "need the first three harmonics"
    }
    foreach value [concat $phasors $base] {
        if {[llength $value] != 2 || ![finite [lindex $value 0]] || ![finite [lindex $value 1]]} {
            error "harmonic garbled: '$value'"
        }
    }
    if {$base eq ""} {
        set base {{0.0 0.0} {0.0 0.0} {0.0 0.0}}
    }
    lassign $phasors c1 c2 c3
    if {[magnitude $c1] == 0.0} {
        error "no fundamental"
    }
    set squared [measure::cmul $c1 $c1]
    set cubed [measure::cmul $squared $c1]
    set k2 [term $c2 [lindex $base 1] [list [expr {[lindex $squared 0] / 2.0}] [expr {[lindex $squared 1] / 2.0}]]]
    set k3 [term $c3 [lindex $base 2] [list [expr {[lindex $cubed 0] / 4.0}] [expr {[lindex $cubed 1] / 4.0}]]]
    return [dict create k2 $k2 k3 $k3]
}

# capacitances to ground and between the inputs, from two drives of the inputs:
# currents into the pins {ip in} for input voltages {vp vn}, each complex, in runs a and b
proc fit::input_caps {freq run_a run_b} {
    variable pi
    lassign $run_a vp_a vn_a ip_a in_a
    lassign $run_b vp_b vn_b ip_b in_b

    # Y = I V^-1 with V = [vp_a vp_b; vn_a vn_b]
    set det [measure::cadd [measure::cmul $vp_a $vn_b] [measure::cmul {-1.0 0.0} [measure::cmul $vp_b $vn_a]]]
    if {[magnitude $det] < 1e-30} {
        error "the two drives are not independent"
    }
    set minus {-1.0 0.0}
    set inverse [list \
        [measure::cdiv $vn_b $det] [measure::cdiv [measure::cmul $minus $vp_b] $det] \
        [measure::cdiv [measure::cmul $minus $vn_a] $det] [measure::cdiv $vp_a $det]]
    lassign $inverse v11 v12 v21 v22
    set y11 [measure::cadd [measure::cmul $ip_a $v11] [measure::cmul $ip_b $v21]]
    set y12 [measure::cadd [measure::cmul $ip_a $v12] [measure::cmul $ip_b $v22]]
    set y21 [measure::cadd [measure::cmul $in_a $v11] [measure::cmul $in_b $v21]]
    set y22 [measure::cadd [measure::cmul $in_a $v12] [measure::cmul $in_b $v22]]

    set w [expr {2.0 * $pi * $freq}]
    set cdiff [expr {-0.5 * ([lindex $y12 1] + [lindex $y21 1]) / $w}]
    set cinp [expr {([lindex $y11 1] + [lindex $y12 1]) / $w}]
    set cinn [expr {([lindex $y22 1] + [lindex $y21 1]) / $w}]
    return [dict create cinp $cinp cinn $cinn cdiff $cdiff]
}
