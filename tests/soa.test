package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts soa.tcl]
set cases [file join $root tests cases]

proc amp {name} {
    set subckts [devices::read_subckts [list [devices::read_text [file join $::cases $name]]]]
    soa::macro $subckts "soa test\nxamp vdd 0 in out amp\nxsource vdd 0 supply" amp
}

proc device {devices path} {
    foreach device $devices {
        if {[dict get $device path] eq $path} {
            return $device
        }
    }
    error "no $path"
}

# terminal pairs

test pairs-mos {a MOS has six pairs of its four terminals} -body {
    lmap pair [soa::pairs sg13_hv_nmos] {soa::pair_name sg13_hv_nmos $pair}
} -result {drain-gate drain-source drain-body gate-source gate-body source-body}

test pairs-resistor {a poly resistor has its two ends and its body} -body {
    list [lmap pair [soa::pairs rppd] {soa::pair_name rppd $pair}] [llength [soa::pairs rhigh]]
} -result {{end1-end2 end1-body end2-body} 3}

test pairs-two-terminal {capacitors and diodes have one pair} -body {
    lmap model {cap_cmim cparasitic dantenna ddnwpsub diode} {soa::pairs $model}
} -result {{{0 1}} {{0 1}} {{0 1}} {{0 1}} {{0 1}}}

test pairs-unknown {a kind without a table fails} -body {
    soa::pairs npn13G2
} -returnCodes error -result {device of unknown kind npn13G2}

# the macro from its netlist

test macro-devices {every device is found, with ngspice's names of its nets} -body {
    lassign [amp soa_macro.spice] devices nodes
    lsort [lmap device $devices {list [dict get $device path] [dict get $device model] [dict get $device nets]}]
} -result {{xamp.d1 diode {0 out}} {xamp.xd2 dantenna {0 in}} {xamp.xm1 sg13_hv_nmos {out in 0 0}} {xamp.xm2 sg13_hv_pmos {out in vdd vdd}} {xamp.xmdummy sg13_hv_nmos {0 0 0 0}} {xamp.xplate.xc1 cap_cmim {xamp.mid 0}} {xamp.xplate.xcw cparasitic {xamp.mid 0}} {xamp.xr1 rhigh {out xamp.mid 0}}}

test macro-nodes {wiring adds its nets to the nodes; ground is left out; bench parts are not the macro} -body {
    lindex [amp soa_macro.spice] 1
} -result {in out vdd xamp.body xamp.mid}

test net-pairs {shared and degenerate pairs are measured once or not at all} -body {
    lsort [soa::net_pairs [lindex [amp soa_macro.spice] 0]]
} -result {{0 in} {0 out} {0 xamp.mid} {in out} {in vdd} {out vdd} {out xamp.mid}}

test macro-unknown {a device of an unknown kind fails} -body {
    amp soa_unknown.spice
} -returnCodes error -result {xamp.xq1: device of unknown kind npn13g2}

test macro-short-device {a MOS line with three nets fails} -body {
    set subckts [devices::read_subckts [list ".subckt amp VDD VSS IN OUT\nXM1 OUT IN VSS sg13_hv_nmos w=1u l=0.45u\n.ends"]]
    soa::macro $subckts "soa test\nxamp vdd 0 in out amp" amp
} -returnCodes error -result {xamp.xm1: sg13_hv_nmos has 4 terminals, given 3}

test macro-empty {a netlist without devices fails} -body {
    amp soa_wiring.spice
} -returnCodes error -result {xamp (amp) yields no devices}

test macro-missing-cell {a cell that the deck does not instantiate fails} -body {
    set subckts [devices::read_subckts [list [devices::read_text [file join $cases soa_macro.spice]]]]
    soa::macro $subckts "soa test\nxamp vdd 0 in out amp" {amp vmid}
} -returnCodes error -result {the deck has no instance of vmid}

test macro-missing-file {a netlist that is not there fails} -body {
    devices::read_text [file join $cases soa_absent.spice]
} -returnCodes error -match glob -result {cannot read *soa_absent.spice}

