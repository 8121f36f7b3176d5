# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tacref_core.tcl

# device sizes (total W, L, fingers) as in xschem/tacref_core.sch
set mirror_w 64
set mirror_l 16
set mirror_nf 4
set casc_w 20
set casc_l 2
set casc_nf 2
set out_casc_w 80
set out_casc_l 2
set out_casc_nf 8
set switch_w 8
set switch_l 0.5
set inv_p_w 1
set inv_p_l 0.15
set inv_n_w 0.5
set inv_n_l 0.15
set pair_w 10
set pair_l 2
set pair_nf 2
set load_w 4
set load_l 2
set stage_w 8
set stage_l 2
set stage_nf 2
set tail_w 8
set tail_l 2
set tail_nf 2
set rz_l 95
set cc_w 20
set cc_l 25

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set port_names {VDD VSS G VCP NB A B C VREF IOUT RANGE GR GC}

open_cell tacref_core

# floor plan
set x0 4.0
set gap 0.4
set channel_nets {VSS O1Z GR O1 O1B A D1 D4 RANGE RANGEB}
set channel_y0 28.5
set channel_pitch 0.8
set band_y 44.5
set ring2_y1 37.5
set ring1_y1 51.0
set lower_y 21.0

foreach net $channel_nets {
    set track($net) [expr {$channel_y0 + [lsearch $channel_nets $net] * $channel_pitch}]
}

# mirror array: single-finger units in a common-centroid grid, end dummies on every row
set finger_w [expr {double($mirror_w) / $mirror_nf}]
set cell_w [width_of $mirror_l 1]
set cell_pitch [expr {$cell_w + $gap}]
# seven columns hold one finger of every unit in each row; wider fingers fall back to fewer columns,
# with the spare slots at the start of the first row and the end of the last, next to the end dummies
set units [expr {7 * $mirror_nf}]
foreach columns {7 6 5 4} {
    if {($columns + 2) * $cell_pitch - $gap <= 136} break
}
set rows [expr {int(ceil(double($units) / $columns))}]
if {($rows * $columns) % 2} {incr rows}
set slots [expr {$rows * $columns}]
set row_pitch [expr {$finger_w + 1.6}]
set mirror_y0 [expr {$ring1_y1 + 1.2 + $finger_w / 2.0 + 0.55}]
set array_w [expr {($columns + 2) * $cell_pitch - $gap}]
set array_x1 [expr {$x0 + $array_w}]

set mirror_nets {D1 D2 D3 D4 E1 E2 E3}
set half [lrepeat [expr {($slots - $units) / 2}] VDD]
for {set k 0} {$k < $mirror_nf / 2} {incr k} {lappend half {*}$mirror_nets}
for {set s 0} {$s < $slots} {incr s} {
    if {$s < $slots / 2} {set slot($s) [lindex $half $s]} else {set slot($s) [lindex $half [expr {$slots - 1 - $s}]]}
}

