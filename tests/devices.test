package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts devices.tcl]
source [file join $root scripts merge_fingers.tcl]
set cases [file join $root tests cases]

proc core {name} {
    devices::read_subckts [list [devices::read_text [file join $::cases $name]]]
}

# device finder

test flatten-names {inner nets take the instance path, as an extraction names them} -body {
    set devices [devices::flatten [core core_hier.spice] core]
    lsort [lmap device $devices {dict get $device nets}]
} -result {{bias bias vdd vdd} {out in xamp_tail xamp_tail} {out vss vss} {xamp_tail bias vdd vdd} {xamp_tail xamp_tail xamp_tail xamp_tail}}

test find-swapped {drain and source may come either way round} -body {
    set devices [devices::flatten [core core_extracted.spice] core]
    llength [devices::find $devices sg13_hv_pmos vdd bias xamp_tail]
} -result 2

test find-dummy {a device with every terminal on one net is left out} -body {
    set devices [devices::flatten [core core_extracted.spice] core]
    llength [devices::find $devices sg13_hv_pmos out in xamp_tail]
} -result 1

test find-missing {a device that is not there fails} -body {
    set devices [devices::flatten [core core_hier.spice] core]
    devices::find $devices sg13_hv_nmos out in xamp_tail
} -returnCodes error -match glob -result {no sg13_hv_nmos with drain out*}

test probe-path {the probe follows the hierarchy} -body {
    set devices [devices::flatten [core core_hier.spice] core]
    devices::probe xcore [lindex [devices::find $devices sg13_hv_pmos out in xamp_tail] 0] ids
} -result {@n.xcore.xamp.xmin.nsg13_hv_pmos[ids]}

test flatten-unknown {a model that is neither a subcircuit nor a kit device fails} -body {
    devices::flatten [devices::read_subckts {{.subckt top A
x1 A B mystery
.ends}}] top
} -returnCodes error -match glob -result {*unknown model mystery}

test read-unterminated {a subcircuit without .ends fails} -body {
    devices::read_subckts {{.subckt top A
x1 A B sg13_hv_nmos w=1u l=1u}}
} -returnCodes error -match glob -result {*has no .ends}

# finger merge

test merge-sum {two fingers become one device of two fingers with the summed width} -body {
    set text [merge::fingers [devices::read_text [file join $cases core_extracted.spice]]]
    regexp -line -inline {^Xm\d+ xamp_tail bias VDD VDD .*$} $text
} -match glob -result {*w=2e-05 l=1u ng=2 *}

test merge-swapped-areas {a finger the other way round adds its drain area to the source side} -body {
    set text [merge::fingers [devices::read_text [file join $cases core_extracted.spice]]]
    regexp -line {^Xm\d+ xamp_tail bias VDD VDD .* ad=(\S+) as=(\S+)} $text -> ad as
    list $ad $as
} -result {6e-12 5e-12}

test merge-keeps-wiring {capacitors and resistors pass unchanged} -body {
    set text [merge::fingers [devices::read_text [file join $cases core_extracted.spice]]]
    regexp -all -line {^(Cw\d|X4) } $text
} -result 4

test merge-garbled {a finger without its width fails} -body {
    merge::fingers [devices::read_text [file join $cases core_garbled.spice]]
} -returnCodes error -match glob -result {X0: no w}

# coupling from the extracted wiring

test coupling-both-orders {capacitors count whichever end they list first} -body {
    set text [devices::read_text [file join $cases core_extracted.spice]]
    list [expr {[devices::coupling $text OUT IN] * 1e15}] [expr {[devices::coupling $text IN OUT] * 1e15}]
} -result {2.0 2.0}

test coupling-none {two nets without a capacitor read zero} -body {
    devices::coupling [devices::read_text [file join $cases core_extracted.spice]] IN VSS
} -result 0.0

test coupling-schematic {a netlist without wiring capacitors fails} -body {
    devices::coupling [devices::read_text [file join $cases core_hier.spice]] OUT IN
} -returnCodes error -result {no wiring capacitors: the netlist is not extracted}

cleanupTests
