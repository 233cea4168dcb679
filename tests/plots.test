package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests plots]
file mkdir $scratch

set good_thd {corner,freq_mhz,vpp,thd_dbc}
foreach corner {tt ss_hot ss_cold ff_cold} {
    foreach freq {1 2 5 10 15} {
        append good_thd "\n$corner,$freq,1.8,-60"
    }
    foreach vpp {0.9 2.4} {
        append good_thd "\n$corner,5,$vpp,-60"
    }
}

# runs plots.tcl on a THD table and returns its complaint
proc thd_complaint {text} {
    set path [file join $::scratch thd.csv]
    file delete $path
    if {$text ne ""} {
        set channel [open $path w]
        puts $channel $text
        close $channel
    }
    set failed [catch {
        exec tclsh [file join $::root scripts plots.tcl] [file join $::scratch runs] $path [file join $::scratch png]
    } message]
    if {!$failed} {
        return "no failure"
    }
    return [lindex [split $message \n] 0]
}

test thd-missing {a missing THD table fails before any plot} {
    thd_complaint ""
} "plots: no [file join $scratch thd.csv]: the THD plots need the Verilog-A model's long THD run"

test thd-header {a THD table with other columns fails} {
    thd_complaint [string map {freq_mhz frequency} $good_thd]
} "plots: [file join $scratch thd.csv]: header is 'corner,frequency,vpp,thd_dbc', expected corner,freq_mhz,vpp,thd_dbc"

test thd-missing-row {every corner needs every frequency and amplitude} {
    thd_complaint [string map {ss_cold,10,1.8,-60 ss_cold,12,1.8,-60} $good_thd]
} "plots: thd table: 0 rows for ss_cold at 10 MHz and 1.8 Vpp, expected one"

test thd-repeated-row {a repeated point fails} {
    thd_complaint "$good_thd\ntt,5,2.4,-61"
} "plots: thd table: 2 rows for tt at 5 MHz and 2.4 Vpp, expected one"

test thd-not-a-number {an unparsable value fails} {
    thd_complaint [string map {ff_cold,15,1.8,-60 ff_cold,15,1.8,nan} $good_thd]
} "plots: [file join $scratch thd.csv]: thd_dbc is not a number: ff_cold,15,1.8,nan"

test thd-unknown-corner {a corner outside the specification fails} {
    thd_complaint "$good_thd\nfs,5,1.8,-60"
} "plots: [file join $scratch thd.csv]: unknown corner: fs,5,1.8,-60"

file delete -force $scratch
cleanupTests
