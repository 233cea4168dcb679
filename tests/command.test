package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts command.tcl]

# split transients and their one-step form

test fine-after-lines {the split pauses at its time and resumes at the fine step} -body {
    join [fine_after 3e-6 2e-8 1e-3] |
} -result {set nostepsizelimit|stop when time > 3e-6|tran 2e-8 1e-3|unset nostepsizelimit|delete all|resume}

test single-step-split {a split transient becomes one transient at its fine step} -body {
    single_step [join [list title {*}[fine_after 3e-6 2e-8 1e-3] "meas tran x find v(out) at=1e-3"] \n]
} -result "title\ntran 2e-8 1e-3 0 2e-8\nmeas tran x find v(out) at=1e-3"

test single-step-start {a start time is kept} -body {
    single_step [join [fine_after 1u 0.25n 3u 1u] \n]
} -result {tran 0.25n 3u 1u 0.25n}

test single-step-windows {several pauses and resumes leave one transient} -body {
    single_step [join {"stop when time > 2.1u" "tran 0.5n 3u" "set nostepsizelimit" "delete all" resume "unset nostepsizelimit"} \n]
} -result {tran 0.5n 3u 0 0.5n}

test single-step-plain {a deck without a split is left as it is} -body {
    single_step "title\ntran 5n 20u 0 5n\nrusage time"
} -result "title\ntran 5n 20u 0 5n\nrusage time"

cleanupTests
