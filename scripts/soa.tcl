source [file join [file dirname [info script]] command.tcl]

namespace eval soa {
    # terminals of each kind in netlist order; a bare D element is a diode
    variable kinds {
        sg13_hv_pmos {drain gate source body}
        sg13_hv_nmos {drain gate source body}
        sg13_lv_pmos {drain gate source body}
        sg13_lv_nmos {drain gate source body}
        rppd         {end1 end2 body}
        rhigh        {end1 end2 body}
        rsil         {end1 end2 body}
        cap_cmim     {plate1 plate2}
        cparasitic   {plate1 plate2}
        dantenna     {anode cathode}
        dpantenna    {anode cathode}
        ddnwpsub     {cathode anode}
        dpwdnw       {anode cathode}
        diode        {anode cathode}
    }
    variable cells {lna_core fbnet testsw vmid wake}
}

# device kinds

proc soa::terminals {model} {
    variable kinds
    if {![dict exists $kinds $model]} {
        error "device of unknown kind $model"
    }
    return [dict get $kinds $model]
}

# every pair of a kind's terminals, as index pairs
proc soa::pairs {model} {
    set count [llength [terminals $model]]
    set pairs {}
    for {set first 0} {$first < $count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lappend pairs [list $first $second]
        }
    }
    return $pairs
}

proc soa::pair_name {model pair} {
    set names [terminals $model]
    lassign $pair first second
    return "[lindex $names $first]-[lindex $names $second]"
}

# netlist

# nets, model and parameters of an instance line split into words
proc soa::instance {words} {
    set nets {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lappend params $word
        } elseif {![llength $params]} {
            lappend nets $word
        }
    }
    return [list [lrange $nets 0 end-1] [lindex $nets end] $params]
}

# ngspice's name of a net: ports take the net outside, inner nets the instance path, 0 is global
proc soa::node {net path netmap} {
    if {$net eq "0"} {
        return 0
    }
    if {[dict exists $netmap $net]} {
        return [dict get $netmap $net]
    }
    return [expr {$path eq "" ? $net : "$path.$net"}]
}

# devices (path, model, nets) and every net under cell; bare capacitors and resistors are the
# extraction's wiring, so their nets are nodes but they carry no rating
proc soa::walk {subckts cell {path ""} {netmap {}}} {
    variable kinds
    if {![dict exists $subckts $cell]} {
        error "no subcircuit $cell"
    }
    set body [lindex [dict get $subckts $cell] 1]
    set devices {}
    set nodes {}
    foreach words $body {
        set instance [lindex $words 0]
        set letter [string index $instance 0]
        if {$letter eq "."} {
            continue
        }
        set here [expr {$path eq "" ? $instance : "$path.$instance"}]
        switch -- $letter {
            x {
                lassign [instance $words] nets model
                set local [lmap net $nets {node $net $path $netmap}]
                if {[dict exists $subckts $model]} {
                    set ports [lindex [dict get $subckts $model] 0]
                    if {[llength $ports] != [llength $local]} {
                        error "$here: $model takes [llength $ports] nets, given [llength $local]"
                    }
                    set inner {}
                    foreach port $ports net $local {
                        dict set inner $port $net
                    }
                    lassign [walk $subckts $model $here $inner] found more
                    lappend devices {*}$found
                    lappend nodes {*}$more
                    continue
                }
                if {![dict exists $kinds $model]} {
                    error "$here: device of unknown kind $model"
                }
            }
            d {
                set model diode
                set local [lmap net [lrange $words 1 2] {node $net $path $netmap}]
            }
            c - r {
                if {[llength $words] < 4} {
                    error "$here: not a wiring element: $words"
                }
                lappend nodes {*}[lmap net [lrange $words 1 2] {node $net $path $netmap}]
                continue
            }
            default {
                error "$here: device of unknown kind"
            }
        }
        if {[llength $local] != [llength [terminals $model]]} {
            error "$here: $model has [llength [terminals $model]] terminals, given [llength $local]"
        }
        lappend devices [dict create path $here model $model nets $local]
        lappend nodes {*}$local
    }
    return [list $devices $nodes]
}

