source [file join [file dirname [info script]] measure.tcl]

namespace eval budgets {}

# config bench seconds, one row a line; comments and blank lines pass
proc budgets::read {text} {
    set budgets {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![string is double -strict [lindex $words 2]]} {
            error "not a budget: $line"
        }
        lassign $words config bench seconds
        dict set budgets "$config $bench" $seconds
    }
    if {![dict size $budgets]} {
        error "no budgets"
    }
    return $budgets
}

# every log below a configuration's folder, keyed by its bench, or by fault and bench for a fault's copy
proc budgets::key {config path} {
    set parts [file split $path]
    set spec [lsearch -all $parts spec]
    if {![llength $spec]} {
        return ""
    }
    set bench [lindex $parts [expr {[lindex $spec end] + 1}]]
    set fault [lsearch $parts faults]
    if {$fault >= 0 && $fault < [lindex $spec end]} {
        return "$config fault:[lindex $parts [expr {$fault + 1}]]:$bench"
    }
    return "$config $bench"
}

proc budgets::logs {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[logs $path]
        } elseif {[file extension $path] eq ".log"} {
            lappend found $path
        }
    }
    return $found
}

# analysis seconds and run count of each key
proc budgets::measure {root} {
    set measured {}
    foreach config_folder [glob -nocomplain -type d -directory $root *] {
        set config [file tail $config_folder]
        foreach path [logs $config_folder] {
            set key [key $config [string range $path [string length $config_folder] end]]
            if {$key eq ""} {
                continue
            }
            foreach {- seconds} [regexp -all -line -inline {Total analysis time \(seconds\) = (\S+)} [measure::read_file $path]] {
                set sum [expr {[dict exists $measured $key] ? [dict get $measured $key] : 0.0}]
                dict set measured $key [expr {$sum + $seconds}]
            }
        }
    }
    return $measured
}

proc budgets::table {budgets measured} {
    set lines [list [format "%-48s %10s %10s" bench seconds budget]]
    set total 0.0
    foreach key [lsort -unique [concat [dict keys $budgets] [dict keys $measured]]] {
        set budget [expr {[dict exists $budgets $key] ? [format %.0f [dict get $budgets $key]] : "none"}]
        if {[dict exists $measured $key]} {
            set seconds [dict get $measured $key]
            set total [expr {$total + $seconds}]
            set note [expr {$budget ne "none" && $seconds > $budget ? "  over" : ""}]
            lappend lines [format "%-48s %10.1f %10s%s" $key $seconds $budget $note]
        } else {
            lappend lines [format "%-48s %10s %10s  not run" $key - $budget]
        }
    }
    lappend lines [format "%-48s %10.1f" total $total]
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "budgets.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: budgets.tcl BUDGETS SIGNOFF_FOLDER"
        exit 2
    }
    if {[catch {
        lassign $argv budget_file root
        puts [budgets::table [budgets::read [measure::read_file $budget_file]] [budgets::measure $root]]
    } message]} {
        puts stderr "budgets: $message"
        exit 1
    }
}