set ntracks 8
set track_pitch [expr {min(1.2, ($finger_w - 0.8) / ($ntracks - 1))}]
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$mirror_y0 + $r * $row_pitch}]
    set row_y($r) $y
    set ty [expr {$y - $finger_w / 2.0 + 0.6}]
    foreach net [list VDD {*}$mirror_nets] {
        set mtrack($r,$net) $ty
        set ty [expr {$ty + $track_pitch}]
    }
    foreach net [list VDD {*}$mirror_nets] {hwire m2 [expr {$x0 - 0.3}] [expr {$array_x1 + 0.3}] $mtrack($r,$net) 0.4}
    hwire m2 1.2 $x0 $mtrack($r,VDD) 0.4

    set active {}
    for {set c -1} {$c <= $columns} {incr c} {
        set x [expr {$x0 + ($c + 1) * $cell_pitch + $cell_w / 2.0}]
        place mp_${r}_[expr {$c + 1}] pfet_01v8_lvt $x $y w $finger_w l $mirror_l nf 1 guard 0
        set left [strip $x $mirror_l 1 0]
        set right [strip $x $mirror_l 1 1]
        set s [expr {$r * $columns + $c}]
        if {$c < 0 || $c >= $columns} {
            set net VDD
        } else {
            set net $slot($s)
        }
        if {$net eq "VDD"} {
            drop $x [expr {$y - [gate_dy p $finger_w]}] $mtrack($r,VDD)
        } else {
            lappend active $x
        }
        if {$s >= $slots / 2} {lassign [list $right $left] left right}
        via1 $left $mtrack($r,VDD)
        via1 $right $mtrack($r,$net)
    }
    foreach side {-1 1} {gate_bar [lindex $active 0] [lindex $active end] [expr {$y + $side * [gate_dy p $finger_w]}]}
}
for {set r 0} {$r < $rows - 1} {incr r} {
    set y [expr {($row_y($r) + $row_y([expr {$r + 1}])) / 2.0}]
    hwire li [expr {$x0 - 1.0}] [expr {$array_x1 + 1.0}] $y 0.17
    hwire nsd [expr {$x0 - 0.5}] [expr {$array_x1 + 0.5}] $y 0.17
    hwire nsc [expr {$x0 - 0.2}] [expr {$array_x1 + 0.2}] $y 0.17
}
set mirror_top [expr {$row_y([expr {$rows - 1}]) + [gate_dy p $finger_w] + 0.5}]
set ring1_y2 [expr {$mirror_top + 0.7}]
set g_x [expr {$x0 + 5.5 * $cell_pitch}]
set g_bottom [expr {$row_y(0) - [gate_dy p $finger_w]}]
set g_top [expr {$row_y([expr {$rows - 1}]) + [gate_dy p $finger_w]}]
vwire m3 $g_x $g_bottom $g_top 0.4
for {set r 0} {$r < $rows} {incr r} {
    foreach side {-1 1} {
        via1 $g_x [expr {$row_y($r) + $side * [gate_dy p $finger_w]}]
        via2 $g_x [expr {$row_y($r) + $side * [gate_dy p $finger_w]}]
    }
}
port_label G m3 $g_x $row_y(0)
ring nsc nsd [expr {$x0 - 1.0}] $ring1_y1 [expr {$array_x1 + 1.0}] $ring1_y2

# tie the mirror ring to the VDD column
ring_metal [expr {$x0 - 0.7}] [expr {$ring1_y2 - 0.085}] [expr {$array_x1 + 0.7}] [expr {$ring1_y2 + 0.085}]
ring_metal [expr {$x0 - 0.7}] [expr {$ring1_y1 - 0.085}] [expr {$array_x1 + 0.7}] [expr {$ring1_y1 + 0.085}]
hwire m1 1.2 [expr {$x0 - 0.7}] $ring1_y2 0.3
hwire m1 1.2 [expr {$x0 - 0.7}] $ring1_y1 0.3
via1 1.4 $ring1_y2
via1 1.4 $ring1_y1
port_label VDD m2 1.4 $ring1_y2

# cascodes MC1 to MC3: single fingers in the order 1 2 3 3 2 1, end dummies
set casc_fw [expr {double($casc_w) / $casc_nf}]
set casc_cell [width_of $casc_l 1]
set casc_step [expr {$casc_cell + $gap}]
set order {}
for {set k 0} {$k < $casc_nf / 2} {incr k} {lappend order 1 2 3 3 2 1}
set order [list 0 {*}$order 0]
set casc_x0 [expr {$x0 + 1.0}]
set casc_x1 [expr {$casc_x0 + [llength $order] * $casc_step - $gap}]
set casc_dy [expr {min(1.2, ($casc_fw - 0.8) / 6.0)}]
set ty [expr {$band_y - 3 * $casc_dy}]
foreach net {D1 D2 D3 A B VREF VDD} {
    set ctrack($net) $ty
    set ty [expr {$ty + $casc_dy}]
}
foreach net {D1 D2 D3 A B VREF VDD} {hwire m2 [expr {$casc_x0 - 0.3}] [expr {$casc_x1 + 0.3}] $ctrack($net) 0.4}
hwire m2 1.2 $casc_x0 $ctrack(VDD) 0.4
vwire m2 1.4 [expr {$ctrack(VDD) - 0.2}] $ring1_y2 0.4
set drain_of {1 A 2 B 3 VREF}
set source_of {1 D1 2 D2 3 D3}
set i 0
foreach k $order {
    set x [expr {$casc_x0 + $i * $casc_step + $casc_cell / 2.0}]
    place mc_$i pfet_01v8_lvt $x $band_y w $casc_fw l $casc_l nf 1 guard 0
    set left [strip $x $casc_l 1 0]
    set right [strip $x $casc_l 1 1]
    if {$i >= [llength $order] / 2} {lassign [list $right $left] left right}
    if {$k == 0} {
        via1 $left $ctrack(VDD)
        via1 $right $ctrack(VDD)
    } else {
        via1 $left $ctrack([dict get $source_of $k])
        via1 $right $ctrack([dict get $drain_of $k])
    }
    incr i
}
set casc_first [expr {$casc_x0 + $casc_step + $casc_cell / 2.0}]
set casc_last [expr {$casc_first + ([llength $order] - 3) * $casc_step}]
foreach side {-1 1} {
    gate_bar $casc_first $casc_last [expr {$band_y + $side * [gate_dy p $casc_fw]}]
}
foreach x [list [expr {$casc_first - $casc_step}] [expr {$casc_last + $casc_step}]] {
    drop $x [expr {$band_y + [gate_dy p $casc_fw]}] $ctrack(VDD)
}
port_label VCP m1 $casc_first [expr {$band_y + [gate_dy p $casc_fw]}]
port_label B m2 $casc_x1 $ctrack(B)
port_label VREF m2 $casc_x1 $ctrack(VREF)

