package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wells.tcl]
set cases [file join $root tests cases]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# the geometry cases' layouts are drawn here at run time, so that no GDS is committed
set layouts [makeDirectory wells_layouts]
exec $python [file join $cases wells_layouts.py] $layouts

proc case {name} {
    devices::read_text [file join $::cases $name]
}

proc femto {farads} {
    format %.4f [expr {$farads * 1e15}]
}

# card expressions

test evaluate-doubles {integer literals divide as reals} -body {
    wells::evaluate {'(1+2)/2'}
} -result 1.5

test evaluate-distance {xds is zero, ln is the natural logarithm} -body {
    wells::evaluate {0.6372219-0.6615502*sqrt(xds)+ln(xds+1)}
} -result 0.6372219

test evaluate-unknown {a name the card does not define fails} -body {
    wells::evaluate {2*xdist}
} -returnCodes error -match glob -result {unknown name xdist*}

test evaluate-garbled {a character outside an expression fails} -body {
    wells::evaluate {2*;3}
} -returnCodes error -match glob -result {cannot read expression*}

# junction capacitance

test capacitance-zero-bias {area, sidewall and corner terms at zero bias} -body {
    femto [wells::capacitance [wells::junction [case well_diode.lib]] 100 40 0]
} -result 21.0000

test capacitance-reverse-bias {each term falls with its own grading and built-in voltage} -body {
    femto [wells::capacitance [wells::junction [case well_diode.lib]] 100 40 3]
} -result 13.2272

test capacitance-order {area and perimeter are not exchanged} -body {
    femto [wells::capacitance [wells::junction [case well_diode.lib]] 40 100 0]
} -result 27.0000

test capacitance-falls {more reverse bias gives less capacitance} -body {
    set diodes [wells::junction [case well_diode.lib]]
    expr {[wells::capacitance $diodes 100 40 1] > [wells::capacitance $diodes 100 40 2]}
} -result 1

test capacitance-kit {the kit's ddnwpsub on the input pair's wells at 2.1 V, as ngspice gives it at 27 C} -body {
    set diodes [wells::junction [devices::read_text [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib]]]
    expr {abs([wells::capacitance $diodes 4875.8304 817.52 2.1] / 416.6924e-15 - 1) < 1e-4}
} -result 1

test capacitance-forward {a forward bias fails} -body {
    wells::capacitance [wells::junction [case well_diode.lib]] 100 40 -0.2
} -returnCodes error -result {not a bias: -0.2}

test junction-missing-grading {a capacitive model without its grading coefficient fails} -body {
    wells::junction [case well_diode_no_mj.lib]
} -returnCodes error -result {bottom_mod: no mj}

test junction-unknown-name {a card expression with an unknown name fails} -body {
    wells::junction [case well_diode_unknown.lib]
} -returnCodes error -match glob -result {unknown name xdist*}

test junction-missing {a file without the well diode fails} -body {
    wells::junction [case core_extracted.spice]
} -returnCodes error -result {no subcircuit ddnwpsub}

# geometry

test geometry-merged {overlapping shapes make one well; a ring counts its inner edge} -body {
    lsort -real -index 0 [lmap well [wells::read_wells [exec $python [file join $root layout wells.py] [file join $layouts wells.gds]]] {
        list [dict get $well area] [dict get $well perimeter]
    }]
} -result {{6.0000 10.0000} {84.0000 56.0000} {150.0000 50.0000}}

test geometry-no-wells {a layout without n-well fails} -body {
    exec $python [file join $root layout wells.py] [file join $layouts wells_none.gds]
} -returnCodes error -match glob -result {*no NWell layer*}

test read-wells-garbled {a row that is not four numbers fails} -body {
    wells::read_wells "10 12 1.5 2.5\n10 12 x 2.5\n"
} -returnCodes error -result {not a well: 10 12 x 2.5}

test read-wells-empty {no rows fail} -body {
    wells::read_wells "\n"
} -returnCodes error -result {no wells}

# bias table

test read-bias {comments pass, nets keep their case} -body {
    wells::read_bias "# net volts\nVDD 3.0\nxfc_tail 2.1\n"
} -result {VDD 3.0 xfc_tail 2.1}

test read-bias-negative {a forward bias fails} -body {
    wells::read_bias "tail -0.3\n"
} -returnCodes error -result {not a net and a reverse bias: tail -0.3}

test read-bias-twice {a net given twice fails} -body {
    wells::read_bias "tail 2.1\ntail 1.9\n"
} -returnCodes error -result {tail given twice}

# node names

test net-names {Magic's nodes take the names of the same device terminals} -body {
    set names [wells::net_names [case wells_magic.spice] [case wells_named.spice]]
    list [dict get $names w_5_5#] [dict get $names label2x] [dict get $names w_80_5#]
} -result {tail VDD bias}

test net-names-conflict {one node on two nets fails} -body {
    wells::net_names [case wells_magic.spice] [case wells_named_conflict.spice]
} -returnCodes error -result {node w_5_5# is both tail and VDD}

test net-names-count {netlists of different device counts fail} -body {
    wells::net_names [case wells_magic.spice] [case wells_named_short.spice]
} -returnCodes error -result {4 devices in Magic's netlist, 3 in the named one}

# table and netlist

test table-sum {wells on one net add up, each with its own corner term} -body {
    set diodes [wells::junction [case well_diode.lib]]
    set names [wells::net_names [case wells_magic.spice] [case wells_named.spice]]
    set wells [wells::read_wells "100 40 1 1\n100 40 9 1\n50 30 20 1\n"]
    set rows [wells::table $diodes $wells {w_5_5# w_5_5# w_80_5#} $names {tail 0 bias 3}]
    list [dict get $rows tail wells] [dict get $rows tail area] [femto [dict get $rows tail capacitance]] \
        [lindex [wells::capacitor_lines $rows] end]
} -result {2 200.0 42.0000 {Cwell_tail tail VSS 4.2e-14}}

test table-floating {a well on a node that no device touches fails} -body {
    set diodes [wells::junction [case well_diode.lib]]
    set names [wells::net_names [case wells_magic.spice] [case wells_named.spice]]
    wells::table $diodes [wells::read_wells "100 40 1 2\n"] {w_90_90#} $names {tail 2}
} -returnCodes error -result {the well at 1, 2 um is on node w_90_90#, which no device touches}

test table-no-bias {a well net missing from the bias table fails} -body {
    set diodes [wells::junction [case well_diode.lib]]
    set names [wells::net_names [case wells_magic.spice] [case wells_named.spice]]
    wells::table $diodes [wells::read_wells "100 40 1 2\n"] {w_80_5#} $names {tail 2}
} -returnCodes error -result {no reverse bias given for the well net bias}

test insert-before-ends {capacitors go inside the subcircuit} -body {
    set text [wells::insert [case wells_named.spice] {{Cwell_tail tail VSS 4.2e-14}}]
    lrange [split [string trim $text] \n] end-2 end
} -result {{Cw0 left VSS 2e-15} {Cwell_tail tail VSS 4.2e-14} {.ends core}}

test insert-missing-net {a capacitor on a net that the netlist lacks fails} -body {
    wells::insert [case wells_named.spice] {{Cwell_gp gp VSS 1e-14}}
} -returnCodes error -result {Cwell_gp: no net gp in the netlist}

test insert-unterminated {a netlist without .ends fails} -body {
    wells::insert ".subckt core A VSS\nX0 A VSS VSS rppd l=1u w=1u\n" {{Cwell_A A VSS 1e-14}}
} -returnCodes error -result {not one subcircuit: 1 .subckt and 0 .ends lines}

cleanupTests
