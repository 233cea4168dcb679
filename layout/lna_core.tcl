proc fc_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc fc_box {x1 y1 x2 y2} {
    box values [fc_grid $x1]um [fc_grid $y1]um [fc_grid $x2]um [fc_grid $y2]um
}

proc fc_paint {layer x1 y1 x2 y2} {
    fc_box $x1 $y1 $x2 $y2
    paint $layer
}

# cut region with its metals, both 0.05 larger along y
proc fc_via {level x1 y1 x2 y2} {
    set below metal$level
    set above metal[expr {$level + 1}]
    fc_paint $below [expr {$x1 - 0.005}] [expr {$y1 - 0.05}] [expr {$x2 + 0.005}] [expr {$y2 + 0.05}]
    fc_paint $above [expr {$x1 - 0.005}] [expr {$y1 - 0.05}] [expr {$x2 + 0.005}] [expr {$y2 + 0.05}]
    fc_paint via$level $x1 $y1 $x2 $y2
}

# one generated unit, measured once per size
# both gate bars are always drawn: with topc or botc off the generator leaves
# the gate ends short of their implant (pSD.i, pSD.j)
proc fc_unit {kind w l nf} {
    global fc_units
    set key [list $kind $w $l $nf]
    if {[info exists fc_units($key)]} {
        return $fc_units($key)
    }
    set cell [magic::gencell_makecell sg13g2::$kind w $w l $l nf $nf guard 1 \
        conn_gates 1 viasrc 80 viadrn 80]
    load $cell
    select top cell
    set full [box values]
    set ring [property FIXED_BBOX]
    findlabel D0
    set x0 [lindex [box values] 0]
    set yc [lindex [box values] 1]
    findlabel S1
    set pitch [expr {[lindex [box values] 0] - $x0}]
    findlabel G
    set gy [lindex [box values] 1]
    select clear
    set info [dict create cell $cell full $full ring $ring x0 $x0 pitch $pitch yc $yc gy $gy \
        nf $nf w $w kind $kind]
    set fc_units($key) $info
    return $info
}

proc fc_resistor {w l} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 1]
    load $cell
    select top cell
    set full [box values]
    set ring [property FIXED_BBOX]
    findlabel R1
    set ty [lindex [box values] 1]
    select clear
    return [dict create cell $cell full $full ring $ring ty $ty]
}

proc fc_place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [fc_grid $x]um [fc_grid $y]um
    identify $name
}

