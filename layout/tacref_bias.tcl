# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tacref_bias.tcl

# device sizes (total W, L, fingers) as in xschem/tacref_bias.sch
set half_w 32
set half_l 16
set half_nf 2
set sink_w 10
set sink_l 2
set sink_nf 2
set diode_w 10
set diode_l 4
set rb_l 240
set pull_w 0.42
set pull_l 1
set inv_p_w 1
set inv_p_l 0.15
set inv_n_w 0.5
set inv_n_l 0.15
set clamp_w 1
set clamp_l 0.15

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set port_names {VDD VSS EN G VCP NB}

open_cell tacref_bias

# floor plan: nfets and RB at the bottom, the channel, the small pfets, MB1 on top
set ring_x1 1.2
set n_y 5.6
set channel_nets {VSS VCP NB ENB EN DIODE G}
set channel_y0 11.8
set channel_pitch 0.8
set ring_c_y1 18.0
foreach net $channel_nets {
    set track($net) [expr {$channel_y0 + [lsearch $channel_nets $net] * $channel_pitch}]
}

# MB1 with end dummies: one four-finger kit device, fingers 0 and 3 tied off
set half_fw [expr {double($half_w) / $half_nf}]
set half_fingers [expr {$half_nf + 2}]
set half_x [expr {$ring_x1 + 1.0 + [width_of $half_l $half_fingers] / 2.0}]
set ring_x2 [expr {$half_x + [width_of $half_l $half_fingers] / 2.0 + 1.0}]
set ring_c_y2 [expr {$ring_c_y1 + $diode_w + 3.2}]
set c_y [expr {($ring_c_y1 + $ring_c_y2) / 2.0}]
set ring_d_y2 [expr {$ring_c_y2 + $half_fw + 3.2}]
set d_y [expr {($ring_c_y2 + $ring_d_y2) / 2.0}]

place bias_mb1 pfet_01v8_lvt $half_x $d_y w $half_fw l $half_l nf $half_fingers guard 0
set half_gate [gate_dy p $half_fw]
set vdd_d [expr {$d_y - 2.0}]
hwire m2 $ring_x1 $ring_x2 $vdd_d 0.4
foreach k {0 1 3 4} {via1 [strip $half_x $half_l $half_fingers $k] $vdd_d}
foreach side {-1 1} {
    set y [expr {$d_y + $side * $half_gate}]
    hwire m1 [gate_x $half_x $half_l $half_fingers 1] [gate_x $half_x $half_l $half_fingers 2] $y 0.23
    set s0 [strip $half_x $half_l $half_fingers 0]
    set s4 [strip $half_x $half_l $half_fingers $half_fingers]
    rect m1 [expr {$s0 - 0.115}] [expr {$y - $side * 0.4}] [expr {$s0 + 0.3}] [expr {$y + $side * 0.115}]
    rect m1 [expr {$s4 + 0.115}] [expr {$y - $side * 0.4}] [expr {$s4 - 0.3}] [expr {$y + $side * 0.115}]
}
set nb_x [strip $half_x $half_l $half_fingers 2]
drop $nb_x [expr {$d_y + 2.0}] $track(NB)
set g_x [gate_x $half_x $half_l $half_fingers 1]
drop $g_x [expr {$d_y - $half_gate}] $track(G)

# MB5 diode, MB6 pull-up, MB8 of the enable inverter
set diode_x 8.0
set pull_x 14.0
set inv_x 18.5
set vdd_c [expr {$c_y - 1.6}]
hwire m2 $ring_x1 $ring_x2 $vdd_c 0.4

place bias_mb5 pfet_01v8_lvt $diode_x $c_y w $diode_w l $diode_l nf 1 guard 0
via1 [strip $diode_x $diode_l 1 0] $vdd_c
set diode_gate [expr {$c_y - [gate_dy p $diode_w]}]
set diode_drain [strip $diode_x $diode_l 1 1]
rect m1 [expr {$diode_drain - 0.4}] [expr {$diode_gate - 0.115}] [expr {$diode_drain + 0.115}] [expr {$c_y - $diode_w / 2.0 + 0.1}]
drop $diode_x $diode_gate $track(DIODE)