# worst pick

test worst-both-orders {the larger value wins whichever comes first} -body {
    list [soa::worst {{3.1 1e-6 first} {6.9 2e-6 second}}] [soa::worst {{6.9 2e-6 second} {3.1 1e-6 first}}]
} -result {{6.9 2e-6 second} {6.9 2e-6 second}}

test worst-empty {nothing to pick from fails} -body {
    soa::worst {}
} -returnCodes error -result {nothing to pick from}

test ranked-distinct {ranking keeps one row per key} -body {
    soa::ranked {{1.0 0 a x} {3.0 0 b y} {2.0 0 c y} {0.5 0 d z}} 2 3
} -result {{3.0 0 b y} {1.0 0 a x}}

# measures through ngspice, on waveforms with known answers

proc waveform_log {nodes} {
    set pairs [soa::net_pairs [list [dict create path x model diode nets {a b}] [dict create path y model diode nets {a vdd}]]]
    set lines [split [string trim [devices::read_text [file join $::cases soa_waveforms.cir]]] \n]
    lappend lines .control "set num_threads=1" [soa::saves $nodes vdd] "tran 10n 3u 0 10n" \
        {*}[soa::measures $pairs $nodes vdd] .endc .end
    set folder [makeDirectory soa_ngspice]
    set channel [open [file join $folder waveforms.sp] w]
    puts $channel [join $lines \n]
    close $channel
    exec ngspice -b [file join $folder waveforms.sp] -o [file join $folder waveforms.log] 2>@1
    return [list $pairs [measure::read_file [file join $folder waveforms.log]]]
}

test waveforms-terminal {the largest voltage between two nodes, with its time} -body {
    lassign [waveform_log {a b vdd}] pairs log
    set results [soa::results $log [llength $pairs] 3]
    lassign [soa::evaluate [list [dict create path x model diode nets {a b}]] $pairs {a b vdd} $results] devices
    lassign [lindex $devices 0] volts time
    format "%.3f %.2f" $volts [expr {$time * 1e6}]
} -result {3.400 2.60}

test waveforms-excursions {a node below VSS and a node above the instantaneous VDD} -body {
    lassign [waveform_log {a b vdd}] pairs log
    set results [soa::results $log [llength $pairs] 3]
    lassign [soa::evaluate {} $pairs {a b vdd} $results] - nodes
    lmap row [lrange $nodes 0 1] {
        lassign $row volts time node side
        format "%s %.3f %s %.2f" $node $volts $side [expr {$time * 1e6}]
    }
} -result {{a 0.700 below VSS 0.60} {b 0.400 above VDD 2.60}}

test waveforms-saved {every node is among the saved vectors} -body {
    lassign [waveform_log {a b vdd}] pairs log
    soa::check_saved $log {a b vdd 0}
} -result {}

test waveforms-not-saved {a terminal node that was not saved fails} -body {
    lassign [waveform_log {a vdd}] pairs log
    soa::check_saved $log {a b vdd}
} -returnCodes error -result {1 terminal nodes not saved: b}

# TEST_EN sequence

test enable-pulses {each time toggles TEST_EN with a 5 ns edge, starting low} -body {
    soa::enable_pulses 3.3 {1u 2u 2.1u}
} -result {0 0 1u 0 1.005e-06 3.3 2u 3.3 2.005e-06 0 2.1u 0 2.105e-06 3.3}

test enable-pulses-order {an edge before the one it follows fails} -body {
    soa::enable_pulses 3.3 {2u 1u}
} -returnCodes error -result {TEST_EN edge at 1u is not after the one before it}

test enable-pulses-overlap {an edge inside the one before it fails} -body {
    soa::enable_pulses 3.3 {1u 1.003u}
} -returnCodes error -result {TEST_EN edge at 1.003u is not after the one before it}

test enable-pulses-garbled {a time that is not a number fails} -body {
    soa::enable_pulses 3.3 {1u 2x}
} -returnCodes error -result {not a time: 2x}

# step windows