# range steering switches: MS1D MS2D MS3D then MS1G MS2G MS3G
set sw_step 1.6
set sw_x0 [expr {$casc_x1 + 2.5}]
set sw_tracks {VSS E3 E2 E1 D4}
set ty [expr {$band_y - 1.6}]
foreach net $sw_tracks {
    set strack($net) $ty
    set ty [expr {$ty + 0.8}]
}
set sw_x1 [expr {$sw_x0 + 5 * $sw_step + [width_of $switch_l 1]}]
foreach net $sw_tracks {hwire m2 [expr {$sw_x0 - 0.3}] [expr {$sw_x1 + 0.3}] $strack($net) 0.4}
set names {MS1D MS2D MS3D MS1G MS2G MS3G}
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$sw_x0 + $i * $sw_step + [width_of $switch_l 1] / 2.0}]
    set sw_x($i) $x
    place [string tolower [lindex $names $i]] pfet_01v8_lvt $x $band_y w $switch_w l $switch_l nf 1 guard 0
    set unit E[expr {$i % 3 + 1}]
    if {$i < 3} {
        via1 [strip $x $switch_l 1 0] $strack(D4)
        via1 [strip $x $switch_l 1 1] $strack($unit)
    } else {
        via1 [strip $x $switch_l 1 0] $strack($unit)
        via1 [strip $x $switch_l 1 1] $strack(VSS)
    }
}
set sw_gate [gate_dy p $switch_w]
gate_bar [expr {$sw_x(0) - 1.2}] $sw_x(2) [expr {$band_y + $sw_gate}]
gate_bar $sw_x(0) $sw_x(2) [expr {$band_y - $sw_gate}]
gate_bar $sw_x(3) [expr {$sw_x(5) + 1.6}] [expr {$band_y - $sw_gate}]
gate_bar $sw_x(3) $sw_x(5) [expr {$band_y + $sw_gate}]