# the macro's devices and nodes, from the instances of its cells in a deck
proc soa::macro {subckts text {cells ""}} {
    if {![llength $cells]} {
        set cells $soa::cells
    }
    set body {}
    set found {}
    foreach line [devices::logical_lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string index [lindex $words 0] 0] ne "x"} {
            continue
        }
        set model [lindex [instance $words] 1]
        if {$model in $cells} {
            lappend body $words
            lappend found $model
        }
    }
    foreach cell $cells {
        if {$cell ni $found} {
            error "the deck has no instance of $cell"
        }
    }
    dict set subckts soa_macro [list {} $body]
    lassign [walk $subckts soa_macro] devices nodes
    foreach words $body {
        set instance [lindex $words 0]
        if {![llength [lsearch -all -glob [lmap device $devices {dict get $device path}] $instance.*]]} {
            error "$instance ([lindex [instance $words] 1]) yields no devices"
        }
    }
    set nodes [lsearch -all -inline -not -exact [lsort -unique $nodes] 0]
    return [list $devices $nodes]
}

# distinct net pairs across every device's terminal pairs
proc soa::net_pairs {devices} {
    set pairs {}
    foreach device $devices {
        set nets [dict get $device nets]
        foreach pair [pairs [dict get $device model]] {
            lassign $pair first second
            set key [lsort [list [lindex $nets $first] [lindex $nets $second]]]
            if {[lindex $key 0] ne [lindex $key 1]} {
                dict set pairs $key 1
            }
        }
    }
    return [dict keys $pairs]
}

# ngspice control

proc soa::voltage {node} {
    return [expr {$node eq "0" ? "0" : "v($node)"}]
}

proc soa::saves {nodes supply} {
    set vectors [lmap node [lsort -unique [concat $nodes [list $supply]]] {voltage $node}]
    return "save [join $vectors]"
}

# after a transient: the saved vectors, then the largest of each pair and each node's excursions
proc soa::measures {pairs nodes supply} {
    set lines [list display]
    set index 0
    foreach pair $pairs {
        lassign $pair first second
        lappend lines "let soa_v = abs([voltage $first] - [voltage $second])" "meas tran soa_p$index max soa_v"
        incr index
    }
    set index 0
    foreach node $nodes {
        lappend lines "let soa_v = -[voltage $node]" "meas tran soa_l$index max soa_v"
        lappend lines "let soa_v = [voltage $node] - [voltage $supply]" "meas tran soa_h$index max soa_v"
        incr index
    }
    return $lines
}

# results

proc soa::check_saved {log nodes} {
    set at [string first "Here are the vectors currently active" $log]
    if {$at < 0} {
        error "no list of saved vectors in the log"
    }
    set saved {}
    foreach {- name} [regexp -all -line -inline {^\s+([^\s:]+)\s*:\s+voltage,} [string range $log $at end]] {
        dict set saved [string tolower $name] 1
    }
    set missing {}
    foreach node $nodes {
        if {$node ne "0" && ![dict exists $saved $node]} {
            lappend missing $node
        }
    }
    if {[llength $missing]} {
        error "[llength $missing] terminal nodes not saved: [join [lrange $missing 0 9]]"
    }
}

# {p|l|h index} -> {value time} from the measure lines
proc soa::results {log pair_count node_count} {
    set results {}
    foreach {line kind index value time} [regexp -all -line -inline {^\s*soa_([plh])(\d+)\s*=\s*(\S+)\s+at=\s*(\S+)} $log] {
        foreach word [list $value $time] {
            if {![regexp -nocase {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?$} $word]} {
                error "soa_$kind$index is not a number: '$word'"
            }
        }
        dict set results [list $kind $index] [list [expr {double($value)}] [expr {double($time)}]]
    }
    foreach {kind count} [list p $pair_count l $node_count h $node_count] {
        for {set index 0} {$index < $count} {incr index} {
            if {![dict exists $results [list $kind $index]]} {
                error "measure soa_$kind$index not printed"
            }
        }
    }
    if {[dict size $results] != $pair_count + 2 * $node_count} {
        error "[dict size $results] measures printed, expected [expr {$pair_count + 2 * $node_count}]"
    }
    return $results
}

