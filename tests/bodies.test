package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bodies.tcl]
set cases [file join $root tests cases]
set folder [file join $cases bodies]

proc case {name} {
    devices::read_text [file join $::cases $name]
}

proc femto {farads} {
    format %.4f [expr {$farads * 1e15}]
}

proc places {{ext bodies/flat.ext}} {
    set names [wells::net_names [case bodies/flat.spice] [case bodies/lna_core.spice]]
    bodies::place [bodies::read_ext [case $ext]] $names [bodies::floating [case bodies/lna_core.spice]]
}

proc moved {text} {
    set placed [lindex [places] 0]
    set result [bodies::move $text $placed]
    list [lsearch -all -inline -regexp [split [dict get $result text] \n] {^Cbody}] \
        [femto [dict get $result before]] [femto [dict get $result after]] [femto [dict get $result dropped]]
}

# resistor records

test resistor-record {substrate, body and the two ends of a record} -body {
    bodies::resistor {device rsubckt rppd 93512 3198 93513 3199 w=200 l=600 "label2x" "a_93512_3198#" 0 0 "a_93216_3798#" 200 17200,572 "a_43184_3118#" 200 17200,572}
} -result {model rppd substrate label2x body a_93512_3198# ends {a_93216_3798# a_43184_3118#}}

test resistor-garbled {a record short of one end fails} -body {
    bodies::read_ext [case bodies_garbled.ext]
} -returnCodes error -match glob -result {not a resistor record: device rsubckt rppd 600 400*}

test read-ext {length unit, node layers and records} -body {
    set ext [bodies::read_ext [case bodies/flat.ext]]
    list [dict get $ext unit] [dict get $ext nodes a_600_400#] [llength [dict get $ext records]]
} -result {0.5 pres 2}

test read-ext-no-scale {a file without its scale line fails} -body {
    bodies::read_ext "node \"a_1_2#\" 2 5 1 2 pres\n"
} -returnCodes error -result {no scale line}

# netlist names

test netlist-name {Magic's coordinates in 5 nm units become microns, trailing zeros dropped} -body {
    lmap node {a_105032_11330# a_89200_4148# a_93216_3198#} {bodies::netlist_name $node 0.5}
} -result {net_525_16_56_65 net_446_20_74 net_466_08_15_99}

test netlist-name-whole {whole microns and zero keep their digits} -body {
    lmap node {a_20000_0# a_200_2010#} {bodies::netlist_name $node 0.5}
} -result {net_100_0 net_1_10_05}

test netlist-name-none {labels and negative coordinates give no name} -body {
    lmap node {label2x a_n200_400# w_1046_10886} {bodies::netlist_name $node 0.5}
} -result {{} {} {}}

# placing the bodies

test place-known {each body takes its resistor's ends; a floating metal net is left} -body {
    lassign [places] placed others
    list [dict get $placed net_1_05_2 ends] [dict get $placed net_3_2 ends] [dict get $placed net_3_2 node] $others
} -result {{A mid} {mid B} a_600_400# net_5_0_505}

test place-no-record {a body without a resistor record fails} -body {
    places bodies_unplaced.ext
} -returnCodes error -result {resistor body net_3_2 (Magic's a_600_400#): 0 resistor records}

test place-unnamed-end {a resistor end that no device line names fails} -body {
    set names [wells::net_names [case bodies/flat.spice] [case bodies/lna_core.spice]]
    dict unset names label1x
    bodies::place [bodies::read_ext [case bodies/flat.ext]] $names {net_3_2}
} -returnCodes error -result {resistor body net_3_2 (Magic's a_600_400#): its end label1x has no name in the netlist}

test place-unknown-net {a floating net that no Magic node explains fails} -body {
    set names [wells::net_names [case bodies/flat.spice] [case bodies/lna_core.spice]]
    bodies::place [bodies::read_ext [case bodies/flat.ext]] $names {net_7_7}
} -returnCodes error -result {floating net net_7_7: no Magic node of that name}

test floating-garbled {a tie-off that is not to ground fails} -body {
    bodies::floating "Rfloat0 net_1_2 VSS 1e15\n"
} -returnCodes error -result {not a tie-off: Rfloat0 net_1_2 VSS 1e15}

# moving the capacitance

test move-known {halves to each end, quarters between two bodies, halves onto one net dropped} -body {
    moved [case bodies/lna_core.spice]
} -result {{{Cbody0 A B 1e-15} {Cbody1 A VSS 1e-15} {Cbody2 A mid 3e-15} {Cbody3 B VSS 2.5e-16} {Cbody4 B mid 1e-15} {Cbody5 VSS mid 1.25e-15}} 11.6000 8.6000 3.0000}

test move-swapped {a capacitor written the other way round gives the same result} -body {
    moved [string map {{Cw0 A net_1_05_2} {Cw0 net_1_05_2 A} {Cw2 net_1_05_2 net_3_2} {Cw2 net_3_2 net_1_05_2}} [case bodies/lna_core.spice]]
} -result [moved [case bodies/lna_core.spice]]

test move-conserved {what is left and what was dropped add up to what was there} -body {
    set result [bodies::move [case bodies/lna_core.spice] [lindex [places] 0]]
    expr {abs([dict get $result before] - [dict get $result after] - [dict get $result dropped]) < 1e-24}
} -result 1

test move-ties {the bodies' tie-offs go, the other floating net keeps its own} -body {
    set result [bodies::move [case bodies/lna_core.spice] [lindex [places] 0]]
    list [lsearch -all -inline -regexp [split [dict get $result text] \n] {^Rfloat}] \
        [regexp {net_1_05_2|net_3_2} [dict get $result text]] [lindex [split [string trim [dict get $result text]] \n] end]
} -result {{{Rfloat2 net_5_0_505 0 1e15}} 0 {.ends core}}

test move-no-resistor {a body whose resistor the netlist lacks fails} -body {
    bodies::move [string map {{X1 mid B VSS rppd} {X1 mid VSS VSS rppd}} [case bodies/lna_core.spice]] [lindex [places] 0]
} -returnCodes error -result {resistor body net_3_2: no rppd from mid to B in the netlist}

test move-body-terminal {a body on a device terminal fails} -body {
    bodies::move [string map {{X2 B A VSS} {X2 B net_3_2 VSS}} [case bodies/lna_core.spice]] [lindex [places] 0]
} -returnCodes error -result {X2: resistor body net_3_2 is a device terminal}

test move-garbled-value {a capacitor without a value fails} -body {
    bodies::move [string map {{Cw3 B VSS 1e-15} {Cw3 B VSS 1x}} [case bodies/lna_core.spice]] [lindex [places] 0]
} -returnCodes error -result {Cw3: not a capacitance: 1x}

# the command

test command {the script writes the netlist without bodies and reports the totals} -setup {
    set target [makeFile {} bodies_out.spice]
} -body {
    set report [exec tclsh [file join $root scripts bodies.tcl] $folder [file join $folder lna_core.spice] $target]
    list [llength [lsearch -all -regexp [split [devices::read_text $target] \n] {^Cbody}]] \
        [regexp -line -inline {^2 resistor bodies.*$} $report] [regexp -line -inline {^capacitance.*$} $report]
} -cleanup {
    removeFile bodies_out.spice
} -result {6 {{2 resistor bodies moved onto their ends}} {{capacitance 11.600 fF before, 8.600 fF after, 3.000 fF dropped where a half joined a net to itself}}}

test command-unplaced {the script stops on a body it cannot place and writes nothing} -setup {
    set scratch [makeDirectory bodies_unplaced]
    foreach name {flat.spice lna_core.spice} {
        file copy -force [file join $folder $name] $scratch
    }
    file copy -force [file join $cases bodies_unplaced.ext] [file join $scratch flat.ext]
} -body {
    set code [catch {exec tclsh [file join $root scripts bodies.tcl] $scratch [file join $scratch lna_core.spice] [file join $scratch out.spice]} message]
    list $code [file exists [file join $scratch out.spice]] $message
} -cleanup {
    removeDirectory bodies_unplaced
} -result {1 0 {bodies: resistor body net_3_2 (Magic's a_600_400#): 0 resistor records}}

cleanupTests
