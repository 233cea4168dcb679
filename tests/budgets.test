package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts budgets.tcl]

# budget file

test read-rows {comments and blank lines pass} -body {
    budgets::read "# config bench seconds\n\ncowrie_echo mode 900\nlna_core openloop 120.5\n"
} -result {{cowrie_echo mode} 900 {lna_core openloop} 120.5}

test read-garbled {a row that is not two names and a number fails} -body {
    budgets::read "cowrie_echo mode 900\ncowrie_echo mode\n"
} -returnCodes error -result {not a budget: cowrie_echo mode}

test read-not-number {a budget that is not a number fails} -body {
    budgets::read "cowrie_echo mode soon\n"
} -returnCodes error -result {not a budget: cowrie_echo mode soon}

test read-empty {a file without rows fails} -body {
    budgets::read "# nothing\n"
} -returnCodes error -result {no budgets}

# keys

test key-bench {a run folder below spec keys its bench} -body {
    budgets::key cowrie_echo /spec/mode/tt_sample_3/run.log
} -result {cowrie_echo mode}

test key-fault {a fault's copy keys the fault and the bench} -body {
    budgets::key cowrie_echo /faults/hold_defeated/build/signoff/cowrie_echo/spec/startup/tt_tramp_1m/ramp.log
} -result {cowrie_echo fault:hold_defeated:startup}

test key-none {a log outside spec has no key} -body {
    budgets::key lna_core /cells/lna_core/netgen.log
} -result {}

# measured seconds from a folder of logs

test measure-sums {every run of a bench adds up, other logs are passed over} -setup {
    set folder [makeDirectory budgets_runs]
    foreach {run seconds} {tt 10.5 ss_hot 20.25} {
        file mkdir [file join $folder cowrie_echo spec mode $run]
        makeFile "Total analysis time (seconds) = $seconds" [file join $folder cowrie_echo spec mode $run run.log]
    }
    file mkdir [file join $folder cowrie_echo cells]
    makeFile "Total analysis time (seconds) = 99" [file join $folder cowrie_echo cells extract.log]
} -body {
    budgets::measure $folder
} -cleanup {
    removeDirectory budgets_runs
} -result {{cowrie_echo mode} 30.75}

# table

test table-marks {over budget, not run and no budget are each marked} -body {
    budgets::table {{c a} 10 {c b} 10} {{c a} 12.0 {c d} 1.0}
} -result [join [list \
    [format "%-48s %10s %10s" bench seconds budget] \
    [format "%-48s %10.1f %10s%s" {c a} 12.0 10 "  over"] \
    [format "%-48s %10s %10s  not run" {c b} - 10] \
    [format "%-48s %10.1f %10s%s" {c d} 1.0 none ""] \
    [format "%-48s %10.1f" total 13.0]] \n]

cleanupTests