# each device's worst pair: {volts time path model pair nets}; each node's worst side: {volts time node side}
proc soa::evaluate {devices pairs nodes results} {
    set index 0
    set pair_index {}
    foreach pair $pairs {
        dict set pair_index $pair $index
        incr index
    }
    set device_rows {}
    foreach device $devices {
        set model [dict get $device model]
        set nets [dict get $device nets]
        set best {}
        foreach pair [pairs $model] {
            lassign $pair first second
            set key [lsort [list [lindex $nets $first] [lindex $nets $second]]]
            if {[lindex $key 0] eq [lindex $key 1]} {
                set row [list 0.0 0.0]
            } else {
                if {![dict exists $pair_index $key]} {
                    error "[dict get $device path]: no measure of [join $key { to }]"
                }
                set row [dict get $results [list p [dict get $pair_index $key]]]
            }
            lappend row [dict get $device path] $model [pair_name $model $pair] $nets
            if {![llength $best] || [lindex $row 0] > [lindex $best 0]} {
                set best $row
            }
        }
        lappend device_rows $best
    }
    set node_rows {}
    set index 0
    foreach node $nodes {
        lassign [dict get $results [list l $index]] below below_time
        lassign [dict get $results [list h $index]] above above_time
        if {$below >= $above} {
            lappend node_rows [list $below $below_time $node "below VSS"]
        } else {
            lappend node_rows [list $above $above_time $node "above VDD"]
        }
        incr index
    }
    return [list $device_rows $node_rows]
}

proc soa::worst {rows} {
    if {![llength $rows]} {
        error "nothing to pick from"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 0] > [lindex $best 0]} {
            set best $row
        }
    }
    return $best
}

# the largest rows, one for each key (the row's words from index from on)
proc soa::ranked {rows count from} {
    set kept {}
    set seen {}
    foreach row [lsort -real -decreasing -index 0 $rows] {
        set key [lrange $row $from end]
        if {[dict exists $seen $key]} {
            continue
        }
        dict set seen $key 1
        lappend kept $row
        if {[llength $kept] == $count} {
            break
        }
    }
    return $kept
}

proc soa::device_text {row} {
    lassign $row volts time path model pair nets
    return [format "%s (%s on %s) %s %.3f V at %.3f us" $path $model [join $nets] $pair $volts [expr {$time * 1e6}]]
}

proc soa::node_text {row} {
    lassign $row volts time node side
    return [format "%s %.3f V %s at %.3f us" $node $volts $side [expr {$time * 1e6}]]
}

proc soa::analysis_seconds {log} {
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
        error "no analysis time in the log"
    }
    return [measure::number $seconds "analysis time"]
}

# sequences

# one transient at step inside each window {from to} and at a step that only the truncation error
# limits between them; ngspice takes its largest step from the tran line again on each resume once
# nostepsizelimit is unset
proc soa::windows {step stop windows} {
    if {![llength $windows]} {
        error "no window"
    }
    set end [seconds $stop]
    set switches {}
    set last 0.0
    foreach window $windows {
        lassign $window from to
        if {$from < $last || $to <= $from || $to > $end + 1e-12} {
            error "window $from to $to overlaps, is reversed or ends after $stop"
        }
        lappend switches $from $to
        set last $to
    }
    set fine 1
    if {[lindex $switches 0] == 0} {
        set switches [lrange $switches 1 end]
    } else {
        set fine 0
    }
    if {[lindex $switches end] >= $end - 1e-12} {
        set switches [lrange $switches 0 end-1]
    }
    set lines {}
    if {!$fine} {
        lappend lines "set nostepsizelimit"
    }
    if {[llength $switches]} {
        lappend lines [format "stop when time > %.6g" [lindex $switches 0]]
    }
    lappend lines "tran $step $stop"
    foreach switch $switches next [lrange $switches 1 end] {
        set fine [expr {!$fine}]
        lappend lines [expr {$fine ? "unset nostepsizelimit" : "set nostepsizelimit"}] "delete all"
        if {$next ne ""} {
            lappend lines [format "stop when time > %.6g" $next]
        }
        lappend lines resume
    }
    return $lines
}