place bias_mb6 pfet_01v8 $pull_x $c_y w $pull_w l $pull_l nf 1 guard 0
place bias_mb8 pfet_01v8 $inv_x $c_y w $inv_p_w l $inv_p_l nf 1 guard 0
foreach {x l net} [list $pull_x $pull_l G $inv_x $inv_p_l ENB] {
    set left [expr {[strip $x $l 1 0] - 1.2}]
    set right [expr {[strip $x $l 1 1] + 1.2}]
    hwire m1 $left [strip $x $l 1 0] $c_y 0.23
    hwire m1 [strip $x $l 1 1] $right $c_y 0.23
    vwire m1 $left $vdd_c $c_y 0.23
    via1 $left $vdd_c
    drop $right $c_y $track($net)
}
set en_y [expr {$c_y + 1.4}]
vwire m1 $pull_x [expr {$c_y + [gate_dy p $pull_w]}] [expr {$en_y + 0.115}] 0.23
vwire m1 $inv_x [expr {$c_y + [gate_dy p $inv_p_w]}] [expr {$en_y + 0.115}] 0.23
vwire m1 $inv_x [expr {$c_y - [gate_dy p $inv_p_w] - 0.4}] [expr {$c_y - [gate_dy p $inv_p_w]}] 0.23
hwire m1 $pull_x $inv_x $en_y 0.23
drop [expr {($pull_x + $inv_x) / 2.0 + 0.4}] $en_y $track(EN)

# pfet rings and their n-well
ring nsc nsd $ring_x1 $ring_c_y1 $ring_x2 $ring_c_y2
ring nsc nsd $ring_x1 $ring_c_y2 $ring_x2 $ring_d_y2
foreach x [list $ring_x1 $ring_x2] {
    foreach y [list $vdd_c $vdd_d] {ring_tap $x $y v}
    vwire m2 $x $vdd_c $vdd_d 0.4
}
rect nwell [expr {$ring_x1 - 0.4}] [expr {$ring_c_y1 - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$ring_d_y2 + 0.4}]
port_label VDD m2 [expr {$ring_x1 + 1.0}] $vdd_d

# MB3 and MB4: single fingers in the order 3 4 4 3, end dummies
set sink_fw [expr {double($sink_w) / $sink_nf}]
set sink_cell [width_of $sink_l 1]
set sink_step [expr {$sink_cell + 0.4}]
set order {}
for {set k 0} {$k < $sink_nf / 2} {incr k} {lappend order 3 4}
set order [list 0 {*}$order {*}[lreverse $order] 0]
set sink_x0 [expr {$ring_x1 + 2.0}]
set sink_x1 [expr {$sink_x0 + [llength $order] * $sink_step - 0.4}]
set ty [expr {$n_y - 0.8}]
foreach net {VSS NB VCP} {
    set ntrack($net) $ty
    set ty [expr {$ty + 0.8}]
}
hwire m2 $ring_x1 [expr {$sink_x1 + 0.3}] $ntrack(VSS) 0.4
hwire m2 [expr {$sink_x0 - 1.0}] [expr {$sink_x1 + 0.3}] $ntrack(NB) 0.4
hwire m2 [expr {$sink_x0 - 0.3}] [expr {$sink_x1 + 0.6}] $ntrack(VCP) 0.4
set drain_of {3 NB 4 VCP}
set sink_gate [gate_dy n $sink_fw]
set i 0
set active {}
foreach k $order {
    set x [expr {$sink_x0 + $i * $sink_step + $sink_cell / 2.0}]
    place bias_mb_$i nfet_01v8 $x $n_y w $sink_fw l $sink_l nf 1 guard 0
    set left [strip $x $sink_l 1 0]
    set right [strip $x $sink_l 1 1]
    if {$i >= [llength $order] / 2} {lassign [list $right $left] left right}
    via1 $left $ntrack(VSS)
    if {$k == 0} {
        via1 $right $ntrack(VSS)
        drop $x [expr {$n_y - $sink_gate}] $ntrack(VSS)
    } else {
        via1 $right $ntrack([dict get $drain_of $k])
        lappend active $x
    }
    incr i
}
foreach side {-1 1} {gate_bar [lindex $active 0] [lindex $active end] [expr {$n_y + $side * $sink_gate}]}
drop [lindex $active 1] [expr {$n_y + $sink_gate}] $track(NB)
jump [expr {$sink_x0 - 0.7}] $ntrack(NB) $track(NB)
jump [expr {$sink_x1 + 0.3}] $ntrack(VCP) $track(VCP)