# replication amplifier loads MA3 MA4 and second stage MA6
set ota_x0 [expr {$sw_x1 + 2.5}]
set load_cell [width_of $load_l 1]
set stage_fw [expr {double($stage_w) / $stage_nf}]
set stage_cell [width_of $stage_l $stage_nf]
set ma3_x [expr {$ota_x0 + $load_cell / 2.0}]
set ma4_x [expr {$ma3_x + $load_cell + $gap}]
set ma6_x [expr {$ma4_x + $load_cell / 2.0 + 1.0 + $stage_cell / 2.0}]
set ota_x1 [expr {$ma6_x + $stage_cell / 2.0}]
set ota_tracks {VDD O1B O1 GR}
set ty [expr {$band_y - 1.6}]
foreach net $ota_tracks {
    set ptrack($net) $ty
    set ty [expr {$ty + 0.8}]
}
foreach net $ota_tracks {hwire m2 [expr {$ota_x0 - 0.3}] [expr {$ota_x1 + 1.2}] $ptrack($net) 0.4}
hwire m2 $ota_x1 [expr {$ota_x1 + 2.0}] $ptrack(VDD) 0.4
place ma3 pfet_01v8_lvt $ma3_x $band_y w $load_w l $load_l nf 1 guard 0
place ma4 pfet_01v8_lvt $ma4_x $band_y w $load_w l $load_l nf 1 guard 0
place ma6 pfet_01v8_lvt $ma6_x $band_y w $stage_fw l $stage_l nf $stage_nf guard 0
via1 [strip $ma3_x $load_l 1 0] $ptrack(VDD)
via1 [strip $ma3_x $load_l 1 1] $ptrack(O1B)
via1 [strip $ma4_x $load_l 1 0] $ptrack(VDD)
via1 [strip $ma4_x $load_l 1 1] $ptrack(O1)
for {set k 0} {$k <= $stage_nf} {incr k} {
    via1 [strip $ma6_x $stage_l $stage_nf $k] [expr {$k % 2 ? $ptrack(VDD) : $ptrack(GR)}]
}
set load_gate [expr {$band_y + [gate_dy p $load_w]}]
gate_bar $ma3_x $ma4_x $load_gate
set stage_gate [expr {$band_y + [gate_dy p $stage_fw]}]
gate_bar [gate_x $ma6_x $stage_l $stage_nf 0] [gate_x $ma6_x $stage_l $stage_nf [expr {$stage_nf - 1}]] $stage_gate

# range inverter: MIP above the channel, MIN below it, drains joined by one m1 line
set inv_x [expr {$ota_x1 + 3.0}]
set mip_y [expr {$ring2_y1 + 2.5}]
set min_y [expr {$channel_y0 - 1.3}]
place mip pfet_01v8 $inv_x $mip_y w $inv_p_w l $inv_p_l nf 1 guard 0
place min nfet_01v8 $inv_x $min_y w $inv_n_w l $inv_n_l nf 1 guard 0
set inv_left [expr {[strip $inv_x $inv_p_l 1 0] - 1.2}]
set inv_right [expr {[strip $inv_x $inv_p_l 1 1] + 1.2}]
foreach y [list $mip_y $min_y] {
    hwire m1 $inv_left [strip $inv_x $inv_p_l 1 0] $y 0.23
    hwire m1 [strip $inv_x $inv_p_l 1 1] $inv_right $y 0.23
}
vwire m1 $inv_right [expr {$min_y - 0.115}] [expr {$mip_y + 0.115}] 0.23
via1 $inv_right $track(RANGEB)
vwire m1 $inv_left [expr {$min_y - 0.115}] $track(VSS) 0.23
via1 $inv_left $track(VSS)
set mip_gate [expr {$mip_y + [gate_dy p $inv_p_w]}]
vwire m1 $inv_x [expr {$mip_y - [gate_dy p $inv_p_w] - 0.4}] [expr {$mip_y - [gate_dy p $inv_p_w]}] 0.23
vwire m1 $inv_x $mip_gate [expr {$mip_gate + 0.7}] 0.23
set min_gate [expr {$min_y - [gate_dy n $inv_n_w]}]
vwire m1 $inv_x [expr {$min_gate - 0.7}] $min_gate 0.23
vwire m1 $inv_x [expr {$min_y + [gate_dy n $inv_n_w]}] [expr {$min_y + [gate_dy n $inv_n_w] + 0.4}] 0.23
set ring2_x2 [expr {$inv_x + 2.0}]
ring nsc nsd [expr {$x0 - 1.0}] $ring2_y1 $ring2_x2 $ring1_y1