# TEST_EN as PWL points: low from 0, toggling at each time with a 5 ns edge
proc soa::enable_pulses {vdd times} {
    set points {0 0}
    set level 0
    foreach time $times {
        set at [seconds $time]
        if {$at <= [lindex $points end-1]} {
            error "TEST_EN edge at $time is not after the one before it"
        }
        set next [expr {$level == 0 ? $vdd : 0}]
        lappend points $time $level [format %.6g [expr {$at + 5e-9}]] $next
        set level $next
    }
    return [join $points]
}

proc soa::sequence {name vdd} {
    global bench_parts
    set low 1.0
    set parts $bench_parts
    switch -- $name {
        powerup {
            # 10 us ramp, PWR_OK after it, then a dip to 1.0 V at the datasheet's fastest fall of
            # 1 V/us; the supervisor drops PWR_OK as VDD passes 2.7 V and raises it 1 us after
            # the supply is back. PWR_OK is held below VDD, as a supervisor's output would be
            set slope 1e6
            set fall [expr {($vdd - $low) / $slope}]
            set start 20e-6
            set warn [expr {$start + max(0.0, $vdd - 2.7) / $slope}]
            set bottom [expr {$start + $fall}]
            set rise [expr {$bottom + 5e-6}]
            set back [expr {$rise + $fall}]
            set ok [expr {$back + 1e-6}]
            set sources [list \
                "vsource source 0 dc $vdd pwl(0 0 10u $vdd $start $vdd $bottom $low $rise $low $back $vdd)" \
                "rsource source vdd 0.2" \
                "xiref iref 0 iref_source ramped=1 tramp=10u" \
                "vpwrok pwrok_level 0 dc $vdd pwl(0 0 10u 0 10.005u $vdd $warn $vdd [expr {$warn + 5e-9}] 0 $ok 0 [expr {$ok + 5e-9}] $vdd)" \
                "bpwrok pwrok_source 0 v = min(v(pwrok_level), v(vdd))" \
                "rpwrok pwrok_source pwr_ok 1k" \
                "vdrive drive 0 dc 0"]
            set before {}
            # the fine step from just before PWR_OK and each supply edge until WAKE and the supply
            # have settled
            set tran [windows 5n [format %.3g [expr {$ok + 5e-6}]] [list {9.5e-6 13e-6} \
                [list [expr {$start - 0.5e-6}] [expr {$bottom + 1.5e-6}]] \
                [list [expr {$rise - 0.5e-6}] [expr {$ok + 3e-6}]]]]
        }
        mode {
            # the tester's sequence with INP on the wafer pad, then glitches on TEST_EN: low for 0.1 and
            # 0.5 us in test mode, and high for 0.1 and 0.5 us after the exit
            set sources [list \
                "xsupply vdd 0 supply ramped=1 tramp=10u" \
                "xiref iref 0 iref_source ramped=1 tramp=10u" \
                "vpwrok pwrok_source 0 dc $vdd pwl(0 0 10u 0 10.005u $vdd)" \
                "rpwrok pwrok_source pwr_ok 1k"]
            set parts [join [list \
                "cpad inp 0 1p" \
                "vtesten testen_source 0 dc 0 pwl([enable_pulses $vdd {12u 13.5u 13.6u 14u 14.5u 15u 16.5u 16.6u 17.5u 18u}])" \
                "rtesten testen_source test_en 1k" \
                "vtestin testin_source 0 dc 0 pwl(0 0 13u 0 13.005u 0.1)" \
                "rtestin testin_source test_in 50" \
                "cload out 0 5p"] \n]
            set before {}
            # the power-up sequence's largest step from just before PWR_OK; with 2 ns every measure at
            # ff_cold agreed within 2.1 mV
            set tran [windows 5n 20u {{9.5e-6 20e-6}}]
        }
        overload {
            # 12 cycles at 10 times full scale from 100 ns, a full-scale echo from 5.5 us
            set sources [list \
                "xsupply vdd 0 supply ramped=0" \
                "xiref iref 0 iref_source ramped=0" \
                "vpwrok pwrok_source 0 dc $vdd" \
                "rpwrok pwrok_source pwr_ok 1k" \
                ".param amplitude=0.1" \
                "vburst drive burst_end dc 0 ac 1 sin(0 {10*amplitude} 5e6 100n)" \
                "vburst_end burst_end echo dc 0 sin(0 {-10*amplitude} 5e6 2.5u)" \
                "vecho echo echo_end dc 0 sin(0 {amplitude} 5e6 5.5u)" \
                "vecho_end echo_end 0 dc 0 sin(0 {-amplitude} 5e6 7.9u)"]
            set before [list op [opstart::check soa_overload.sp] \
                "ac lin 1 5e6 5e6" "let source_peak = 0.9 / mag(v(out))" {alterparam amplitude = $&source_peak} reset]
            # the fine step through the burst and OUT's last swings to the rails, where every peak of
            # this sequence lies
            set tran [windows 0.5n 9u {{0 3e-6}}]
        }
        default {
            error "no sequence $name"
        }
    }
    return [list $sources $parts $before $tran]
}