# MB7 clamp and MB9 of the enable inverter, sources to the ring
set n_ring_y1 [expr {$n_y - $sink_fw / 2.0 - 1.6}]
set n_ring_y2 [expr {$n_y + $sink_fw / 2.0 + 1.6}]
set clamp_x [expr {$sink_x1 + 3.0}]
set inv_n_x [expr {$clamp_x + 3.6}]
set n_ring_x2 [expr {$inv_n_x + 2.0}]
place bias_mb7 nfet_01v8 $clamp_x $n_y w $clamp_w l $clamp_l nf 1 guard 0
place bias_mb9 nfet_01v8 $inv_n_x $n_y w $inv_n_w l $inv_n_l nf 1 guard 0
set stub_y [expr {$n_y + 1.6}]
foreach {x l w drain gate} [list $clamp_x $clamp_l $clamp_w NB ENB $inv_n_x $inv_n_l $inv_n_w ENB EN] {
    set left [expr {[strip $x $l 1 0] - 1.2}]
    set right [expr {[strip $x $l 1 1] + 1.2}]
    hwire m1 $left [strip $x $l 1 0] $n_y 0.23
    hwire m1 [strip $x $l 1 1] $right $n_y 0.23
    vwire m1 $left $n_y $stub_y 0.23
    drop $left $stub_y $track($drain)
    vwire m1 $right $n_ring_y1 $n_y 0.23
    ring_tap $right $n_ring_y1 h
    vwire m1 $x [expr {$n_y + [gate_dy n $w]}] [expr {$stub_y + 0.5}] 0.23
    vwire m1 $x [expr {$n_y - [gate_dy n $w] - 0.4}] [expr {$n_y - [gate_dy n $w]}] 0.23
    drop $x [expr {$stub_y + 0.4}] $track($gate)
}
ring psc psd $ring_x1 $n_ring_y1 $n_ring_x2 $n_ring_y2
ring_tap $ring_x1 $ntrack(VSS) v
set n_tap_x [expr {$sink_x1 - 3.0}]
ring_tap $n_tap_x $n_ring_y2 h
vwire m2 $n_tap_x $n_ring_y2 $track(VSS) 0.4

# RB: one folded kit body of eight legs, turned so that both ends face the nfets
set rb_legs 8
set rb_leg_l [expr {double($rb_l) / $rb_legs}]
set rb_width [expr {$rb_leg_l + 4.34}]
set rb_x [expr {$n_ring_x2 + 1.3 + $rb_width / 2.0}]
place_turned bias_rb res_high_po_0p69 $rb_x $n_y l $rb_leg_l nx $rb_legs snake 1 guard 1
set rb_end_x [expr {$rb_x - $rb_leg_l / 2.0 - 0.26}]
set rb_end_dy [expr {($rb_legs / 2.0 - 0.5) * 1.17}]
foreach side {1 -1} net {DIODE VCP} {
    set y [expr {$n_y + $side * $rb_end_dy}]
    mcon [expr {$rb_end_x - 0.85}] [expr {$y - 0.085}] [expr {$rb_end_x + 0.85}] [expr {$y + 0.085}]
    drop [expr {$rb_end_x + $side * 0.55}] $y $track($net)
}
set rb_ring_y2 [expr {$n_y + $rb_end_dy + 0.345 + 0.48 + 0.085}]
set rb_tap_x [expr {$rb_x + 6.0}]
ring_tap $rb_tap_x $rb_ring_y2 h
vwire m2 $rb_tap_x $rb_ring_y2 $track(VSS) 0.4

# channel
foreach net $channel_nets {hwire m2 0.8 $ring_x2 $track($net) 0.4}
foreach net {VSS EN G VCP NB} {port_label $net m2 1.0 $track($net)}
foreach net {DIODE ENB} {net_label $net m2 1.0 $track($net)}

write_cell tacref_bias