# output cascode MC4 in its own well, body on D4
set mc4_fw [expr {double($out_casc_w) / $out_casc_nf}]
set mc4_x [expr {$ring2_x2 + 3.0 + [width_of $out_casc_l $out_casc_nf] / 2.0 + 1.2}]
set mc4_y [expr {$band_y - 1.5}]
place mc4 pfet_01v8_lvt $mc4_x $mc4_y w $mc4_fw l $out_casc_l nf $out_casc_nf guard 1 viagt 100
set mc4_dy [expr {min(1.2, $mc4_fw / 4.0)}]
set otrack(IOUT) [expr {$mc4_y + $mc4_dy}]
set otrack(D4) [expr {$mc4_y - $mc4_dy}]
set mc4_x1 [strip $mc4_x $out_casc_l $out_casc_nf 0]
set mc4_x2 [strip $mc4_x $out_casc_l $out_casc_nf $out_casc_nf]
foreach net {IOUT D4} {hwire m2 [expr {$mc4_x1 - 0.3}] [expr {$mc4_x2 + 0.3}] $otrack($net) 0.4}
for {set k 0} {$k <= $out_casc_nf} {incr k} {
    via1 [strip $mc4_x $out_casc_l $out_casc_nf $k] [expr {$k % 2 ? $otrack(D4) : $otrack(IOUT)}]
}
set mc4_gate [expr {$mc4_y - [gate_dy p $mc4_fw]}]
gate_bar [gate_x $mc4_x $out_casc_l $out_casc_nf 0] [gate_x $mc4_x $out_casc_l $out_casc_nf [expr {$out_casc_nf - 1}]] $mc4_gate
port_label GC m1 $mc4_x $mc4_gate
port_label IOUT m2 $mc4_x2 $otrack(IOUT)
set mc4_ring_y [expr {$mc4_y + $mc4_fw / 2.0 + 0.83}]

# replication amplifier pair MA1 MA2 (fingers A B B A), tails MA5 MA7
set pair_fw [expr {double($pair_w) / $pair_nf}]
set tail_fw [expr {double($tail_w) / $tail_nf}]
set pair_cell [width_of $pair_l 1]
set tail_cell [width_of $tail_l $tail_nf]
set pair_order {}
for {set k 0} {$k < $pair_nf / 2} {incr k} {lappend pair_order 1 2 2 1}
set n_x0 [expr {$x0 + 3 * 7.2 + 3.5}]
set n_tracks {VSS T2 O1B O1 GR}
set ty [expr {$lower_y - 1.6}]
foreach net $n_tracks {
    set ntrack($net) $ty
    set ty [expr {$ty + 0.8}]
}
set i 0
foreach k $pair_order {
    set x [expr {$n_x0 + $i * ($pair_cell + $gap) + $pair_cell / 2.0}]
    set pair_x($i) $x
    place ma_$i nfet_01v8 $x $lower_y w $pair_fw l $pair_l nf 1 guard 0
    set left [strip $x $pair_l 1 0]
    set right [strip $x $pair_l 1 1]
    if {$i >= [llength $pair_order] / 2} {lassign [list $right $left] left right}
    via1 $left $ntrack([expr {$k == 1 ? "O1B" : "O1"}])
    via1 $right $ntrack(T2)
    incr i
}
set pair_n [llength $pair_order]
set ma5_x [expr {$pair_x([expr {$pair_n - 1}]) + $pair_cell / 2.0 + 1.0 + $tail_cell / 2.0}]
set ma7_x [expr {$ma5_x + $tail_cell + $gap}]
set n_x1 [expr {$ma7_x + $tail_cell / 2.0}]
foreach net $n_tracks {hwire m2 [expr {$n_x0 - 1.2}] [expr {$n_x1 + 0.3}] $ntrack($net) 0.4}
place ma5 nfet_01v8 $ma5_x $lower_y w $tail_fw l $tail_l nf $tail_nf guard 0
place ma7 nfet_01v8 $ma7_x $lower_y w $tail_fw l $tail_l nf $tail_nf guard 0
for {set k 0} {$k <= $tail_nf} {incr k} {
    via1 [strip $ma5_x $tail_l $tail_nf $k] [expr {$k % 2 ? $ntrack(VSS) : $ntrack(T2)}]
    via1 [strip $ma7_x $tail_l $tail_nf $k] [expr {$k % 2 ? $ntrack(VSS) : $ntrack(GR)}]
}

# MA1 gates on top contacts joined in m2, MA2 gates on bottom contacts joined in m1
set pair_top [expr {$lower_y + [gate_dy n $pair_fw]}]
set pair_bottom [expr {$lower_y - [gate_dy n $pair_fw]}]
set a_list {}
set b_list {}
for {set i 0} {$i < $pair_n} {incr i} {
    if {[lindex $pair_order $i] == 1} {lappend a_list $pair_x($i)} else {lappend b_list $pair_x($i)}
}
foreach x $a_list {via1 $x $pair_top}
hwire m2 [lindex $a_list 0] [expr {[lindex $a_list end] + 0.6}] $pair_top 0.4
gate_bar [lindex $b_list 0] [lindex $b_list end] $pair_bottom
set tail_top [expr {$lower_y + [gate_dy n $tail_fw]}]
gate_bar [gate_x $ma5_x $tail_l $tail_nf 0] [gate_x $ma7_x $tail_l $tail_nf [expr {$tail_nf - 1}]] $tail_top
port_label NB m1 $ma7_x $tail_top
set n_ring_y1 [expr {$lower_y - $pair_fw / 2.0 - 1.6}]
set n_ring_y2 [expr {$lower_y + $pair_fw / 2.0 + 1.6}]
ring psc psd [expr {$n_x0 - 2.0}] $n_ring_y1 [expr {$n_x1 + 1.0}] $n_ring_y2
ring_tap [expr {$n_x0 - 2.0}] $ntrack(VSS) v

