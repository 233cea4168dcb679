package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]

# a run tree: spec/BENCH/FOLDER/LOG with the given lines
proc run_tree {folders} {
    set base [makeDirectory datasheet_runs]
    file delete -force $base
    foreach {folder log text} $folders {
        file mkdir [file join $base spec $folder]
        set channel [open [file join $base spec $folder $log] w]
        puts $channel $text
        close $channel
    }
    return $base
}

test collect-corners {values by corner, seeds and swept runs together} -body {
    set base [run_tree {
        ac/tt run.log "gain_5mhz_db = 15.09"
        ac/ss_hot run.log "gain_5mhz_db = 15.07"
        ac/ss_cold run.log "gain_5mhz_db = 15.07"
        ac/ff_cold_sample_1 run.log "gain_5mhz_db = 15.11"
        ac/ff_cold_sample_2 run.log "gain_5mhz_db = 15.12"
    }]
    dict get [collect $base ac gain_5mhz_db] ff_cold
} -result {15.11 15.12}

test collect-meas-format {a measure's own line counts as a figure} -body {
    set base [run_tree {
        psrr/tt run.log "psrr_1khz_db        =  1.848664e+01"
        psrr/ss_hot run.log "psrr_1khz_db = 19.6"
        psrr/ss_cold run.log "psrr_1khz_db = 21.6"
        psrr/ff_cold run.log "psrr_1khz_db = 16.4"
    }]
    dict get [collect $base psrr psrr_1khz_db] tt
} -result 18.48664

test collect-missing-corner {a corner that printed nothing fails} -body {
    set base [run_tree {
        ac/tt run.log "gain_5mhz_db = 15.09"
        ac/ss_hot run.log "gain_5mhz_db = 15.07"
        ac/ss_cold run.log "error"
        ac/ff_cold run.log "gain_5mhz_db = 15.11"
    }]
    collect $base ac gain_5mhz_db
} -returnCodes error -match glob -result {*printed no gain_5mhz_db at ss_cold*}

test collect-no-bench {a bench that never ran fails} -body {
    collect [run_tree {ac/tt run.log "x = 1"}] noise vn_5mhz_nv
} -returnCodes error -match glob -result {no runs of bench noise*}

test figure-row {least, typical and greatest in order} -body {
    set base [run_tree {
        ac/tt run.log "f_high_mhz = 48.49"
        ac/ss_hot run.log "f_high_mhz = 35.78"
        ac/ss_cold run.log "f_high_mhz = 41.5"
        ac/ff_cold run.log "f_high_mhz = 62.79"
    }]
    figure_row $base ac f_high_mhz extracted {Upper -3 dB frequency} MHz
} -result {| Upper -3 dB frequency | 35.78 | 48.49 | 62.79 | MHz | ac | extracted |}

test figure-row-corners {a row that names its corners needs those alone} -body {
    set base [run_tree {
        noise/tt run.log "vn_5mhz_nv = 2.657"
        noise/ss_hot run.log "vn_5mhz_nv = 3.274"
        noise/ss_cold run.log "vn_5mhz_nv = 2.568"
        noise/ff_cold run.log "error"
    }]
    figure_row $base noise vn_5mhz_nv extracted {Noise} nV/rtHz {tt ss_hot ss_cold}
} -result {| Noise | 2.568 | 2.657 | 3.274 | nV/rtHz | noise | extracted |}

test figure-row-missing-named {a named corner that printed nothing fails} -body {
    set base [run_tree {
        noise/tt run.log "vn_5mhz_nv = 2.657"
        noise/ss_cold run.log "vn_5mhz_nv = 2.568"
    }]
    figure_row $base noise vn_5mhz_nv extracted {Noise} nV/rtHz {tt ss_hot}
} -returnCodes error -match glob -result {*printed no vn_5mhz_nv at ss_hot*}

test number-digits {four significant digits, small and large} -body {
    list [number 0.003] [number 15.0898] [number 613.14] [number -57.91] [number 0.0] [number 77003.2]
} -result {0.003 15.09 613.1 -57.91 0 77003}

test expand-unknown {an unknown directive fails} -body {
    expand "@table something"
} -returnCodes error -match glob -result {unknown directive*}

cleanupTests