proc draw_lna_fc {} {
    global fc_units
    array unset fc_units

    # devices: w per finger, l, fingers per unit, units
    set devices {
        tail  {kind sg13_hv_pmos w 10 l 1   nf 50 units 1 d TAILD g VBP1 s VDD  b VDD}
        enable {kind sg13_hv_pmos w 10 l 0.5 nf 20 units 1 d TAIL g HOLD s TAILD b VDD}
        in1   {kind sg13_hv_pmos w 10 l 0.5 nf 48 units 4 d FR   g INP  s TAIL b TAIL}
        in2   {kind sg13_hv_pmos w 10 l 0.5 nf 48 units 4 d FL   g INN  s TAIL b TAIL}
        dummy {kind sg13_hv_pmos w 10 l 0.5 nf 4  d TAIL g TAIL s TAIL b TAIL}
        sink1 {kind sg13_hv_nmos w 10 l 1   nf 15 units 3 d FL   g VBN1 s SL   b VSS}
        sink2 {kind sg13_hv_nmos w 10 l 1   nf 15 units 3 d FR   g VBN1 s SR   b VSS}
        casn1 {kind sg13_hv_nmos w 10 l 0.5 nf 8  units 2 d XL   g VBN2 s FL   b VSS}
        casn2 {kind sg13_hv_nmos w 10 l 0.5 nf 8  units 2 d GN   g VBN2 s FR   b VSS}
        casp1 {kind sg13_hv_pmos w 10 l 0.5 nf 12 units 2 d XL   g VBP2 s TL   b VDD}
        casp2 {kind sg13_hv_pmos w 10 l 0.5 nf 12 units 2 d GP   g VBP2 s TR   b VDD}
        top1  {kind sg13_hv_pmos w 10 l 1   nf 6  units 2 d TL   g XL   s VDD  b VDD}
        top2  {kind sg13_hv_pmos w 10 l 1   nf 6  units 2 d TR   g XL   s VDD  b VDD}
        rsink1 {kind rppd w 10 l 7.5 top VSS bottom SL}
        rsink2 {kind rppd w 10 l 7.5 top VSS bottom SR}
    }

    # floorplan constants
    set ring_gap 1.6
    set res_gap 2.5
    set line 1.0
    set line_gap 0.6
    set bus 4.0
    set stub 2.5
    set pitch_v 3.0
    set margin 6.0
    set track_gap 0.3

    # rows: unit order and the gate bar each unit is wired from
    set rows [dict create]
    set row1 [list {dummy both}]
    set row2 [list {dummy both}]
    foreach pair {{in1 in2} {in2 in1} {in2 in1} {in1 in2}} {
        lassign $pair upper lower
        set upper_side [expr {$upper eq "in1" ? "bottom" : "top"}]
        set lower_side [expr {$lower eq "in1" ? "top" : "bottom"}]
        lappend row1 [list $upper $upper_side]
        lappend row2 [list $lower $lower_side]
    }
    lappend row1 {dummy both}
    lappend row2 {dummy both}
    dict set rows in1 $row1
    dict set rows in2 $row2
    set tail_row [lrepeat [dict get $devices tail units] {tail bottom}]
    lappend tail_row {*}[lrepeat [dict get $devices enable units] {enable top}]
    dict set rows tail $tail_row
    foreach {row a b side} {sink sink1 sink2 bottom casn casn1 casn2 bottom casp casp1 casp2 bottom top top1 top2 bottom} {
        set units {}
        for {set i 0} {$i < [dict get $devices $a units]} {incr i} {
            lappend units [list $a $side] [list $b $side]
        }
        dict set rows $row $units
    }

    # track slots of each row, top first
    set slots {
        in1  {TAIL FR FL}
        in2  {TAIL FR FL}
        tail {VDD TAIL TAILD}
        sink {VSS FR FL SR SL}
        casn {VSS FR FL XL GN}
        casp {VDD TL TR XL GP}
        top  {VDD TL TR}
    }

    load lna_fc

    # unit cells and row extents
    set track_lo -1e9
    set track_hi 1e9
    foreach row [dict keys $rows] {
        set cells {}
        set width 0
        set ylo 1e9
        set yhi -1e9
        foreach unit [dict get $rows $row] {
            lassign $unit dev side
            set spec [dict get $devices $dev]
            set info [fc_unit [dict get $spec kind] [dict get $spec w] [dict get $spec l] \
                [dict get $spec nf]]
            lappend cells $info
            lassign [dict get $info ring] rx0 ry0 rx1 ry1
            lassign [dict get $info full] fx0 fy0 fx1 fy1
            if {$width > 0} {set width [expr {$width + $ring_gap}]}
            set width [expr {$width + $rx1 - $rx0}]
            set ylo [expr {min($ylo, $fy0)}]
            set yhi [expr {max($yhi, $fy1)}]
            set half_strip [expr {0.4 * [dict get $spec w]}]
            set yc [dict get $info yc]
            set track_lo [expr {max($track_lo, $yc - $half_strip + 0.1)}]
            set track_hi [expr {min($track_hi, $yc + $half_strip - 0.1)}]
        }
        dict set geo $row cells $cells
        dict set geo $row width $width
        dict set geo $row ylo $ylo
        dict set geo $row yhi $yhi
    }
    # the first gap is wider: slot 0 may join a wide supply plate
    set gaps [list [expr {2 * $track_gap}] $track_gap $track_gap $track_gap 0]
    set slot_h [expr {($track_hi - $track_lo - [tcl::mathop::+ {*}$gaps]) / 5.0}]
    set slot_y {}
    set top_y $track_hi
    for {set i 0} {$i < 5} {incr i} {
        lappend slot_y [list [expr {$top_y - $slot_h}] $top_y]
        set top_y [expr {$top_y - $slot_h - [lindex $gaps $i]}]
    }
    set resistor [fc_resistor [dict get $devices rsink1 w] [dict get $devices rsink1 l]]
    lassign [dict get $resistor ring] res_x0 res_y0 res_x1 res_y1
    lassign [dict get $resistor full] resf_x0 resf_y0 resf_x1 resf_y1
    load lna_fc

    # vertical stack
    set stub_top $stub
    set vss_bus [list [expr {$stub + 0.5}] [expr {$stub + 0.5 + $bus}]]
    set low_line_y [expr {[lindex $vss_bus 1] + $line_gap}]
    set y_lower [expr {$low_line_y + $line + $line_gap - min([dict get $geo in2 ylo], [dict get $geo sink ylo])}]
    set y_lower [expr {max($y_lower, [lindex $vss_bus 1] + 0.5 - $resf_y0)}]
    set mid_left [expr {4 * $line_gap + 3 * $line}]
    set mid_right [expr {3 * $line_gap + $line}]
    set y_upper [expr {$y_lower + [dict get $geo in2 yhi] + $mid_left - [dict get $geo in1 ylo]}]
    set y_upper [expr {max($y_upper, $y_lower + [dict get $geo sink yhi] + $mid_right - [dict get $geo casn ylo])}]
    set y_upper [expr {max($y_upper, $y_lower + $resf_y1 + $line_gap - [dict get $geo casn ylo])}]
    set inn_top_y [expr {$y_upper + [dict get $geo in1 yhi] + $line_gap}]
    set bp1_line_y [expr {$inn_top_y + $line + 1.0}]
    set y_tail [expr {$bp1_line_y + $line + $line_gap - [dict get $geo tail ylo]}]
    set bp2_line_y [expr {$y_upper + [dict get $geo casn yhi] + 1.5}]
    set y_casp [expr {$bp2_line_y + $line + 1.5 - [dict get $geo casp ylo]}]
    set xl_line_y [expr {$y_casp + [dict get $geo casp yhi] + $line_gap}]
    set y_top [expr {$xl_line_y + $line + $line_gap - [dict get $geo top ylo]}]
    set hold_y [expr {$y_tail + [dict get $geo tail yhi] + $line_gap}]
    set vdd_y0 [expr {max($hold_y + $line + $line_gap, $y_top + [dict get $geo top yhi] + 1.0)}]
    set height [expr {$vdd_y0 + $bus}]
    set center [dict create in1 $y_upper in2 $y_lower tail $y_tail sink $y_lower casn $y_upper casp $y_casp top $y_top]

    # horizontal plan
    set xa [expr {$margin + max([dict get $geo in1 width], [dict get $geo in2 width], [dict get $geo tail width])}]
    set verticals {HOLD INN VBP1 TAIL FR FL XL TL TR VBN1 VBN2 VBP2}
    set vx [dict create]
    set x [expr {$xa + 2.5}]
    foreach net $verticals {
        dict set vx $net $x
        set x [expr {$x + $pitch_v}]
    }
    set xb [expr {$x - $pitch_v + 2.5}]
    set sink_end [expr {$xb + [dict get $geo sink width]}]
    set res_cx1 [expr {$sink_end + $res_gap - $res_x0}]
    set res_cx2 [expr {$res_cx1 + $res_x1 + $res_gap - $res_x0}]
    set right_end [expr {max($res_cx2 + $resf_x1, $xb + max([dict get $geo casn width], [dict get $geo casp width], [dict get $geo top width]))}]
    set vss_x [expr {$right_end + 2.5}]
    set vdd_x [expr {$vss_x + $pitch_v}]
    set width [expr {$vdd_x + 3.0}]
    set xstart [dict create in1 $margin in2 $margin tail $margin sink $xb casn $xb casp $xb top $xb]

    # units, tracks and vias
    set gates {}
    foreach row [dict keys $rows] {
        set yrow [dict get $center $row]
        set x [dict get $xstart $row]
        set nets [dict get $slots $row]
        set spans {}
        set index 0
        foreach unit [dict get $rows $row] info [dict get $geo $row cells] {
            lassign $unit dev side
            set spec [dict get $devices $dev]
            lassign [dict get $info ring] rx0 ry0 rx1 ry1
            set cx [expr {$x - $rx0}]
            fc_place [dict get $info cell] [string toupper $row]_$index $cx $yrow
            lappend spans [list $cx $info $spec $side $dev]
            set x [expr {$cx + $rx1 + $ring_gap}]
            incr index
        }
        set row_x0 [dict get $xstart $row]
        set row_x1 [expr {$x - $ring_gap}]
        dict set geo $row x0 $row_x0
        dict set geo $row x1 $row_x1
        dict set geo $row spans $spans

        if {[dict get [lindex $spans 0 2] kind] eq "sg13_hv_pmos"} {
            fc_paint nwell [expr {$row_x0 + [lindex [dict get [lindex $spans 0 1] full] 0] - [lindex [dict get [lindex $spans 0 1] ring] 0]}] \
                [expr {$yrow + [dict get $geo $row ylo]}] \
                [expr {$row_x1 + [lindex [dict get [lindex $spans end 1] full] 2] - [lindex [dict get [lindex $spans end 1] ring] 2]}] \
                [expr {$yrow + [dict get $geo $row yhi]}]
        }

        foreach span $spans {
            lassign $span cx info spec side
            set nf [dict get $info nf]
            set pitch [dict get $info pitch]
            set x0 [expr {$cx + [dict get $info x0]}]
            lassign [dict get $info ring] rx0 ry0 rx1 ry1
            for {set i 0} {$i <= $nf} {incr i} {
                set net [dict get $spec [expr {$i % 2 ? "s" : "d"}]]
                set slot [lsearch -exact $nets $net]
                lassign [lindex $slot_y $slot] t0 t1
                set sx [expr {$x0 + $i * $pitch}]
                fc_paint via2 [expr {$sx - 0.1}] [expr {$yrow + $t0 + 0.05}] [expr {$sx + 0.1}] [expr {$yrow + $t1 - 0.05}]
            }

            # body ring tied to its track
            set slot [lsearch -exact $nets [dict get $spec b]]
            lassign [lindex $slot_y $slot] t0 t1
            foreach rx [list [expr {$cx + $rx0}] [expr {$cx + $rx1}]] {
                fc_paint metal1 [expr {$rx - 0.105}] [expr {$yrow + $t0 - 0.05}] [expr {$rx + 0.105}] [expr {$yrow + $t1 + 0.05}]
                fc_paint metal2 [expr {$rx - 0.105}] [expr {$yrow + $t0 - 0.05}] [expr {$rx + 0.105}] [expr {$yrow + $t1 + 0.05}]
                fc_paint via1 [expr {$rx - 0.1}] [expr {$yrow + $t0 + 0.05}] [expr {$rx + 0.1}] [expr {$yrow + $t1 - 0.05}]
                fc_paint via2 [expr {$rx - 0.1}] [expr {$yrow + $t0 + 0.05}] [expr {$rx + 0.1}] [expr {$yrow + $t1 - 0.05}]
            }

            # gates
            set gy [expr {$yrow + [dict get $info gy]}]
            set mirror [expr {2 * ($yrow + [dict get $info yc]) - $gy}]
            set last [expr {$x0 + $nf * $pitch}]
            if {$side eq "both"} {
                # shorted dummy: gate bars strapped to the ring in metal1
                foreach y [list $gy $mirror] {
                    fc_paint metal1 [expr {$last - 0.2}] [expr {$y - 0.105}] [expr {$cx + $rx1}] [expr {$y + 0.105}]
                    fc_paint metal1 [expr {$cx + $rx0}] [expr {$y - 0.105}] [expr {$x0 + 0.2}] [expr {$y + 0.105}]
                }
            } else {
                set gxs {}
                for {set i 0} {$i < $nf} {incr i 4} {
                    lappend gxs [expr {$x0 + ($i + 0.5) * $pitch}]
                }
                lappend gxs [expr {$last - 0.5 * $pitch}]
                set bar [expr {$side eq "top" ? max($gy, $mirror) : min($gy, $mirror)}]
                lappend gates [list $row $side [dict get $spec g] $bar [lsort -real -unique $gxs]]
            }
        }
    }

    # horizontal tracks
    set track_ends [dict create]
    foreach row [dict keys $rows] {
        set yrow [dict get $center $row]
        set i 0
        foreach net [dict get $slots $row] {
            lassign [lindex $slot_y $i] t0 t1
            set x0 [expr {[dict get $geo $row x0] - 0.3}]
            set x1 [expr {[dict get $geo $row x1] + 0.3}]
            if {[dict exists $vx $net]} {
                if {[dict get $vx $net] < $x0} {
                    set x0 [expr {[dict get $vx $net] - 0.5}]
                } else {
                    set x1 [expr {max($x1, [dict get $vx $net] + 0.5)}]
                }
            }
            dict set track_ends $row,$net [list $x0 [expr {$yrow + $t0}] $x1 [expr {$yrow + $t1}]]
            incr i
        }
    }
    # input pair straight into the folding rows
    foreach net {FR FL} {
        foreach {left right} {in1 casn in2 sink} {
            lassign [dict get $track_ends $left,$net] x0 y0
            lassign [dict get $track_ends $right,$net] - - x1 y1
            dict set track_ends $left,$net [list $x0 $y0 $x1 $y1]
            dict unset track_ends $right,$net
        }
    }
    # supplies and outputs to the right side
    foreach key {sink,VSS casn,VSS casp,VDD} net {VSS VSS VDD} {
        lassign [dict get $track_ends $key] x0 y0 x1 y1
        dict set track_ends $key [list $x0 $y0 [expr {[dict get [dict create VSS $vss_x VDD $vdd_x] $net] + 0.5}] $y1]
    }
    foreach key {casn,GN casp,GP} {
        lassign [dict get $track_ends $key] x0 y0 x1 y1
        dict set track_ends $key [list $x0 $y0 $width $y1]
    }
    lassign [dict get $track_ends sink,SR] x0 y0 x1 y1
    dict set track_ends sink,SR [list $x0 $y0 [expr {$res_cx2 + 1.5}] $y1]
    lassign [dict get $track_ends sink,SL] x0 y0 x1 y1
    dict set track_ends sink,SL [list $x0 $y0 [expr {$res_cx1 + 1.5}] $y1]
    foreach key [dict keys $track_ends] {
        fc_paint metal3 {*}[dict get $track_ends $key]
    }

    # gate lines
    set lines [dict create]
    set mid_y0 [expr {$y_lower + [dict get $geo in2 yhi] + $line_gap}]
    dict set lines in2,top  [list INP [expr {$mid_y0 + $line + $line_gap}]]
    dict set lines in1,bottom [list INP [expr {$mid_y0 + $line + $line_gap}]]
    dict set lines in1,top [list INN $inn_top_y]
    dict set lines in2,bottom [list INN $low_line_y]
    dict set lines tail,bottom [list VBP1 $bp1_line_y]
    dict set lines tail,top [list HOLD $hold_y]
    dict set lines sink,bottom [list VBN1 $low_line_y]
    dict set lines casn,bottom [list VBN2 [expr {$y_upper + [dict get $geo casn ylo] - $line_gap - $line}]]
    dict set lines casp,bottom [list VBP2 $bp2_line_y]
    dict set lines top,bottom [list XL $xl_line_y]
    set line_span [dict create]
    foreach gate $gates {
        lassign $gate row side net gy gxs
        lassign [dict get $lines $row,$side] lnet ly
        if {$side eq "bottom"} {
            set s0 $ly
            set s1 $gy
        } else {
            set s0 $gy
            set s1 [expr {$ly + $line}]
        }
        foreach gx $gxs {
            fc_paint metal2 [expr {$gx - 0.15}] $s0 [expr {$gx + 0.15}] $s1
            fc_paint via2 [expr {$gx - 0.1}] [expr {$ly + 0.1}] [expr {$gx + 0.1}] [expr {$ly + $line - 0.1}]
        }
        set key $lnet,$ly
        set lo [expr {[lindex $gxs 0] - 0.5}]
        set hi [expr {[lindex $gxs end] + 0.5}]
        if {[dict exists $line_span $key]} {
            lassign [dict get $line_span $key] - - plo phi
            set lo [expr {min($lo, $plo)}]
            set hi [expr {max($hi, $phi)}]
        }
        dict set line_span $key [list $lnet $ly $lo $hi]
    }
    foreach key [dict keys $line_span] {
        lassign [dict get $line_span $key] net ly lo hi
        if {$net eq "INP"} {
            set inp_y $ly
            set inp_end $hi
            set lo 0
        } elseif {$net eq "INN" && $ly == $inn_top_y} {
            set lo 0
        }
        if {[dict exists $vx $net]} {
            set hi [expr {max($hi, [dict get $vx $net] + 0.5)}]
            set lo [expr {min($lo, [dict get $vx $net] - 0.5)}]
        }
        fc_paint metal3 $lo $ly $hi [expr {$ly + $line}]
        dict set line_span $key [list $net $ly $lo $hi]
    }

    # shield around the input line
    set shield_end [expr {$inp_end + $line_gap + $line}]
    set shield_lo [expr {$inp_y - $line_gap - $line}]
    set shield_hi [expr {$inp_y + $line + $line_gap}]
    fc_paint metal3 0 $shield_lo $shield_end [expr {$shield_lo + $line}]
    fc_paint metal3 0 $shield_hi $shield_end [expr {$shield_hi + $line}]
    fc_paint metal3 [expr {$shield_end - $line}] $shield_lo $shield_end [expr {$shield_hi + $line}]
    set sx [expr {$margin / 2.0}]
    fc_paint metal2 [expr {$sx - 0.4}] [lindex $vss_bus 0] [expr {$sx + 0.4}] [expr {$shield_lo + $line}]
    fc_via 2 [expr {$sx - 0.3}] [expr {$shield_lo + 0.15}] [expr {$sx + 0.3}] [expr {$shield_lo + $line - 0.15}]
    fc_via 2 [expr {$sx - 0.3}] [expr {[lindex $vss_bus 0] + 0.5}] [expr {$sx + 0.3}] [expr {[lindex $vss_bus 1] - 0.5}]

    # vertical bus
    set taps [dict create]
    foreach key [dict keys $track_ends] {
        lassign [split $key ,] row net
        if {[dict exists $vx $net]} {
            lassign [dict get $track_ends $key] - y0 - y1
            dict lappend taps $net [list $y0 $y1]
        }
    }
    foreach key [dict keys $line_span] {
        lassign [dict get $line_span $key] net ly
        if {[dict exists $vx $net]} {
            dict lappend taps $net [list $ly [expr {$ly + $line}]]
        }
    }
    set pins [dict create]
    foreach net {HOLD VBP1 VBN1 VBN2 VBP2} {
        dict lappend taps $net [list 0.4 [expr {$stub - 0.2}]]
        set x [dict get $vx $net]
        fc_paint metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $stub
        dict set pins $net [list bottom $x [expr {$stub / 2.0}]]
    }
    foreach net [dict keys $taps] {
        set x [dict get $vx $net]
        set ys [lsort -real -index 0 [dict get $taps $net]]
        set lo [lindex $ys 0 0]
        set hi [lindex [lsort -real -index 1 $ys] end 1]
        fc_paint metal2 [expr {$x - 0.4}] $lo [expr {$x + 0.4}] $hi
        foreach span $ys {
            lassign $span y0 y1
            fc_paint via2 [expr {$x - 0.3}] [expr {$y0 + 0.1}] [expr {$x + 0.3}] [expr {$y1 - 0.1}]
        }
    }

    # resistors beside the sinks
    set res_ty [dict get $resistor ty]
    foreach cx [list $res_cx1 $res_cx2] name {RSINK_1 RSINK_2} net [list [dict get $devices rsink1 bottom] [dict get $devices rsink2 bottom]] {
        fc_place [dict get $resistor cell] $name $cx $y_lower
        set top_y [expr {$y_lower + $res_ty}]
        set bottom_y [expr {$y_lower - $res_ty}]
        set half [expr {min(2.4, $res_x1 - 1.2)}]
        foreach y [list $top_y $bottom_y] {
            fc_via 2 [expr {$cx - $half}] [expr {$y - 0.1}] [expr {$cx + $half}] [expr {$y + 0.1}]
        }
        # ring to the vss terminal
        fc_paint metal1 [expr {$cx - 1}] [expr {$top_y}] [expr {$cx + 1}] [expr {$y_lower + $res_y1}]
        lassign [dict get $track_ends sink,VSS] - v0 - v1
        fc_paint metal3 [expr {$cx - $half}] $v0 [expr {$cx + $half}] [expr {$top_y + 0.15}]
        lassign [dict get $track_ends sink,$net] - n0 - n1
        fc_paint metal3 [expr {$cx - $half}] [expr {$bottom_y - 0.15}] [expr {$cx + $half}] $n1
    }

    # supply rails
    fc_paint metal3 0 [lindex $vss_bus 0] $width [lindex $vss_bus 1]
    fc_paint metal3 0 $vdd_y0 $width $height
    # the enable gate line runs under the rail, so only the tail units reach up
    foreach row {tail top} {
        lassign [dict get $track_ends $row,VDD] - y0 - y1
        set x1 [dict get $geo $row x1]
        if {$row eq "tail"} {
            set x1 -1e9
            foreach span [dict get $geo tail spans] {
                lassign $span cx info - - dev
                if {$dev eq "tail"} {
                    set x1 [expr {max($x1, $cx + [lindex [dict get $info ring] 2])}]
                }
            }
        }
        fc_paint metal3 [expr {[dict get $geo $row x0] - 0.3}] $y0 [expr {$x1 + 0.3}] $vdd_y0
    }
    lassign [dict get $track_ends casp,VDD] - y0 - y1
    fc_paint metal2 [expr {$vdd_x - 0.4}] $y0 [expr {$vdd_x + 0.4}] [expr {$height - 0.5}]
    fc_paint via2 [expr {$vdd_x - 0.3}] [expr {$y0 + 0.1}] [expr {$vdd_x + 0.3}] [expr {$y1 - 0.1}]
    fc_paint via2 [expr {$vdd_x - 0.3}] [expr {$vdd_y0 + 0.5}] [expr {$vdd_x + 0.3}] [expr {$height - 1.0}]
    lassign [dict get $track_ends casn,VSS] - y0 - y1
    fc_paint metal2 [expr {$vss_x - 0.4}] [expr {[lindex $vss_bus 0] + 0.4}] [expr {$vss_x + 0.4}] $y1
    fc_paint via2 [expr {$vss_x - 0.3}] [expr {$y0 + 0.1}] [expr {$vss_x + 0.3}] [expr {$y1 - 0.1}]
    lassign [dict get $track_ends sink,VSS] - y0 - y1
    fc_paint via2 [expr {$vss_x - 0.3}] [expr {$y0 + 0.1}] [expr {$vss_x + 0.3}] [expr {$y1 - 0.1}]
    fc_paint via2 [expr {$vss_x - 0.3}] [expr {[lindex $vss_bus 0] + 0.5}] [expr {$vss_x + 0.3}] [expr {[lindex $vss_bus 1] - 0.5}]
    set vss_pin_x [expr {($res_cx1 + $res_cx2) / 2.0}]
    fc_paint metal3 [expr {$vss_pin_x - 2.5}] 0 [expr {$vss_pin_x + 2.5}] [lindex $vss_bus 0]

    # pins
    dict set pins VSS [list bottom $vss_pin_x [expr {[lindex $vss_bus 0] / 2.0}]]
    dict set pins VDD [list top [expr {$width / 2.0}] [expr {$height - $bus / 2.0}]]
    dict set pins INP [list left [expr {$stub / 2.0}] [expr {$inp_y + $line / 2.0}]]
    dict set pins INN [list left [expr {$stub / 2.0}] [expr {$inn_top_y + $line / 2.0}]]
    foreach net {GN GP} row {casn casp} {
        lassign [dict get $track_ends $row,$net] - y0 - y1
        dict set pins $net [list right [expr {$width - $stub / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }
    set order {VDD VSS INP INN VBP1 VBP2 VBN1 VBN2 GP GN HOLD}
    foreach net $order {
        lassign [dict get $pins $net] side x y
        switch $side {
            left - right {
                set hw [expr {$stub / 2.0}]
                set hh [expr {$net in {INP INN} ? $line / 2.0 : $slot_h / 2.0}]
            }
            bottom {
                set hw [expr {$net eq "VSS" ? 2.5 : 0.5}]
                set hh [expr {$y}]
            }
            top {
                set hw 3.0
                set hh [expr {$bus / 2.0}]
            }
        }
        fc_box [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
        label $net c metal3
        port make [expr {[lsearch -exact $order $net] + 1}]
        port class [expr {$net in {GP GN} ? "output" : ($net in {VDD VSS} ? "inout" : "input")}]
        port use [expr {$net eq "VDD" ? "power" : ($net eq "VSS" ? "ground" : "signal")}]
    }

    fc_box 0 0 $width $height
    set rounded [dict create]
    dict for {net pin} $pins {
        lassign $pin side x y
        dict set rounded $net [list $side [fc_grid $x] [fc_grid $y]]
    }
    return $rounded
}

namespace eval ab {
    variable shapes {}
    variable cuts {}
    variable metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} \
                     via4 {metal4 metal5} via5 {metal5 metal6}}
}

proc ab::snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc ab::setbox {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc ab::rect {layer x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $layer $x1 $y1 $x2 $y2]
}

# cut region plus both metals grown by grow
proc ab::cut {type x1 y1 x2 y2 {grow 0.05} {grow_top ""}} {
    variable cuts
    if {$grow_top eq ""} {set grow_top $grow}
    lappend cuts [list $type $x1 $y1 $x2 $y2 $grow $grow_top]
}

proc ab::cutat {type x y wx wy {grow 0.05}} {
    cut $type [expr {$x - $wx/2.0}] [expr {$y - $wy/2.0}] [expr {$x + $wx/2.0}] [expr {$y + $wy/2.0}] $grow
}

proc ab::flush {} {
    variable shapes
    variable cuts
    variable metals
    foreach s $shapes {
        lassign $s layer x1 y1 x2 y2
        setbox $x1 $y1 $x2 $y2
        paint $layer
    }
    foreach c $cuts {
        lassign $c type x1 y1 x2 y2 g1 g2
        lassign [dict get $metals $type] lower upper
        setbox [expr {min($x1,$x2) - $g1}] [expr {min($y1,$y2) - $g1}] [expr {max($x1,$x2) + $g1}] [expr {max($y1,$y2) + $g1}]
        paint $lower
        setbox [expr {min($x1,$x2) - $g2}] [expr {min($y1,$y2) - $g2}] [expr {max($x1,$x2) + $g2}] [expr {max($y1,$y2) + $g2}]
        paint $upper
    }
    foreach c $cuts {
        lassign $c type x1 y1 x2 y2
        setbox $x1 $y1 $x2 $y2
        paint $type
    }
    set shapes {}
    set cuts {}
}

# bounding box and label points of a generated cell, in um about its origin
proc ab::probe {cell names} {
    load $cell
    select top cell
    set info [dict create bbox [box values]]
    foreach n $names {
        box values 9999um 9999um 9999um 9999um
        findlabel $n
        lassign [box values] x y
        if {$x != 9999} {dict set info $n [list $x $y]}
    }
    return $info
}

proc draw_ota_ab {} {
    # device table: w is per finger
    set devices {
        Mout_p      {kind pmos w 10 l 0.5 nf 14 d OUT  g GP   s VDD  b VDD}
        Mout_n      {kind nmos w 6  l 0.5 nf 7  d OUT  g GN   s VSS  b VSS}
        Mfloat_n    {kind nmos w 10 l 0.5 nf 1  d GP   g VBNF s GN   b VSS}
        Mfloat_p    {kind pmos w 10 l 0.5 nf 2  d GN   g VBPF s GP   b GP}
        Mrepn_src   {kind pmos w 10 l 1   nf 5  d VBNF g VBP1 s VDD  b VDD}
        Mrepn_float {kind nmos w 8  l 0.5 nf 1  d VBNF g VBNF s RN   b VSS}
        Mrepn_out   {kind nmos w 6  l 0.5 nf 1  d RN   g RN   s VSS  b VSS}
        Mrepp_src   {kind nmos w 10 l 1   nf 6  d VBPF g VBN1 s SP   b VSS}
        Mrepp_out   {kind pmos w 10 l 0.5 nf 2  d RP   g RP   s VDD  b VDD}
        Mrepp_float {kind pmos w 8  l 0.5 nf 2  d VBPF g VBPF s RP   b RP}
        Rrepp       {kind rppd w 5  l 28.5 r1 SP  r2 VSS b VSS}
        Mclamp_p    {kind pmos w 4  l 0.5 nf 1  d GP   g REFOK s VDD b VDD}
        Mclamp_n    {kind nmos w 4  l 0.5 nf 1  d GN   g NOREF s VSS b VSS}
        Rz_p        {kind rppd w 4  l 6   r1 GP  r2 ZP  b VSS}
        Rz_n        {kind rppd w 4  l 6   r1 GN  r2 ZN  b VSS}
        Cc_p1       {kind cmim w 22.4 l 22.4 top ZP bot OUT}
        Cc_p2       {kind cmim w 22.4 l 22.4 top ZP bot OUT}
        Cc_p3       {kind cmim w 22.4 l 22.4 top ZP bot OUT}
        Cc_p4       {kind cmim w 22.4 l 22.4 top ZP bot OUT}
        Cc_n1       {kind cmim w 22.4 l 22.4 top ZN bot OUT}
        Cc_n2       {kind cmim w 22.4 l 22.4 top ZN bot OUT}
        Cc_n3       {kind cmim w 22.4 l 22.4 top ZN bot OUT}
        Cc_n4       {kind cmim w 22.4 l 22.4 top ZN bot OUT}
    }

    # floorplan: capacitor array rows (top first), then device columns {pmos nmos}
    set cap_rows {{Cc_p1 Cc_n1 Cc_n2 Cc_p2} {Cc_n3 Cc_p3 Cc_p4 Cc_n4}}
    set columns {
        {{} Rz_p} {{} Rz_n} {Mfloat_p Mfloat_n} {Mclamp_p {}} {{} Mclamp_n} {Mout_p Mout_n}
        {Mrepn_src Mrepn_float} {{} Mrepn_out} {Mrepp_out Mrepp_src} {Mrepp_float {}} {{} Rrepp}
    }
    # exit side of each device terminal into the gap on its left or right
    set exits {
        Rz_p {r2 L r1 R} Rz_n {r2 L r1 R}
        Mfloat_p {d L s R g R} Mfloat_n {s L d R g R}
        Mout_p {g L d R} Mout_n {g L d R}
        Mrepn_src {d L g R} Mrepn_float {d L g L s R} Mrepn_out {d L g L}
        Mrepp_out {d R g R} Mrepp_src {g L d R s R} Mrepp_float {s L d R g R}
        Rrepp {r1 L}
        Mclamp_p {g L d R} Mclamp_n {d L g R}
    }
    set tracks {SP OUT ZN ZP GN GP VBPF VBNF}
    set cap_channel_a {ZP ZN}
    set cap_channel_c {ZN ZP}
    set bottom_pins {VBP1 VBN1 REFOK NOREF}
    set wide {OUT 1.0}

    set pitch 2.4
    set track_w 1.0
    set out_w 2.0
    set lane_w 0.3
    set lane_sp 0.5
    set gap_margin 0.6

    # generate cells
    set info [dict create]
    dict for {name dev} $devices {
        set w [dict get $dev w]
        set l [dict get $dev l]
        switch [dict get $dev kind] {
            pmos {
                set cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l $l nf [dict get $dev nf] \
                    guard 1 conn_gates 1 viasrc 80 viadrn 80]
                set labels {B D0 S1 D S G}
            }
            nmos {
                set cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w $w l $l nf [dict get $dev nf] \
                    guard 1 conn_gates 1 viasrc 80 viadrn 80]
                set labels {B D0 S1 D S G}
            }
            rppd {
                set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0]
                set labels {B R1 R2}
            }
            cmim {
                set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
                set labels {}
            }
        }
        set p [ab::probe $cell $labels]
        if {[dict exists $p D]} {
            dict set p D0 [dict get $p D]
            dict set p S1 [dict get $p S]
        }
        dict set p cell $cell
        lassign [dict get $p bbox] x1 y1 x2 y2
        dict set p width [expr {$x2 - $x1}]
        dict set p height [expr {$y2 - $y1}]
        dict set info $name $p
    }

    if {[lsearch [cellname list allcells] lna_ab] >= 0} {
        load lna_ab
        select top cell
        select clear
        select area
        delete
    }
    load lna_ab
    set ab::shapes {}
    set ab::cuts {}

    # terminal list per gap
    set ncol [llength $columns]
    set gap_nets [dict create]
    for {set g 0} {$g <= $ncol} {incr g} {dict set gap_nets $g {}}
    set net_gaps [dict create]
    set col 0
    foreach column $columns {
        foreach name $column {
            if {$name eq ""} continue
            dict for {term side} [dict get $exits $name] {
                set net [dict get $devices $name $term]
                set g [expr {$side eq "L" ? $col : $col + 1}]
                set from [expr {$side eq "L" ? "right" : "left"}]
                dict lappend gap_nets $g [list $net $from]
                dict lappend net_gaps $net $g
            }
        }
        incr col
    }

    # lane order: nets from the left device, shared, then from the right device
    set lanes [dict create]
    set gap_width [dict create]
    for {set g 0} {$g <= $ncol} {incr g} {
        set sides [dict create]
        foreach item [dict get $gap_nets $g] {
            lassign $item net from
            if {![dict exists $sides $net]} {dict set sides $net {}}
            if {[lsearch [dict get $sides $net] $from] < 0} {dict lappend sides $net $from}
        }
        set order {}
        foreach want {{left} {left right} {right}} {
            dict for {net s} $sides {
                if {[lsort $s] eq [lsort $want]} {lappend order $net}
            }
        }
        set x $gap_margin
        set placed {}
        foreach net $order {
            set lw [expr {[dict exists $wide $net] ? [dict get $wide $net] : $lane_w}]
            lappend placed $net [list [expr {$x + $lw/2.0}] $lw]
            set x [expr {$x + $lw + $lane_sp}]
        }
        dict set lanes $g $placed
        dict set gap_width $g [expr {max(1.6, $x - $lane_sp + $gap_margin)}]
    }

    # capacitor array size
    set cap_w 0
    set cap_h 0
    foreach row $cap_rows {
        foreach c $row {
            set cap_w [expr {max($cap_w, [dict get $info $c width])}]
            set cap_h [expr {max($cap_h, [dict get $info $c height])}]
        }
    }
    set cap_gap 2.0
    set edge_margin 1.2
    set chan_a [expr {2*$edge_margin + [llength $cap_channel_a]*$pitch}]
    set chan_c [expr {2*$edge_margin + [llength $cap_channel_c]*$pitch}]
    set chan_b_nets {}
    foreach t $tracks {
        if {$t in {ZN ZP GN GP}} {lappend chan_b_nets $t}
    }
    set chan_b [expr {2*$edge_margin + [llength $chan_b_nets]*$pitch}]
    set ncap [llength [lindex $cap_rows 0]]
    set array_h [expr {$chan_c + $cap_h + $chan_b + $cap_h + $chan_a}]

    # column x positions
    set trunk_zp 2.0
    set trunk_zn 3.25
    set trunk_w 0.5
    set cap_x0 4.5
    set cap_x1 [expr {$cap_x0 + $ncap*$cap_w + ($ncap - 1)*$cap_gap}]
    set dev_x0 [expr {$cap_x1 + 1.0}]
    set x $dev_x0
    set gap_x [dict create]
    set col_cx {}
    for {set c 0} {$c < $ncol} {incr c} {
        dict set gap_x $c $x
        set x [expr {$x + [dict get $gap_width $c]}]
        set cw 0
        foreach name [lindex $columns $c] {
            if {$name ne ""} {set cw [expr {max($cw, [dict get $info $name width])}]}
        }
        lappend col_cx [expr {$x + $cw/2.0}]
        set x [expr {$x + $cw}]
    }
    dict set gap_x $ncol $x
    set width [ab::snap [expr {$x + [dict get $gap_width $ncol]}]]

    # row heights; a device taller than twice the others stands alone
    set hn 0
    set hp 0
    set tall {}
    foreach column $columns {
        lassign $column pdev ndev
        if {$pdev ne ""} {set hp [expr {max($hp, [dict get $info $pdev height])}]}
        if {$ndev ne ""} {lappend tall $ndev}
    }
    set heights {}
    foreach n $tall {lappend heights [dict get $info $n height]}
    set hmed [lindex [lsort -real $heights] [expr {[llength $heights]/2}]]
    set tall_devs {}
    foreach n $tall {
        set h [dict get $info $n height]
        if {$h > 2.0*$hmed} {lappend tall_devs $n} else {set hn [expr {max($hn, $h)}]}
    }

    # vertical plan
    set pin_top 2.5
    set rail_bottom 3.2
    set y_nb 7.2
    set ntr [llength $tracks]
    set slack 0.0
    for {set pass 0} {$pass < 2} {incr pass} {
        set y_t0 [expr {$y_nb + $hn + 1.8 + $slack}]
        set track_y [dict create]
        set i 0
        foreach t $tracks {
            dict set track_y $t [expr {$y_t0 + $i*$pitch}]
            incr i
        }
        set y_pt [expr {$y_t0 + ($ntr - 1)*$pitch + 1.8 + $hp}]
        foreach n $tall_devs {
            set y_pt [expr {max($y_pt, $y_nb + [dict get $info $n height] + 0.3)}]
        }
        set ref [lindex $chan_b_nets 0]
        set cap_local [expr {$chan_c + $cap_h + $edge_margin + 0.5*$pitch}]
        set dy [expr {[dict get $track_y $ref] - $cap_local}]
        if {$dy >= 0} break
        set slack [expr {-$dy}]
    }
    set height [ab::snap [expr {max($y_pt + 3.5, $dy + $array_h)}]]

    # capacitor array
    set row1_cy [expr {$dy + $chan_c + $cap_h + $chan_b + $cap_h/2.0}]
    set row2_cy [expr {$dy + $chan_c + $cap_h/2.0}]
    set cha_y {}
    set i 0
    foreach t $cap_channel_a {
        dict set cha_y $t [expr {$row1_cy + $cap_h/2.0 + $edge_margin + ($i + 0.5)*$pitch}]
        incr i
    }
    set chc_y {}
    set i 0
    foreach t $cap_channel_c {
        dict set chc_y $t [expr {$dy + $edge_margin + ($i + 0.5)*$pitch}]
        incr i
    }
    set cha_xmax {}
    set chc_xmax {}
    set bus_y [expr {([dict get $track_y ZN] + [dict get $track_y ZP])/2.0}]
    set bus_w 2.0
    set bus_x0 $dev_x0
    set r 0
    foreach row $cap_rows cy [list $row1_cy $row2_cy] {
        set j 0
        foreach c $row {
            set cx [expr {$cap_x0 + $cap_w/2.0 + $j*($cap_w + $cap_gap)}]
            box values 0 0 0 0
            getcell [dict get $info $c cell] child 0 0 parent [ab::snap $cx]um [ab::snap $cy]um
            identify X$c
            set top [dict get $devices $c top]
            set bot [dict get $devices $c bot]
            set half [expr {[dict get $info $c height]/2.0}]

            # top plate up or down through TopMetal1
            if {$r == 0} {
                set ty [dict get $cha_y $top]
                set ystart [expr {$cy + $half - 3.0}]
                set yend [expr {$ty + 1.0}]
                dict set cha_xmax $top $cx
            } else {
                set ty [dict get $chc_y $top]
                set ystart [expr {$cy - $half + 3.0}]
                set yend [expr {$ty - 1.0}]
                dict set chc_xmax $top $cx
            }
            ab::rect metal6 [expr {$cx - 1.0}] $ystart [expr {$cx + 1.0}] $yend
            ab::cutat via5 $cx $ty 1.0 1.0 0.2
            ab::cutat via4 $cx $ty 0.7 0.7 0.1
            ab::cutat via3 $cx $ty 0.7 0.7 0.1

            # bottom plate onto the output bus in the middle channel
            if {$r == 0} {
                set bx [expr {$cx - 6.0}]
                set ystart [expr {$cy - $half + 0.5}]
                set yend [expr {$bus_y - $bus_w/2.0}]
            } else {
                set bx [expr {$cx + 6.0}]
                set ystart [expr {$cy + $half - 0.5}]
                set yend [expr {$bus_y + $bus_w/2.0}]
            }
            ab::rect metal5 [expr {$bx - 1.0}] $ystart [expr {$bx + 1.0}] $yend
            set bus_x0 [expr {min($bus_x0, $bx - 1.0)}]
            incr j
        }
        incr r
    }

    # output bus down to the OUT track
    set drop_x [expr {$dev_x0 + 1.0}]
    set out_y [dict get $track_y OUT]
    ab::rect metal5 $bus_x0 [expr {$bus_y - $bus_w/2.0}] [expr {$drop_x + 1.0}] [expr {$bus_y + $bus_w/2.0}]
    ab::rect metal5 [expr {$drop_x - 1.0}] [expr {$out_y - 1.0}] [expr {$drop_x + 1.0}] $bus_y
    ab::cutat via4 $drop_x $out_y 1.4 1.4 0.1
    ab::cutat via3 $drop_x $out_y 1.4 1.4 0.1

    # top plate trunks at the left edge
    foreach net {ZP ZN} tx [list $trunk_zp $trunk_zn] {
        set ya [dict get $cha_y $net]
        set yc [dict get $chc_y $net]
        ab::rect metal2 [expr {$tx - $trunk_w/2.0}] [expr {$yc - $track_w/2.0}] [expr {$tx + $trunk_w/2.0}] [expr {$ya + $track_w/2.0}]
        foreach y [list $ya $yc [dict get $track_y $net]] {
            ab::cut via2 [expr {$tx - $trunk_w/2.0 + 0.05}] [expr {$y - $track_w/2.0 + 0.05}] \
                [expr {$tx + $trunk_w/2.0 - 0.05}] [expr {$y + $track_w/2.0 - 0.05}] 0
        }
        ab::rect metal3 [expr {$tx - $trunk_w/2.0}] [expr {$ya - $track_w/2.0}] [expr {[dict get $cha_xmax $net] + 0.7}] [expr {$ya + $track_w/2.0}]
        ab::rect metal3 [expr {$tx - $trunk_w/2.0}] [expr {$yc - $track_w/2.0}] [expr {[dict get $chc_xmax $net] + 0.7}] [expr {$yc + $track_w/2.0}]
    }
    set pins [dict create]
    foreach net {GP GN} {
        set y [dict get $track_y $net]
        dict set pins $net [list left 0 [expr {$y - $track_w/2.0}] $trunk_zp [expr {$y + $track_w/2.0}]]
    }

    # devices and their terminal stubs
    set attach [dict create]
    set col 0
    foreach column $columns {
        lassign $column pdev ndev
        set cx [lindex $col_cx $col]
        foreach name [list $pdev $ndev] row {p n} {
            if {$name eq ""} continue
            set d [dict get $devices $name]
            set p [dict get $info $name]
            lassign [dict get $p bbox] bx1 by1 bx2 by2
            if {$row eq "p"} {
                set cy [expr {$y_pt - $by2}]
            } else {
                set cy [expr {$y_nb - $by1}]
            }
            box values 0 0 0 0
            getcell [dict get $p cell] child 0 0 parent [ab::snap $cx]um [ab::snap $cy]um
            identify X$name
            set left [expr {$cx + $bx1}]
            set right [expr {$cx + $bx2}]

            # ring ties: at the corners onto the rail, or to the source strap for a well of its own
            set ring [lindex [dict get $p B] 1]
            set off [expr {$ring - $by1}]
            set rail [expr {$row eq "p" ? "VDD" : "VSS"}]
            set sgn [expr {$row eq "p" ? 1.0 : -1.0}]
            set ry [expr {$cy - $sgn*$ring}]
            set side_x [dict create L [expr {$cx + $bx1 + $off}] R [expr {$cx + $bx2 - $off}]]
            set own_well [expr {[dict get $d b] ne $rail}]
            if {!$own_well} {
                dict for {side x} $side_x {
                    set y2 [expr {$ry + $sgn*0.6}]
                    ab::cutat via1 $x $ry 0.2 0.2
                    ab::rect metal2 [expr {$x - 0.15}] [expr {min($ry, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($ry, $y2) + 0.15}]
                    ab::cutat via2 $x $y2 0.2 0.2
                }
            }

            set terms [dict create]
            if {[dict get $d kind] eq "rppd"} {
                set hw [expr {[dict get $d w]/2.0 - 0.25}]
                foreach t {r1 r2} lab {R1 R2} {
                    set ly [lindex [dict get $p $lab] 1]
                    set ty [expr {$cy + $ly - ($ly > 0 ? 0.04 : -0.04)}]
                    ab::cut via2 [expr {$cx - $hw}] [expr {$ty - 0.1}] [expr {$cx + $hw}] [expr {$ty + 0.1}]
                    dict set terms $t [list $ty [expr {$cx - $hw}] [expr {$cx + $hw}] 0.4]
                }
            } else {
                set nf [dict get $d nf]
                lassign [dict get $p D0] x0 yc
                set colp [expr {[lindex [dict get $p S1] 0] - $x0}]
                set xs {}
                for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$cx + $x0 + $k*$colp}]}
                set w [dict get $d w]
                set ys [expr {$cy + $yc + $sgn*0.2*$w}]
                set yd [expr {$cy + $yc - $sgn*0.2*$w}]
                foreach t {d s} ty [list $yd $ys] parity {0 1} {
                    set net [dict get $d $t]
                    set sw [expr {$net eq "OUT" ? 1.0 : 0.5}]
                    set cxs {}
                    for {set k $parity} {$k <= $nf} {incr k 2} {
                        lappend cxs [lindex $xs $k]
                        ab::cut via2 [expr {[lindex $xs $k] - 0.1}] [expr {$ty - $sw/2.0 + 0.1}] \
                            [expr {[lindex $xs $k] + 0.1}] [expr {$ty + $sw/2.0 - 0.1}]
                    }
                    set xa [expr {[lindex $cxs 0] - 0.15}]
                    set xb [expr {[lindex $cxs end] + 0.15}]
                    if {$net in {VDD VSS}} {
                        set xa [expr {[lindex $xs 0] - 0.15}]
                        set xb [expr {[lindex $xs end] + 0.15}]
                        if {$row eq "p"} {
                            ab::rect metal3 $xa [expr {$ty - $sw/2.0}] $xb [expr {$ry + 0.2}]
                        } else {
                            ab::rect metal3 $xa [expr {$ty + $sw/2.0}] $xb [expr {$ry - 0.2}]
                        }
                    } else {
                        dict set terms $t [list $ty $xa $xb $sw]
                    }
                }
                set gy [expr {$cy + $yc - $sgn*abs([lindex [dict get $p G] 1] - $yc)}]
                if {$own_well} {
                    if {[dict get $d b] ne [dict get $d s]} {error "$name: body must be its source or a rail"}
                    set x [dict get $side_x [dict get $exits $name s]]
                    set y1 [expr {$ys - $sgn*0.6}]
                    ab::cutat via1 $x $y1 0.2 0.2
                    ab::rect metal2 [expr {$x - 0.15}] [expr {min($ys, $y1) - 0.15}] [expr {$x + 0.15}] [expr {max($ys, $y1) + 0.15}]
                    ab::cutat via2 $x $ys 0.2 0.2
                }
                set gx {}
                for {set k 0} {$k < $nf} {incr k} {lappend gx [expr {($x0 + ($k + 0.5)*$colp) + $cx}]}
                dict set terms g [list $gy [lindex $gx 0] [lindex $gx end] 0.4 gate]
            }

            # supply ends of resistors fall straight onto the rail
            dict for {t term} $terms {
                set net [dict get $d $t]
                lassign $term ty xa xb sw kind
                if {$net in {VDD VSS}} {
                    ab::rect metal3 $xa [expr {$ty + $sw/2.0}] $xb [expr {$ry - 0.2}]
                    continue
                }
                set side [dict get $exits $name $t]
                set g [expr {$side eq "L" ? $col : $col + 1}]
                lassign [dict get $lanes $g $net] lx lw
                set lx [expr {[dict get $gap_x $g] + $lx}]
                if {$kind eq "gate"} {
                    set vx [expr {$side eq "L" ? $xa : $xb}]
                    ab::cutat via2 $vx $ty 0.2 0.2
                    set xa $vx
                    set xb $vx
                }
                if {$side eq "L"} {
                    ab::rect metal3 [expr {$lx - $lw/2.0}] [expr {$ty - $sw/2.0}] $xb [expr {$ty + $sw/2.0}]
                } else {
                    ab::rect metal3 $xa [expr {$ty - $sw/2.0}] [expr {$lx + $lw/2.0}] [expr {$ty + $sw/2.0}]
                }
                dict lappend attach "$g $net" [list $ty $sw]
            }
        }
        incr col
    }

    # tracks, lanes and pins
    set track_x [dict create]
    dict for {g placed} $lanes {
        dict for {net lane} $placed {
            lassign $lane lx lw
            set lx [expr {[dict get $gap_x $g] + $lx}]
            set pts [dict get $attach "$g $net"]
            if {$net in $tracks} {
                set tw [expr {$net eq "OUT" ? $out_w : $track_w}]
                set ty [dict get $track_y $net]
                lappend pts [list $ty $tw]
                ab::cut via2 [expr {$lx - $lw/2.0 + 0.05}] [expr {$ty - $tw/2.0 + 0.05}] \
                    [expr {$lx + $lw/2.0 - 0.05}] [expr {$ty + $tw/2.0 - 0.05}] 0
                dict lappend track_x $net [expr {$lx - $lw/2.0}] [expr {$lx + $lw/2.0}]
            }
            if {$net in $bottom_pins} {
                lappend pts [list [expr {$pin_top/2.0}] 1.0]
                ab::rect metal3 [expr {$lx - 0.5}] 0 [expr {$lx + 0.5}] $pin_top
                dict set pins $net [list bottom [expr {$lx - 0.5}] 0 [expr {$lx + 0.5}] $pin_top]
            }
            set lo 1e9
            set hi -1e9
            foreach pt $pts {
                lassign $pt y sw
                set lo [expr {min($lo, $y - $sw/2.0)}]
                set hi [expr {max($hi, $y + $sw/2.0)}]
                if {$sw < 0.9} {
                    ab::cut via2 [expr {$lx - $lw/2.0 + 0.05}] [expr {$y - $sw/2.0 + 0.05}] \
                        [expr {$lx + $lw/2.0 - 0.05}] [expr {$y + $sw/2.0 - 0.05}] 0
                } elseif {$net ni $tracks || abs($y - [dict get $track_y $net]) > 0.01} {
                    ab::cut via2 [expr {$lx - $lw/2.0 + 0.05}] [expr {$y - 0.45}] \
                        [expr {$lx + $lw/2.0 - 0.05}] [expr {$y + 0.45}] 0
                }
            }
            ab::rect metal2 [expr {$lx - $lw/2.0}] $lo [expr {$lx + $lw/2.0}] $hi
        }
    }
    dict for {net xs} $track_x {
        set xs [lsort -real $xs]
        set xa [lindex $xs 0]
        set xb [lindex $xs end]
        if {$net in {GP GN}} {set xa 0}
        if {$net in {ZP ZN}} {
            set xa [expr {($net eq "ZP" ? $trunk_zp : $trunk_zn) - $trunk_w/2.0}]
        }
        if {$net eq "OUT"} {set xa [expr {$drop_x - 1.0}]}
        set tw [expr {$net eq "OUT" ? $out_w : $track_w}]
        if {$net eq "OUT"} {
            set xb $width
            dict set pins OUT [list right [expr {$width - 3.0}] [expr {[dict get $track_y OUT] - $tw/2.0}] $width [expr {[dict get $track_y OUT] + $tw/2.0}]]
        }
        set ty [dict get $track_y $net]
        ab::rect metal3 $xa [expr {$ty - $tw/2.0}] $xb [expr {$ty + $tw/2.0}]
    }

    # supply rails
    ab::rect metal3 $dev_x0 $rail_bottom $width [expr {$y_nb + 0.65}]
    ab::rect metal3 [expr {$dev_x0 + 0.5}] 0 [expr {$dev_x0 + 5.0}] $rail_bottom
    dict set pins VSS [list bottom [expr {$dev_x0 + 0.5}] 0 [expr {$dev_x0 + 5.0}] $rail_bottom]
    set p_ring 1e9
    foreach column $columns {
        set name [lindex $column 0]
        if {$name eq ""} continue
        set p [dict get $info $name]
        set ring [lindex [dict get $p B] 1]
        lassign [dict get $p bbox] bx1 by1 bx2 by2
        set p_ring [expr {min($p_ring, $y_pt - $by2 - $ring - 0.2)}]
    }
    ab::rect metal3 $dev_x0 $p_ring $width $height
    set vx [expr {($dev_x0 + $width)/2.0}]
    dict set pins VDD [list top [expr {$vx - 2.5}] [expr {$height - 2.0}] [expr {$vx + 2.5}] $height]

    ab::flush

    # pin labels
    set result [dict create]
    dict for {net pin} $pins {
        lassign $pin side x1 y1 x2 y2
        ab::setbox $x1 $y1 $x2 $y2
        label $net c metal3
        port make
        dict set result $net [list $side [ab::snap [expr {($x1 + $x2)/2.0}]] [ab::snap [expr {($y1 + $y2)/2.0}]]]
    }
    select top cell
    return $result
}