# pnp array: Q1 in the centre of a 3 x 3 block of kit cells
set q_pitch 7.2
set q_x0 $x0
set q_y0 2.0
for {set j 0} {$j < 3} {incr j} {
    for {set i 0} {$i < 3} {incr i} {
        set llx [expr {$q_x0 + $i * $q_pitch}]
        set lly [expr {$q_y0 + $j * $q_pitch}]
        box [f $llx]um [f $lly]um [f $llx]um [f $lly]um
        set name [expr {$i == 1 && $j == 1 ? "q1" : "q2_${i}_${j}"}]
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
        set ex($i,$j) [expr {$llx + 3.35}]
        set ey($i,$j) [expr {$lly + 3.35}]
        via1 $ex($i,$j) $ey($i,$j)
        # base and collector rings on VSS
        rect mcon [expr {$llx + 1.5}] [expr {$lly + 5.49}] [expr {$llx + 5.2}] [expr {$lly + 5.66}]
        rect mcon [expr {$llx + 0.5}] [expr {$lly + 6.24}] [expr {$llx + 6.2}] [expr {$lly + 6.41}]
    }
    set lly [expr {$q_y0 + $j * $q_pitch}]
    rect m1 [expr {$q_x0 - 1.2}] [expr {$lly + 5.40}] [expr {$q_x0 + 2 * $q_pitch + 6.7}] [expr {$lly + 6.50}]
}
vwire m1 [expr {$q_x0 - 1.0}] [expr {$q_y0 + 5.4}] [expr {$q_y0 + 2 * $q_pitch + 6.5}] 0.4
foreach j {0 2} {hwire m2 $ex(0,$j) $ex(2,$j) $ey(0,$j) 0.4}
foreach i {0 2} {vwire m2 $ex($i,0) $ey(0,0) $ey(0,2) 0.4}
port_label C m2 $ex(0,0) $ey(0,0)

# Miller capacitor and nulling resistor
set cc_x [expr {$inv_x + 14.0}]
set cc_y 14.2
place cc2 cap_mim_m3_1 $cc_x $cc_y w $cc_w l $cc_l
set rz_x [expr {$array_x1 + 3.5}]
set rz_y 51.0
place rz2 res_high_po_0p69 $rz_x $rz_y l $rz_l
set rz_top [expr {$rz_y + $rz_l / 2.0 + 1.0}]
set rz_bottom [expr {$rz_y - $rz_l / 2.0 - 1.0}]

# channel between the n-well band and the substrate band
set channel_x1 [expr {$rz_x + 1.0}]
foreach net $channel_nets {hwire m2 0.4 $channel_x1 $track($net) 0.4}
port_label VSS m2 0.8 $track(VSS)
port_label A m2 0.8 $track(A)
port_label RANGE m2 0.8 $track(RANGE)
port_label GR m2 0.8 $track(GR)

# mirror drains down to the cascodes, the switches and the channel
set top_row [expr {$rows - 1}]
proc mirror_column {net x y_end} {
    global rows mtrack top_row
    vwire m3 $x $y_end $mtrack($top_row,$net) 0.4
    for {set r 0} {$r < $rows} {incr r} {via2 $x $mtrack($r,$net)}
    via2 $x $y_end
}
mirror_column D1 [expr {$casc_x0 + 2.0}] $track(D1)
via2 [expr {$casc_x0 + 2.0}] $ctrack(D1)
mirror_column D2 [expr {$casc_x0 + 5.0}] $ctrack(D2)
mirror_column D3 [expr {$casc_x0 + 8.0}] $ctrack(D3)
mirror_column E1 [expr {$sw_x0 + 1.5}] $strack(E1)
mirror_column E2 [expr {$sw_x0 + 3.0}] $strack(E2)
mirror_column E3 [expr {$sw_x0 + 4.5}] $strack(E3)
mirror_column D4 [expr {$sw_x0 + 6.0}] $track(D4)
via2 [expr {$sw_x0 + 6.0}] $strack(D4)

