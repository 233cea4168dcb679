package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts opstart.tcl]
set cases [file join $root tests cases]

proc deck_texts {args} {
    set circuit [opstart::circuit [devices::read_text [file join $::cases opstart_deck.sp]]]
    set texts [list [join $circuit \n] {*}[opstart::included $circuit $::cases]]
    foreach name $args {
        lappend texts [devices::read_text [file join $::cases $name]]
    }
    return [list $texts $circuit]
}

# deck text

test circuit-outside-control {the control section and .end go, the parameters after it stay} -body {
    set lines [opstart::circuit "title\nr1 a 0 1k\n.control\nop\n.endc\n.param iref=2e-5\n.end\n"]
    join $lines |
} -result {title|r1 a 0 1k|.param iref=2e-5}

test circuit-no-control {a deck without a control section fails} -body {
    opstart::circuit "title\nr1 a 0 1k\n.end\n"
} -returnCodes error -result {the deck has no .control section}

test parameter-last {the last .param of a name wins} -body {
    lassign [deck_texts] texts
    opstart::parameter $texts iref
} -result 2e-5

test parameter-missing {a parameter that no line sets fails} -body {
    lassign [deck_texts] texts
    opstart::parameter $texts ibias
} -returnCodes error -match glob -result {.param ibias is not a number*}

test include-missing {an include that is not there fails} -body {
    opstart::included {{.include no_such.spice}} $cases
} -returnCodes error -match glob -result {cannot read*}

# the check's lines

test check-extracted {nodes by their nets and ports, both tail fingers summed, from the extracted core} -body {
    lassign [deck_texts] texts circuit
    lassign [opstart::check_lines $texts $circuit] saves lines
    list $saves [lsearch -all -inline $lines *opcheck_*]
} -result {{v(xdut.vmid) v(inp) v(out) v(xdut.wake) v(vdd) v(xdut.rdy) v(xdut.xcore.hold) v(xdut.xcore.refok)} {{let opcheck_tail = abs(@n.xdut.xcore.xm0.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcore.xm1.nsg13_hv_pmos[ids])} {echo opcheck tail $&opcheck_tail} {let opcheck_output = abs(@n.xdut.xcore.xm2.nsg13_hv_nmos[ids])} {echo opcheck output $&opcheck_output}}}

test check-iref {IREF is the deck's last value} -body {
    lassign [deck_texts] texts circuit
    lsearch -inline [lindex [opstart::check_lines $texts $circuit] 1] {*opcheck iref*}
} -result {echo opcheck iref 2e-5}

test check-schematic {the schematic core's devices go by their instance paths} -body {
    lassign [deck_texts opstart_hier.spice] texts circuit
    # the hierarchical core comes first, as signoff lists the cells of a schematic run
    set texts [linsert [lrange $texts 0 end-1] 1 [lindex $texts end]]
    lsearch -all -inline [lindex [opstart::check_lines $texts $circuit] 1] {let *}
} -result {{let opcheck_tail = abs(@n.xdut.xcore.xfc.xmtail.nsg13_hv_pmos[ids])} {let opcheck_output = abs(@n.xdut.xcore.xab.xmout_n.nsg13_hv_nmos[ids])}}

test check-design {the design ratios come from the sizes, a tail in two devices summed} -body {
    lassign [deck_texts] texts circuit
    lsearch -all -inline [lindex [opstart::check_lines $texts $circuit] 1] {*_design*}
} -result {{echo opcheck tail_design 50} {echo opcheck output_design 35}}

test check-design-schematic {the schematic core gives the same ratios, and a halved tail halves its ratio} -body {
    lassign [deck_texts opstart_hier.spice] texts circuit
    set texts [linsert [lrange $texts 0 end-1] 1 [lindex $texts end]]
    set full [lsearch -all -inline [lindex [opstart::check_lines $texts $circuit] 1] {*_design*}]
    set texts [lmap text $texts {string map {"w=500u l=1u ng=50" "w=250u l=1u ng=25"} $text}]
    list $full [lsearch -inline [lindex [opstart::check_lines $texts $circuit] 1] {*tail_design*}]
} -result {{{echo opcheck tail_design 50} {echo opcheck output_design 35}} {echo opcheck tail_design 25}}

test check-no-vmid {a deck without the vmid cell fails} -body {
    opstart::check_lines [list "t\nxdut inp out iref vdd 0 macro"] {t {xdut inp out iref vdd 0 macro}}
} -returnCodes error -result {the deck has no instance of vmid}

test check-two-cores {two cores in one deck fail} -body {
    lassign [deck_texts] texts circuit
    lappend circuit "xother inp out2 iref vdd 0 macro"
    opstart::check_lines [lreplace $texts 0 0 [join $circuit \n]] $circuit
} -returnCodes error -result {the deck has 2 instances of vmid}

test check-no-tail {a core without the tail device fails} -body {
    lassign [deck_texts] texts circuit
    set texts [lmap text $texts {string map {"Xm0 xfc_taild vbp1" "Xm0 xfc_taild vbp2" "Xm1 VDD vbp1" "Xm1 VDD vbp2"} $text}]
    opstart::check_lines $texts $circuit
} -returnCodes error -result {no sg13_hv_pmos with drain xfc_taild, gate vbp1 and source vdd}

test check-model-core {without a transistor core only VMID, INP, OUT and WAKE are printed} -body {
    set circuit {t {xmid vdd 0 vmid vmid} {xwake vdd 0 rdy wake wake} {ncore vdd vdd 0 inp inn out iref rdy lna_ota_fit}}
    set texts [list [join $circuit \n] [devices::read_text [file join $cases opstart_cells.spice]]]
    lindex [opstart::check_lines $texts $circuit] 0
} -result {v(vmid) v(inp) v(out) v(wake) v(vdd)}

cleanupTests