# one sequence: device rows, node rows, analysis seconds and the counts of devices and nodes
proc soa::run {name vdd subckts} {
    lassign [sequence $name $vdd] sources parts before tran
    set core "xcore vdd_amp vdd_bias 0 inp inn out iref rdy lna_core"
    lassign [macro $subckts [deck "soa $name" $sources {} $core $parts]] devices nodes
    set pairs [net_pairs $devices]
    set control [list "set num_threads=1"]
    if {[llength $before]} {
        lappend control {*}[opstart::control soa_$name.sp] [saves {vmid inp out} vdd] {*}$before
    }
    lappend control [saves $nodes vdd] {*}$tran {*}[measures $pairs $nodes vdd]
    set log [simulate soa_$name [deck "soa $name: terminal voltages and node excursions" $sources $control $core $parts]]
    if {[llength $before]} {
        measure::opcheck $log
    }
    check_saved $log $nodes
    set results [results $log [llength $pairs] [llength $nodes]]
    lassign [evaluate $devices $pairs $nodes $results] device_rows node_rows
    return [list $device_rows $node_rows [analysis_seconds $log] [llength $devices] [llength $nodes]]
}

if {[info exists argv0] && [file tail $argv0] eq "soa.tcl"} {
    if {[catch {
        load_core
        set texts [lmap file $netlist_files {devices::read_text $file}]
        set subckts [devices::read_subckts $texts]
        set vdd [env_value SIGNOFF_VDD]

        set worst_device {}
        set worst_node {}
        set seconds {}
        foreach name {powerup mode overload} {
            lassign [soa::run $name $vdd $subckts] device_rows node_rows analysis device_count node_count
            puts "$name: $device_count devices, $node_count nodes, [format %.1f $analysis] s of analysis"
            foreach row [soa::ranked $device_rows 5 3] {
                puts "  device [soa::device_text $row]"
            }
            foreach row [soa::ranked $node_rows 5 2] {
                puts "  node [soa::node_text $row]"
            }
            lappend worst_device [linsert [soa::worst $device_rows] end $name]
            lappend worst_node [linsert [soa::worst $node_rows] end $name]
            lappend seconds $analysis
        }

        set device [soa::worst $worst_device]
        set node [soa::worst $worst_node]
        puts "worst device: [soa::device_text [lrange $device 0 end-1]] in [lindex $device end]"
        puts "worst node: [soa::node_text [lrange $node 0 end-1]] in [lindex $node end]"
        puts [format "terminal_v = %.3f" [lindex $device 0]]
        puts [format "excursion_v = %.3f" [lindex $node 0]]
        puts [format "analysis_s = %.1f" [tcl::mathop::+ {*}$seconds]]
    } message]} {
        puts stderr "soa: $message"
        exit 1
    }
}