proc bias_um {v} {
    return [format %.3fum [expr {round($v / 0.005) * 0.005}]]
}

# snap the corner and the size apart, so that a 0.2 um via stays 0.2 um
proc bias_rect {layer x1 y1 x2 y2} {
    set box {}
    foreach {a b} [list $x1 $x2 $y1 $y2] {
        set low [expr {round(min($a, $b) / 0.005)}]
        lappend box $low [expr {$low + round(abs($b - $a) / 0.005)}]
    }
    lassign $box left right bottom top
    box values [format %.3fum [expr {$left * 0.005}]] [format %.3fum [expr {$bottom * 0.005}]] \
        [format %.3fum [expr {$right * 0.005}]] [format %.3fum [expr {$top * 0.005}]]
    paint $layer
}

# via of 0.2 um with both metals 0.05 um larger
proc bias_via {cut below above x y} {
    bias_rect $below [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    bias_rect $above [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    bias_rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# findlabel leaves the box alone when the label is missing
proc bias_label_xy {name} {
    box values -999um -999um -999um -999um
    catch {findlabel $name}
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -999 && $y1 == -999} {return {}}
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc draw_bias {{changes {}}} {
    # device table, row order left to right
    set devices {
        Mcasp_diode   {kind sg13_hv_pmos w 2.75 l 1  nf 2 d VBP2  g VBP2  s PV   b VDDB}
        Mdiode_cas    {kind sg13_hv_pmos w 3.2 l 0.5 nf 12 d VBP1  g VBP2  s PA   b VDDB}
        Mdiode        {kind sg13_hv_pmos w 5   l 1   nf 4 d PA    g VBP1  s VDDB b VDDB}
        Mcasn_src     {kind sg13_hv_pmos w 5   l 1   nf 4 d PB    g VBP1  s VDDB b VDDB}
        Mcasn_src_cas {kind sg13_hv_pmos w 3.2 l 0.5 nf 12 d VBN2  g VBP2  s PB   b VDDB}
        Mbp1_off      {kind sg13_hv_pmos w 0.5 l 20  nf 1 d VBP1  g REFOK s VDDB b VDDB}
        Mpullup       {kind sg13_hv_pmos w 0.5 l 20  nf 1 d START g VSS   s VDDB b VDDB}
        Mrdy_p        {kind sg13_hv_pmos w 2   l 0.5 nf 1 d RDY   g START s VDDB b VDDB}
        Miref_pu      {kind sg13_hv_pmos w 0.5 l 20  nf 1 d NOREF g VSS   s VDDB b VDDB}
        Mrefok_p      {kind sg13_hv_pmos w 1   l 0.5 nf 1 d REFOK g NOREF s VDDB b VDDB}
        Mhold_rdy_p   {kind sg13_hv_pmos w 2   l 0.5 nf 1 d HOLD  g RDY   s VDDB b VDDB}
        Mhold_p       {kind sg13_hv_pmos w 2   l 0.5 nf 1 d HOLD  g NDET  s VDDB b VDDB}
        Mdet_inv_p    {kind sg13_hv_pmos w 0.5 l 2   nf 1 d NDET  g DET   s VDDB b VDDB}
        Mdet_hys      {kind sg13_hv_pmos w 0.5 l 60  nf 1 d DET   g NDET  s VDDB b VDDB}
        Mdet_pu       {kind sg13_hv_pmos w 0.5 l 20  nf 1 d DET   g VSS   s VDDB b VDDB}
        Mdet_p        {kind sg13_hv_pmos w 4   l 2   nf 1 d DC    g DC    s VDDB b VDDB}
        Mdet_p2       {kind sg13_hv_pmos w 4   l 2   nf 1 d DA    g DA    s DC   b DC   space 4.0}
        Mdet_n        {kind sg13_hv_nmos w 4   l 2   nf 1 d DA    g DA    s VSS  b VSS}
        Mdet_sw       {kind sg13_hv_nmos w 4.75 l 2  nf 2 d DET   g DA    s VSS  b VSS}
        Mdet_inv_n    {kind sg13_hv_nmos w 1   l 0.5 nf 1 d NDET  g DET   s VSS  b VSS}
        Mhold_n       {kind sg13_hv_nmos w 2   l 1   nf 1 d HOLD  g NDET  s HN   b VSS}
        Mhold_rdy_n   {kind sg13_hv_nmos w 2   l 1   nf 1 d HN    g RDY   s VSS  b VSS}
        Mrdy_n        {kind sg13_hv_nmos w 1   l 0.5 nf 1 d RDY   g START s VSS  b VSS}
        Mrefok_n      {kind sg13_hv_nmos w 0.5 l 0.5 nf 1 d REFOK g NOREF s VSS  b VSS}
        Miref_det     {kind sg13_hv_nmos w 4   l 1   nf 1 d NOREF g IREF  s VSS  b VSS}
        Mstart_en     {kind sg13_hv_nmos w 2   l 0.5 nf 1 d SST   g REFOK s VSS  b VSS}
        Mstart        {kind sg13_hv_nmos w 1   l 2   nf 1 d VBP1  g START s SST  b VSS}
        Msense_cas    {kind sg13_hv_nmos w 2   l 1   nf 1 d START g VBN2  s DM   b VSS}
        Msense        {kind sg13_hv_nmos w 3   l 1   nf 2 d DM    g IREF  s SD   b VSS}
        Mcasp_sink    {kind sg13_hv_nmos w 4   l 1   nf 6 d VBP2  g IREF  s SNP  b VSS}
        Mloop         {kind sg13_hv_nmos w 4   l 1   nf 6 d NA    g IREF  s SNA  b VSS}
        Mref          {kind sg13_hv_nmos w 4   l 1   nf 3 d IREF  g IREF  s SREF b VSS}
        Mloop_cas     {kind sg13_hv_nmos w 4.8 l 0.5 nf 4 d VBP1  g VBN2  s NA   b VSS}
        Mcasn_diode   {kind sg13_hv_nmos w 2.3 l 1   nf 1 d VBN2  g VBN2  s SV   b VSS}
        Rsense        {kind rppd w 1 l 57   nf 12 p SD   n VSS b VSS}
        Rcasp_sink    {kind rppd w 1 l 14.25 nf 4 p SNP  n VSS b VSS}
        Rloop         {kind rppd w 1 l 14.25 nf 4 p SNA  n VSS b VSS}
        Rref          {kind rppd w 1 l 28.5 nf 6  p SREF n VSS b VSS}
        Rcasn         {kind rppd w 1 l 14   nf 4  p SV   n VSS b VSS}
        Rcasp         {kind rppd w 1 l 6    nf 2  p VDDB n PV  b VSS}
    }
    dict for {name change} $changes {
        dict set devices $name [dict merge [dict get $devices $name] $change]
    }

    # channel tracks, bottom up; nets on one track must not overlap
    set top_tracks {{PA PB DA NA DM} {HN SST} START RDY IREF VBN2 VBP2 VBP1 HOLD NDET DET NOREF REFOK}
    set bottom_tracks {VSS VDDB PV SV {DC SD} SNP SNA SREF}
    set wide {VSS 2.0 VDDB 2.0}

    # pins: side, net, stub width
    set top_pins {IREF 1 VBP1 1 VBP2 1 VBN2 1 HOLD 1 REFOK 1 NOREF 1}
    set bottom_pins {IREF 1 RDY 1 VDDB 4 VSS 4}

    set track_w 0.5
    set track_gap 0.5
    set stub_h 2.0
    set stub_gap 2.0
    set riser_off 0.6
    set clearance 1.5

    # generate cells
    load lna_bias
    set geom [dict create]
    dict for {name dev} $devices {
        set kind [dict get $dev kind]
        set w [dict get $dev w]
        set l [dict get $dev l]
        set nf [dict get $dev nf]
        if {$kind eq "rppd"} {
            if {$nf % 2} {error "$name: rppd needs an even segment count"}
            set seg [expr {round(double($l) / $nf / 0.005) * 0.005}]
            set cell [magic::gencell_makecell sg13g2::rppd w $w l $seg nx $nf bar 0]
        } else {
            if {$nf > 1 && $w < 1.5} {error "$name: fingers under 1.5 um leave no room for two straps"}
            # a single finger under 1 um wide gets its gate bar 0.185 um from the
            # drain and source metal2; it needs no bar, so its gate contacts stay apart
            set bar [expr {$nf > 1 || $w >= 1.0}]
            set cell [magic::gencell_makecell sg13g2::$kind w $w l $l nf $nf \
                guard 1 conn_gates $bar viasrc 80 viadrn 80]
            dict set devices $name bar $bar
        }
        set g [dict create cell $cell bbox [cellname property $cell FIXED_BBOX]]
        load $cell
        if {$kind eq "rppd"} {
            set bars {}
            for {set i 0} {$i < $nf} {incr i} {
                set top [bias_label_xy R1_$i]
                set bottom [bias_label_xy R2_$i]
                if {$top eq ""} {
                    set top [bias_label_xy R1]
                    set bottom [bias_label_xy R2]
                }
                lappend bars [list {*}$top {*}$bottom]
            }
            dict set g bars $bars
        } else {
            set d [bias_label_xy D0]
            set s [bias_label_xy S1]
            if {$d eq ""} {
                set d [bias_label_xy D]
                set s [bias_label_xy S]
            }
            dict set g x0 [lindex $d 0]
            dict set g pitch [expr {[lindex $s 0] - [lindex $d 0]}]
            dict set g gate_y [lindex [bias_label_xy G] 1]
        }
        dict set geom $name $g
        load lna_bias
    }

    # pin columns at the left end
    set x 0.0
    set columns [dict create]
    foreach {net width} [concat $top_pins $bottom_pins] {
        if {[dict exists $columns $net]} continue
        dict set columns $net [list [expr {$x + $width / 2.0}] $width]
        set x [expr {$x + $width + $stub_gap}]
    }

    # bottom channel
    set y [expr {$stub_h + $track_gap}]
    set track_y [dict create]
    foreach entry $bottom_tracks {
        set width $track_w
        foreach net $entry {
            if {[dict exists $wide $net]} {set width [dict get $wide $net]}
        }
        foreach net $entry {
            dict set track_y bottom,$net [list [expr {$y + $width / 2.0}] $width]
        }
        set y [expr {$y + $width + $track_gap}]
    }
    set row_y [expr {$y + $clearance}]

    # row placement, gaps between rings
    set x [expr {$x + $riser_off + 0.5}]
    set row_h 0
    set previous ""
    set place [dict create]
    dict for {name dev} $devices {
        set kind [dict get $dev kind]
        lassign [dict get $geom $name bbox] bx1 by1 bx2 by2
        if {$previous eq ""} {
        } elseif {$kind ne $previous && "sg13_hv_pmos" in [list $kind $previous]} {
            set x [expr {$x + 4.0}]
        } elseif {$kind ne $previous} {
            set x [expr {$x + 3.0}]
        } elseif {$kind eq "rppd"} {
            set x [expr {$x + 2.0}]
        } else {
            set x [expr {$x + 2.4}]
        }
        # a well of its own keeps its distance from the shared one
        if {[dict exists $dev space]} {
            set x [expr {$x + [dict get $dev space] - 2.4}]
        }
        set cx [expr {round(($x - $bx1) / 0.005) * 0.005}]
        set cy [expr {round(($row_y - $by1) / 0.005) * 0.005}]
        box values 0 0 0 0
        getcell [dict get $geom $name cell] child 0 0 parent [bias_um $cx] [bias_um $cy]
        identify $name
        dict set place $name [list $cx $cy]
        set x [expr {$cx + $bx2}]
        set row_h [expr {max($row_h, $by2 - $by1)}]
        set previous $kind
    }

    # top channel
    set y [expr {$row_y + $row_h + $clearance}]
    foreach entry $top_tracks {
        foreach net $entry {
            dict set track_y top,$net [list [expr {$y + $track_w / 2.0}] $track_w]
        }
        set y [expr {$y + $track_w + $track_gap}]
    }
    set height [expr {$y + $stub_h}]

    # risers: net, x, start y, start kind
    set risers {}
    dict for {name dev} $devices {
        lassign [dict get $place $name] cx cy
        lassign [dict get $geom $name bbox] bx1 by1 bx2 by2
        set kind [dict get $dev kind]
        set b [dict get $dev b]
        set up [dict exists $track_y top,$b]
        set tie_x [expr {$cx + $bx1 + 0.1}]
        set tie_y [expr {$up ? $cy + $by2 : $cy + $by1}]
        lappend risers [list $b $tie_x $tie_y tie]
        if {$kind eq "rppd"} {
            set bars [dict get $geom $name bars]
            set n [llength $bars]
            for {set i 0} {$i < $n - 1} {incr i} {
                set j [expr {$i % 2 ? 3 : 1}]
                set y1 [expr {$cy + [lindex $bars $i $j]}]
                bias_rect metal2 [expr {$cx + [lindex $bars $i [expr {$j - 1}]]}] [expr {$y1 - 0.12}] \
                    [expr {$cx + [lindex $bars [expr {$i + 1}] [expr {$j - 1}]]}] [expr {$y1 + 0.12}]
            }
            lappend risers [list [dict get $dev p] [expr {$cx + [lindex $bars 0 2]}] \
                [expr {$cy + [lindex $bars 0 3]}] pad]
            lappend risers [list [dict get $dev n] [expr {$cx + [lindex $bars end 2]}] \
                [expr {$cy + [lindex $bars end 3]}] pad]
            continue
        }
        set nf [dict get $dev nf]
        set w [dict get $dev w]
        set x0 [dict get $geom $name x0]
        set pitch [dict get $geom $name pitch]
        set gate_y [dict get $geom $name gate_y]
        set g [dict get $dev g]
        set gy [expr {[dict exists $track_y top,$g] ? $cy + $gate_y : $cy - $gate_y}]
        set gx [expr {$cx + $x0 + ($nf / 2 + 0.5) * $pitch}]
        lappend risers [list $g $gx $gy pad]
        if {![dict get $dev bar]} {
            foreach side {1 -1} {
                set py [expr {$cy + $side * $gate_y}]
                bias_rect metal2 [expr {$gx - 0.15}] [expr {$py - 0.145 * $side}] \
                    [expr {$gx + 0.15}] [expr {$py + 0.355 * $side}]
            }
        }

        # source and drain straps, metal2 for one finger, metal3 across several
        set strap_dy [expr {$nf > 1 ? round(0.25 * $w / 0.005) * 0.005 : 0.0}]
        foreach term {d s} first {0 1} side {-1 1} dy [list $strap_dy [expr {-$strap_dy}]] {
            set sy [expr {$cy + $dy}]
            set rx [expr {$side < 0 ? $cx + $bx1 - $riser_off : $cx + $bx2 + $riser_off}]
            if {$nf == 1} {
                set sx [expr {$cx + $x0 + $first * $pitch}]
                bias_rect metal2 [expr {$sx - 0.1 * $side}] [expr {$sy - 0.15}] [expr {$rx + 0.15 * $side}] [expr {$sy + 0.15}]
                lappend risers [list [dict get $dev $term] $rx $sy pad]
                continue
            }
            set xs {}
            for {set i $first} {$i <= $nf} {incr i 2} {
                set sx [expr {$cx + $x0 + $i * $pitch}]
                lappend xs $sx
                bias_rect via2 [expr {$sx - 0.1}] [expr {$sy - 0.1}] [expr {$sx + 0.1}] [expr {$sy + 0.1}]
            }
            lappend xs $rx
            bias_rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$sy - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$sy + 0.15}]
            lappend risers [list [dict get $dev $term] $rx $sy strap]
        }
    }

    # pin columns join the tracks like risers
    set spans [dict create]
    dict for {net column} $columns {
        lassign $column px pw
        set key [expr {[dict exists $track_y top,$net] ? "top" : "bottom"}],$net
        dict lappend spans $key [expr {$px - $pw / 2.0}] [expr {$px + $pw / 2.0}]
    }

    # paint risers
    foreach riser $risers {
        lassign $riser net rx ry start
        if {[dict exists $track_y top,$net]} {
            set key top,$net
        } elseif {[dict exists $track_y bottom,$net]} {
            set key bottom,$net
        } else {
            error "net $net has no track"
        }
        set ty [lindex [dict get $track_y $key] 0]
        dict lappend spans $key [expr {$rx - 0.25}] [expr {$rx + 0.25}]
        set out [expr {$ty > $ry ? 1 : -1}]
        set back [dict get {strap 0.15 tie 0.08 pad 0.0} $start]
        bias_rect metal2 [expr {$rx - 0.15}] [expr {$ry - $back * $out}] \
            [expr {$rx + 0.15}] [expr {$ty + 0.15 * $out}]
        bias_via via2 metal2 metal3 $rx $ty
        switch $start {
            strap {bias_via via2 metal2 metal3 $rx $ry}
            tie {
                bias_rect metal1 [expr {$rx - 0.15}] [expr {$ry - 0.08 * $out}] \
                    [expr {$rx + 0.15}] [expr {$ry + 0.25 * $out}]
                bias_rect metal2 [expr {$rx - 0.15}] [expr {$ry - 0.08 * $out}] \
                    [expr {$rx + 0.15}] [expr {$ry + 0.25 * $out}]
                bias_rect via1 [expr {$rx - 0.1}] [expr {$ry}] \
                    [expr {$rx + 0.1}] [expr {$ry + 0.2 * $out}]
            }
        }
    }

    # tracks, checked for overlap
    foreach side {top bottom} tracks [list $top_tracks $bottom_tracks] {
        foreach entry $tracks {
            set taken {}
            foreach net $entry {
                if {![dict exists $spans $side,$net]} continue
                set xs [dict get $spans $side,$net]
                set x1 [tcl::mathfunc::min {*}$xs]
                set x2 [tcl::mathfunc::max {*}$xs]
                foreach other $taken {
                    if {$x1 < [lindex $other 1] + 0.5 && $x2 > [lindex $other 0] - 0.5} {
                        error "tracks of $net and [lindex $other 2] overlap"
                    }
                }
                lappend taken [list $x1 $x2 $net]
                lassign [dict get $track_y $side,$net] ty tw
                bias_rect metal3 $x1 [expr {$ty - $tw / 2.0}] $x2 [expr {$ty + $tw / 2.0}]
            }
        }
    }

    # pin stubs and columns
    set pins [dict create]
    foreach side {top bottom} list [list $top_pins $bottom_pins] {
        foreach {net width} $list {
            lassign [dict get $columns $net] px pw
            set tkey [expr {[dict exists $track_y top,$net] ? "top" : "bottom"}],$net
            lassign [dict get $track_y $tkey] ty tw
            set x1 [expr {$px - $pw / 2.0}]
            set x2 [expr {$px + $pw / 2.0}]
            if {$side eq "top"} {
                set s1 [expr {$height - $stub_h}]
                set s2 $height
            } else {
                set s1 0.0
                set s2 $stub_h
            }
            bias_rect metal2 $x1 [expr {min($s1, $ty - $tw / 2.0)}] $x2 [expr {max($s2, $ty + $tw / 2.0)}]
            bias_rect via2 [expr {$x1 + 0.05}] [expr {$ty - $tw / 2.0 + 0.05}] \
                [expr {$x2 - 0.05}] [expr {$ty + $tw / 2.0 - 0.05}]
            bias_rect via2 [expr {$x1 + 0.05}] [expr {$s1 + 0.05}] [expr {$x2 - 0.05}] [expr {$s2 - 0.05}]
            bias_rect metal3 $x1 $s1 $x2 $s2
            box values [bias_um $x1] [bias_um $s1] [bias_um $x2] [bias_um $s2]
            label $net c metal3
            port make
            dict lappend pins $net $side [format %.3f $px] \
                [format %.3f [expr {($s1 + $s2) / 2.0}]]
        }
    }

    select top cell
    lassign [box values] llx lly urx ury
    puts "lna_bias: [expr {$urx - $llx}] x [expr {$ury - $lly}] um"
    select clear
    return $pins
}

proc core_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc core_paint {layer x1 y1 x2 y2} {
    box values [core_grid [expr {min($x1, $x2)}]]um [core_grid [expr {min($y1, $y2)}]]um \
        [core_grid [expr {max($x1, $x2)}]]um [core_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# via3 with both metals 0.05 larger
proc core_via {x1 y1 x2 y2} {
    core_paint metal3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    core_paint metal4 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    core_paint via3 $x1 $y1 $x2 $y2
}

# stub of a block pin, in the block's own um
proc core_stub {cell net} {
    load $cell
    box values -999um -999um -999um -999um
    findlabel $net
    set rect [box values]
    if {[lindex $rect 0] == -999} {error "$cell has no pin $net"}
    return $rect
}

proc core_shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc draw_lna_core {} {
    set fc_pins [draw_lna_fc]
    draw_ota_ab
    set bias_pins [draw_bias]
    set size [dict create]
    foreach cell {lna_fc lna_ab lna_bias} {
        load $cell
        select top cell
        lassign [box values] x1 y1 x2 y2
        dict set size $cell [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    lassign [dict get $size lna_fc] fc_w fc_h
    lassign [dict get $size lna_ab] ab_w ab_h
    lassign [dict get $size lna_bias] bias_w bias_h

    # block pin nets as the core names them
    set fc_nets {HOLD HOLD VBP1 VBP1 VBP2 VBP2 VBN1 IREF VBN2 VBN2}
    set ab_nets {VBP1 VBP1 VBN1 IREF REFOK REFOK NOREF NOREF}
    set bias_nets {IREF IREF VBP1 VBP1 VBP2 VBP2 VBN2 VBN2 HOLD HOLD REFOK REFOK NOREF NOREF}

    set gap 8.0
    set line 1.0
    set track_pitch 2.0
    set margin 1.5
    set strap 4.0
    set tracks {HOLD VBN2 VBP2 IREF VBP1 REFOK NOREF}

    # floorplan
    set channel_y0 $bias_h
    set channel_h [expr {2 * $margin + ([llength $tracks] - 1) * $track_pitch + $line}]
    set top_y [expr {$channel_y0 + $channel_h + max($fc_h, $ab_h)}]
    set fc_x 0.0
    set fc_y [core_grid [expr {$top_y - $fc_h}]]
    set ab_x [core_grid [expr {$fc_x + $fc_w + $gap}]]
    set ab_y [core_grid [expr {$top_y - $ab_h}]]
    set fc_first 1e9
    dict for {net pin} $fc_pins {
        if {[dict exists $fc_nets $net]} {set fc_first [expr {min($fc_first, [lindex $pin 1])}]}
    }
    set bias_last 0
    dict for {net pin} $bias_pins {
        if {[lindex $pin 0] eq "top"} {set bias_last [expr {max($bias_last, [lindex $pin 1])}]}
    }
    set bias_x [core_grid [expr {max(0.0, $fc_x + $fc_first - $bias_last - 3.0)}]]
    set bias_y 0.0
    set width [core_grid [expr {max($ab_x + $ab_w, $bias_x + $bias_w)}]]
    set height [core_grid [expr {$top_y + $strap}]]

    load lna_core
    foreach cell {lna_fc lna_ab lna_bias} name {XFC XAB XBIAS} x [list $fc_x $ab_x $bias_x] y [list $fc_y $ab_y $bias_y] {
        box values 0 0 0 0
        getcell $cell child 0 0 parent [core_grid $x]um [core_grid $y]um
        identify $name
    }

    # pins of the channel: net, x, y of the stub centre
    set drops {}
    dict for {net pin} $bias_pins {
        foreach {side x y} $pin {
            if {$side eq "top" && [dict exists $bias_nets $net]} {
                lappend drops [list [dict get $bias_nets $net] [expr {$bias_x + $x}] [expr {$bias_y + $y}]]
            }
        }
    }
    dict for {net pin} $fc_pins {
        lassign $pin side x y
        if {[dict exists $fc_nets $net]} {
            lappend drops [list [dict get $fc_nets $net] [expr {$fc_x + $x}] [expr {$fc_y + $y}]]
        }
    }
    foreach net [dict keys $ab_nets] {
        lassign [core_stub lna_ab $net] x1 y1 x2 y2
        lappend drops [list [dict get $ab_nets $net] [expr {$ab_x + ($x1 + $x2) / 2.0}] [expr {$ab_y + ($y1 + $y2) / 2.0}]]
    }
    load lna_core

    # channel tracks on metal3, drops on metal4
    set track_y [dict create]
    set i 0
    foreach net $tracks {
        dict set track_y $net [expr {$channel_y0 + $margin + $i * $track_pitch + $line / 2.0}]
        incr i
    }
    set spans [dict create]
    foreach drop $drops {
        lassign $drop net x y
        set ty [dict get $track_y $net]
        core_paint metal4 [expr {$x - $line / 2.0}] [expr {min($y, $ty) - 0.35}] [expr {$x + $line / 2.0}] [expr {max($y, $ty) + 0.35}]
        core_via [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        core_via [expr {$x - 0.3}] [expr {$ty - 0.3}] [expr {$x + 0.3}] [expr {$ty + 0.3}]
        dict lappend spans $net $x
    }
    dict for {net xs} $spans {
        set ty [dict get $track_y $net]
        core_paint metal3 [expr {[tcl::mathfunc::min {*}$xs] - $line / 2.0}] [expr {$ty - $line / 2.0}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $line / 2.0}] [expr {$ty + $line / 2.0}]
    }

    # gate nets across the gap
    set jog_x [dict create GP [expr {$fc_x + $fc_w + $gap / 2.0 - 1.5}] GN [expr {$fc_x + $fc_w + $gap / 2.0 + 1.5}]]
    foreach net {GP GN} {
        set from [core_shift [core_stub lna_fc $net] $fc_x $fc_y]
        set to [core_shift [core_stub lna_ab $net] $ab_x $ab_y]
        load lna_core
        core_paint metal3 {*}$from
        core_paint metal3 {*}$to
        set y1 [expr {([lindex $from 1] + [lindex $from 3]) / 2.0}]
        set y2 [expr {([lindex $to 1] + [lindex $to 3]) / 2.0}]
        set x [dict get $jog_x $net]
        core_paint metal3 [lindex $from 2] [expr {$y1 - $line / 2.0}] [expr {$x + $line / 2.0}] [expr {$y1 + $line / 2.0}]
        core_paint metal3 [expr {$x - $line / 2.0}] [expr {min($y1, $y2) - $line / 2.0}] [expr {$x + $line / 2.0}] [expr {max($y1, $y2) + $line / 2.0}]
        core_paint metal3 [expr {$x - $line / 2.0}] [expr {$y2 - $line / 2.0}] [lindex $to 0] [expr {$y2 + $line / 2.0}]
    }

    # vdd strap over both stages
    set ports [dict create]
    foreach cell {lna_fc lna_ab} x [list $fc_x $ab_x] y [list $fc_y $ab_y] {
        set stub [core_shift [core_stub $cell VDD] $x $y]
        load lna_core
        core_paint metal3 {*}$stub
    }
    core_paint metal3 0 $top_y $width $height
    dict set ports VDD [list [expr {$width / 2.0 - 2.0}] $top_y [expr {$width / 2.0 + 2.0}] $height]

    # vss strap under the bias strip, on metal4
    set bias_vss [dict get $bias_pins VSS]
    set vss_x [expr {$bias_x + [lindex $bias_vss 1]}]
    set vss_right $vss_x
    foreach cell {lna_fc lna_ab} x [list $fc_x $ab_x] y [list $fc_y $ab_y] {
        lassign [core_shift [core_stub $cell VSS] $x $y] x1 y1 x2 y2
        load lna_core
        core_paint metal3 $x1 $y1 $x2 $y2
        core_paint metal4 [expr {$x1 + 0.25}] $bias_y [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
        core_via [expr {$x1 + 0.6}] [expr {$y1 + 0.5}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}]
        set vss_right [expr {max($vss_right, $x2 - 0.25)}]
    }
    set stub [list [expr {$vss_x - 2.0}] $bias_y [expr {$vss_x + 2.0}] [expr {$bias_y + 2.0}]]
    core_paint metal3 {*}$stub
    core_paint metal4 [expr {$vss_x - 2.0}] $bias_y $vss_right [expr {$bias_y + $strap}]
    core_via [expr {$vss_x - 1.6}] [expr {$bias_y + 0.4}] [expr {$vss_x + 1.6}] [expr {$bias_y + 1.6}]
    dict set ports VSS $stub

    # bias pins at the bottom edge
    foreach net {VDDB IREF RDY} half {2.0 0.5 0.5} {
        foreach {side x y} [dict get $bias_pins $net] {
            if {$side ne "bottom"} continue
            set x [expr {$bias_x + $x}]
            dict set ports $net [list [expr {$x - $half}] $bias_y [expr {$x + $half}] [expr {$bias_y + 2.0}]]
        }
    }

    # inputs at the left edge, output at the right edge
    foreach net {INP INN} {
        dict set ports $net [core_shift [core_stub lna_fc $net] $fc_x $fc_y]
    }
    lassign [core_shift [core_stub lna_ab OUT] $ab_x $ab_y] x1 y1 x2 y2
    dict set ports OUT [list $x1 $y1 $width $y2]
    load lna_core

    # ports
    set order {VDD VDDB VSS INP INN OUT IREF RDY}
    foreach net $order {
        core_paint metal3 {*}[dict get $ports $net]
        label $net c metal3
        port make [expr {[lsearch -exact $order $net] + 1}]
        port use [expr {$net eq "VSS" ? "ground" : ($net in {VDD VDDB} ? "power" : "signal")}]
        port class [expr {$net in {OUT RDY} ? "output" : ($net in {VDD VDDB VSS} ? "inout" : "input")}]
    }

    box values 0 0 [core_grid $width]um [core_grid $height]um
    puts "lna_core: $width x $height um"
    return [list $width $height]
}

if {![info exists lna_core_no_build]} {
    set here [file dirname [info script]]
    draw_lna_core
    load lna_core
    file mkdir build/layout
    gds write build/layout/lna_core.gds

    # rppd needs EXTBlock and pSD that magic does not write
    set fixup [file join $here gds_fixup.py]
    if {[file exists $fixup]} {
        set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
        puts [exec $python $fixup build/layout/lna_core.gds]
    }
    quit -noprompt
}