test windows-inside {a window inside the run starts free and switches twice} -body {
    soa::windows 5n 20u {{9.5e-6 13e-6}}
} -result {{set nostepsizelimit} {stop when time > 9.5e-06} {tran 5n 20u} {unset nostepsizelimit} {delete all} {stop when time > 1.3e-05} resume {set nostepsizelimit} {delete all} resume}

test windows-ends {windows from the start and to the end need no stop there} -body {
    list [soa::windows 0.5n 9u {{0 2.5e-6}}] [soa::windows 5n 20u {{9.5e-6 20e-6}}] [soa::windows 1n 3u {{0 3e-6}}]
} -result {{{stop when time > 2.5e-06} {tran 0.5n 9u} {set nostepsizelimit} {delete all} resume} {{set nostepsizelimit} {stop when time > 9.5e-06} {tran 5n 20u} {unset nostepsizelimit} {delete all} resume} {{tran 1n 3u}}}

test windows-overlap {windows that overlap fail} -body {
    soa::windows 1n 9u {{1e-6 3e-6} {2e-6 4e-6}}
} -returnCodes error -result {window 2e-6 to 4e-6 overlaps, is reversed or ends after 9u}

test windows-past-end {a window past the run fails} -body {
    soa::windows 1n 9u {{1e-6 10e-6}}
} -returnCodes error -result {window 1e-6 to 10e-6 overlaps, is reversed or ends after 9u}

test windows-none {no window fails} -body {
    soa::windows 1n 9u {}
} -returnCodes error -result {no window}

test windows-ngspice {ngspice holds the fine step inside the window only} -body {
    set lines [split [string trim [devices::read_text [file join $cases soa_waveforms.cir]]] \n]
    set folder [makeDirectory soa_windows]
    lappend lines .control "set num_threads=1" {*}[soa::windows 10n 3u {{1e-6 2e-6}}] \
        "wrdata [file join $folder steps.txt] v(a)" .endc .end
    set channel [open [file join $folder windows.sp] w]
    puts $channel [join $lines \n]
    close $channel
    exec ngspice -b [file join $folder windows.sp] -o [file join $folder windows.log] 2>@1
    set inside 0.0
    set outside 0.0
    set last {}
    foreach line [split [string trim [devices::read_text [file join $folder steps.txt]]] \n] {
        set time [lindex $line 0]
        if {$last ne ""} {
            set step [expr {$time - $last}]
            if {$last >= 1.1e-6 && $time <= 1.9e-6} {
                set inside [expr {max($inside, $step)}]
            } elseif {$time <= 0.9e-6 || $last >= 2.1e-6} {
                set outside [expr {max($outside, $step)}]
            }
        }
        set last $time
    }
    list [expr {$inside <= 10.001e-9}] [expr {$outside > 20e-9}]
} -result {1 1}

# garbled or missing results

test results-garbled {a measure that is not a number fails} -body {
    soa::results "soa_p0 = 1.0e+00 at= 1e-06\nsoa_l0 = 0.2 at= 1e-06\nsoa_h0 = 1.x at= 2e-06\n" 1 1
} -returnCodes error -result {soa_h0 is not a number: '1.x'}

test results-missing {a measure that was not printed fails} -body {
    soa::results "soa_p0 = 1.0e+00 at= 1e-06\nsoa_l0 = 0.2 at= 1e-06\n" 1 1
} -returnCodes error -result {measure soa_h0 not printed}

test results-nan {a measure that is not finite fails} -body {
    soa::results "soa_p0 = nan at= 1e-06\nsoa_l0 = 0.2 at= 1e-06\nsoa_h0 = 0.1 at= 2e-06\n" 1 1
} -returnCodes error -result {soa_p0 is not a number: 'nan'}

test saved-no-list {a log without the list of vectors fails} -body {
    soa::check_saved "No. of Data Rows : 232\n" {a}
} -returnCodes error -result {no list of saved vectors in the log}

test analysis-missing {a log without the analysis time fails} -body {
    soa::analysis_seconds "No. of Data Rows : 232\n"
} -returnCodes error -result {no analysis time in the log}

cleanupTests