# cascode band to the channel
jump [expr {$casc_x0 + 11.0}] $ctrack(A) $track(A)
jump [expr {$sw_x0 + 7.5}] $strack(VSS) $track(VSS)
drop [expr {$sw_x(0) - 1.0}] [expr {$band_y + $sw_gate}] $track(RANGEB)
drop [expr {$sw_x(5) + 1.4}] [expr {$band_y - $sw_gate}] $track(RANGE)
drop $ma3_x $load_gate $track(O1B)
via2 $ma3_x $ptrack(O1B)
drop [gate_x $ma6_x $stage_l $stage_nf 0] $stage_gate $track(O1)
via2 [gate_x $ma6_x $stage_l $stage_nf 0] $ptrack(O1)
jump [expr {$ota_x1 + 0.8}] $ptrack(GR) $track(GR)
jump [expr {$ota_x0 + 0.2}] $ptrack(VDD) $mtrack(0,VDD)
drop $inv_left $mip_y $ptrack(VDD)
drop $inv_x [expr {$mip_gate + 0.5}] $track(RANGE)
drop $inv_x [expr {$min_gate - 0.5}] $track(RANGE)
jump [expr {$mc4_x2 + 1.0}] $otrack(D4) $track(D4)
hwire m2 $mc4_x2 [expr {$mc4_x2 + 1.2}] $otrack(D4) 0.4
drop [expr {$mc4_x1 + 0.5}] $mc4_ring_y $otrack(D4)

# substrate band to the channel
jump [expr {$n_x0 - 0.6}] $ntrack(VSS) $track(VSS)
drop [lindex $b_list 0] $pair_bottom $track(D1)
jump [expr {[lindex $a_list end] + 0.6}] $pair_top $track(D4)
jump [expr {$ma5_x + 1.15}] $ntrack(O1B) $track(O1B)
jump [expr {$ma5_x + 3.15}] $ntrack(O1) $track(O1)
jump [expr {$ma5_x + 4.35}] $ntrack(GR) $track(GR)
drop [expr {$q_x0 - 1.0}] [expr {$q_y0 + 2 * $q_pitch + 6.3}] $track(VSS)
via2 $ex(1,1) $ey(1,1)
vwire m3 $ex(1,1) $ey(1,1) $track(A) 0.4
via2 $ex(1,1) $track(A)

# resistor ends, capacitor plates and the resistor guard
via1 $rz_x $rz_top
jump $rz_x $rz_top $track(O1)
via1 $rz_x $rz_bottom
jump $rz_x $rz_bottom $track(O1Z)
ring_tap [expr {$rz_x - 0.91}] $track(VSS) v
set plate_x [expr {$cc_x + 10.67}]
rect m4 [expr {$plate_x - 0.22}] [expr {$cc_y + 12.0}] [expr {$plate_x + 0.22}] [expr {$track(VSS) + 0.3}]
via3 $plate_x $track(VSS)
vwire m3 $plate_x $track(VSS) $track(O1Z) 0.4
via2 $plate_x $track(O1Z)
set top_x [expr {$cc_x - 4.5}]
rect m4 [expr {$top_x - 0.5}] [expr {$cc_y + 11.5}] [expr {$top_x + 0.5}] [expr {$track(VSS) + 0.3}]
via3 $top_x $track(VSS)
vwire m3 $top_x $track(VSS) $track(GR) 0.4
via2 $top_x $track(GR)

# wells
set nwell_margin 0.4
rect nwell [expr {$x0 - 1.0 - $nwell_margin}] [expr {$ring2_y1 - $nwell_margin}] [expr {$ring2_x2 + $nwell_margin}] [expr {$ring1_y1 + $nwell_margin}]
rect nwell [expr {$x0 - 1.0 - $nwell_margin}] [expr {$ring1_y1 - $nwell_margin}] [expr {$array_x1 + 1.0 + $nwell_margin}] [expr {$ring1_y2 + $nwell_margin}]

write_cell tacref_core
