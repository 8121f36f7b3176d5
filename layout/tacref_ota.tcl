# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tacref_ota.tcl

# device sizes (total W, L, fingers) as in xschem/tacref_ota.sch
set pair_w 400
set pair_l 4
set pair_nf 40
set load_w 16
set load_l 20
set load_nf 2
set tail_w 8
set tail_l 2
set tail_nf 2

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set port_names {VDD VSS INP INN OUT NB}

# a kit nfet with its gate contact on one side only; the kit then draws the diffusion 0.155 um off the
# cell's centre, so the cell is moved back to keep the diffusion centred at (x, y)
proc place_nfet {name device x y side args} {
    if {$side eq "top"} {
        place $name $device $x [expr {$y + 0.155}] topc 1 botc 0 {*}$args
    } else {
        place $name $device $x [expr {$y - 0.155}] topc 0 botc 1 {*}$args
    }
}

open_cell tacref_ota

# floor plan
set x0 1.5
set gap 0.4
set pair_fw [expr {double($pair_w) / $pair_nf}]
set row_units 8
set rows [expr {$pair_nf / $row_units}]
set row_gates [expr {2 * $row_units}]
set row_pitch [expr {$pair_fw + 1.6}]
set dummy_cell [width_of $pair_l 1]
set dummy_dx [expr {([width_of $pair_l $row_gates] + $dummy_cell) / 2.0 + $gap}]
set x_mid [expr {$x0 + $dummy_dx + $dummy_cell / 2.0}]
set pair_x1 [expr {$x_mid + $dummy_dx + $dummy_cell / 2.0}]
set sub_ring_x1 [expr {$x0 - 1.0}]
set sub_ring_x2 [expr {$pair_x1 + 1.0}]
set sub_ring_y1 1.0
set tail_fw [expr {double($tail_w) / $tail_nf}]
set tail_y [expr {$sub_ring_y1 + 1.0 + $tail_fw / 2.0}]
set tail_gate [expr {$tail_y + [gate_dy n $tail_fw]}]
set tail_track [expr {$tail_y + 0.8}]
set pair_y0 [expr {$tail_gate + 1.2 + [gate_dy n $pair_fw]}]
set pin_y [expr {$sub_ring_y1 - 0.8}]

# strip k and gate j of a pair row, from the left
proc pair_strip {k} {
    global x_mid pair_l row_gates
    return [strip $x_mid $pair_l $row_gates $k]
}
proc pair_gate {j} {
    global x_mid pair_l row_gates
    return [gate_x $x_mid $pair_l $row_gates $j]
}

# input pair M1 (drain N1) and M2 (drain OUT) in units of two fingers around one drain strip, ABABBABA
# in every row, so that each row centres four units of either device on its middle; neighbouring units
# share their source strips
set unit_order {1 2 1 2 2 1 2 1}
set strips(TAIL) {}
set strips(N1) {}
set strips(OUT) {}
for {set k 0} {$k <= $row_gates} {incr k 2} {lappend strips(TAIL) [pair_strip $k]}
set gates(1) {}
set gates(2) {}
for {set u 0} {$u < $row_units} {incr u} {
    set device [lindex $unit_order $u]
    lappend strips([expr {$device == 1 ? "N1" : "OUT"}]) [pair_strip [expr {2 * $u + 1}]]
    foreach j [list [expr {2 * $u}] [expr {2 * $u + 1}]] {lappend gates($device) [pair_gate $j]}
}
set out_spine [pair_strip 9]
set n1_riser [pair_strip 11]

# OUT climbs a via stack at each drain to an m4 track over its row, while TAIL and N1 leave their
# strips on m2 columns; OUT thus meets them only at right angles and two levels above
set pair_dy [gate_dy n $pair_fw]
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$pair_y0 + $r * $row_pitch}]
    set row_y($r) $y
    for {set u 0} {$u < $row_units} {incr u} {
        set x [pair_strip [expr {2 * $u + 1}]]
        if {[lindex $unit_order $u] == 1} {
            place_nfet m1_${r}_$u nfet_01v8_lvt $x $y top w $pair_fw l $pair_l nf 2 guard 0
        } else {
            place_nfet m2_${r}_$u nfet_01v8_lvt $x $y bottom w $pair_fw l $pair_l nf 2 guard 0
        }
    }
    foreach x [concat $strips(TAIL) $strips(N1)] {via1 $x $y}
    foreach x $strips(OUT) {
        via1 $x $y
        via2 $x $y
        via3 $x $y
        square m3 $x $y 0.25
    }
    hwire m4 [lindex $strips(OUT) 0] [lindex $strips(OUT) end] $y 0.3
    gate_bar [lindex $gates(1) 0] [lindex $gates(1) end] [expr {$y + $pair_dy}]
    gate_bar [lindex $gates(2) 0] [lindex $gates(2) end] [expr {$y - $pair_dy}]

    # end dummies on their own diffusion, gate, source and drain to the ring on m1; a dummy that
    # shared the end source strip would keep TAIL on its diffusion, and LVS would not drop it
    foreach side {-1 1} ring_x [list $sub_ring_x1 $sub_ring_x2] {
        set x [expr {$x_mid + $side * $dummy_dx}]
        place_nfet md_${r}_$side nfet_01v8_lvt $x $y top w $pair_fw l $pair_l nf 1 guard 0
        set inner_strip [strip $x $pair_l 1 [expr {$side < 0 ? 1 : 0}]]
        ring_contact $ring_x $y
        hwire m1 $ring_x $inner_strip $y 0.3
        ring_contact $ring_x [expr {$y + $pair_dy}]
        hwire m1 $ring_x $x [expr {$y + $pair_dy}] 0.23
    }
}
set top_row [expr {$rows - 1}]
set sub_ring_y2 [expr {$row_y($top_row) + $pair_dy + 1.2}]
set n1_track [expr {$row_y($top_row) + $pair_dy + 0.6}]

# pair columns: TAIL down to a track over the tail device, N1 up to a track over the top row
foreach x $strips(TAIL) {vwire m2 $x $tail_track $row_y($top_row) 0.3}
hwire m2 [lindex $strips(TAIL) 0] [lindex $strips(TAIL) end] $tail_track 0.4
foreach x $strips(N1) {vwire m2 $x $row_y(0) $n1_track 0.3}
hwire m2 [lindex $strips(N1) 0] [lindex $strips(N1) end] $n1_track 0.4

# substrate taps between the rows
for {set r 0} {$r < $rows - 1} {incr r} {
    set y [expr {($row_y($r) + $row_y([expr {$r + 1}])) / 2.0}]
    hwire li $sub_ring_x1 $sub_ring_x2 $y 0.17
    hwire psd [expr {$x0 - 0.5}] [expr {$pair_x1 + 0.5}] $y 0.17
    hwire psc [expr {$x0 - 0.2}] [expr {$pair_x1 + 0.2}] $y 0.17
}

# tail M5: sources on the outer strips, run down to the ring, drain in the middle under the TAIL column
set tail_x $x_mid
place_nfet m5 nfet_01v8 $tail_x $tail_y top w $tail_fw l $tail_l nf $tail_nf guard 0
for {set k 0} {$k <= $tail_nf} {incr k} {
    set x [strip $tail_x $tail_l $tail_nf $k]
    if {$k % 2} {
        via1 $x $tail_track
    } else {
        vwire m1 $x $sub_ring_y1 $tail_y 0.23
    }
}
gate_bar [gate_x $tail_x $tail_l $tail_nf 0] [gate_x $tail_x $tail_l $tail_nf [expr {$tail_nf - 1}]] $tail_gate
set nb_x [gate_x $tail_x $tail_l $tail_nf 0]
via1 $nb_x $tail_gate
via2 $nb_x $tail_gate
vwire m3 $nb_x $pin_y $tail_gate 0.4
port_label NB m3 $nb_x [expr {$pin_y + 0.2}]

# substrate ring on VSS
ring psc psd $sub_ring_x1 $sub_ring_y1 $sub_ring_x2 $sub_ring_y2
ring_metal [expr {$sub_ring_x1 + 0.3}] [expr {$sub_ring_y1 - 0.085}] [expr {$sub_ring_x2 - 0.3}] [expr {$sub_ring_y1 + 0.085}]
port_label VSS m1 [expr {$sub_ring_x1 + 1.0}] $sub_ring_y1

# loads M3 (diode, drain N1) and M4 (drain OUT): one finger of each in a row, crossed between the two
# rows, with a dummy at each end; M4 drains face the middle, under the OUT spine
set load_fw [expr {double($load_w) / $load_nf}]
set load_cell [width_of $load_l 1]
set load_step [expr {$load_cell + $gap}]
set load_slots 4
set load_mid [expr {$out_spine - ($gap + 0.29) / 2.0}]
set load_x0 [expr {$load_mid - ($load_slots * $load_step - $gap) / 2.0}]
set load_x1 [expr {$load_x0 + $load_slots * $load_step - $gap}]
set well_ring_x1 [expr {$load_x0 - 1.0}]
set well_ring_x2 [expr {$load_x1 + 1.0}]
set well_ring_y1 [expr {$sub_ring_y2 + 1.5}]
set load_dy [gate_dy p $load_fw]
set load_pitch [expr {$load_fw + 1.6}]
set load_y0 [expr {$well_ring_y1 + 1.2 + $load_dy}]
# 0 marks a dummy, 3 and 4 the loads M3 and M4
set load_order {{0 3 4 0} {0 4 3 0}}
for {set r 0} {$r < 2} {incr r} {
    set y [expr {$load_y0 + $r * $load_pitch}]
    set load_y($r) $y
    hwire m2 $well_ring_x1 $well_ring_x2 $y 0.4
    foreach ring_x [list $well_ring_x1 $well_ring_x2] {ring_tap $ring_x $y v}
    set s 0
    set active {}
    foreach k [lindex $load_order $r] {
        set x [expr {$load_x0 + $s * $load_step + $load_cell / 2.0}]
        set outer [strip $x $load_l 1 0]
        set inner [strip $x $load_l 1 1]
        if {$s >= $load_slots / 2} {lassign [list $inner $outer] outer inner}
        if {$k == 0} {
            place md_l${r}_$s pfet_01v8_lvt $x $y w $load_fw l $load_l nf 1 guard 0
            via1 $outer $y
            via1 $inner $y
            set ring_x [expr {$s == 0 ? $well_ring_x1 : $well_ring_x2}]
            ring_contact $ring_x [expr {$y + $load_dy}]
            hwire m1 $ring_x $x [expr {$y + $load_dy}] 0.23
        } elseif {$k == 3} {
            place m3_$r pfet_01v8_lvt $x $y w $load_fw l $load_l nf 1 guard 0
            via1 $inner $y
            set diode($r) $outer
            lappend active $x
        } else {
            place m4_$r pfet_01v8_lvt $x $y w $load_fw l $load_l nf 1 guard 0
            via1 $outer $y
            set out_drain($r) $inner
            lappend active $x
        }
        incr s
    }

    # gate bars, the lower one carried over to the diode's drain
    set bar_x [concat $active $diode($r)]
    set bar_y [expr {$y - $load_dy}]
    gate_bar [tcl::mathfunc::min {*}$bar_x] [tcl::mathfunc::max {*}$bar_x] $bar_y
    vwire m1 $diode($r) $bar_y $y 0.23
    gate_bar [lindex $active 0] [lindex $active end] [expr {$y + $load_dy}]

    # OUT stack clear of the VDD track
    set x $out_drain($r)
    set stack_y [expr {$y + 2.0}]
    via1 $x $stack_y
    via2 $x $stack_y
    via3 $x $stack_y
    square m3 $x $stack_y 0.25
    hwire m4 $x $out_spine $stack_y 0.48
}
set well_ring_y2 [expr {$load_y(1) + $load_dy + 1.2}]
set y [expr {($load_y(0) + $load_y(1)) / 2.0}]
hwire li $well_ring_x1 $well_ring_x2 $y 0.17
hwire nsd [expr {$load_x0 - 0.5}] [expr {$load_x1 + 0.5}] $y 0.17
hwire nsc [expr {$load_x0 - 0.2}] [expr {$load_x1 + 0.2}] $y 0.17

# N1 riser onto the lower gate bar of the first load row, then on m1 across the gates through all
# four gate bars
vwire m2 $n1_riser $n1_track [expr {$load_y(0) - $load_dy}] 0.3
via1 $n1_riser [expr {$load_y(0) - $load_dy}]
vwire m1 $n1_riser [expr {$load_y(0) - $load_dy}] [expr {$load_y(1) + $load_dy}] 0.23

# n-well ring on VDD
ring nsc nsd $well_ring_x1 $well_ring_y1 $well_ring_x2 $well_ring_y2
ring_metal [expr {$well_ring_x1 + 0.3}] [expr {$well_ring_y2 - 0.085}] [expr {$well_ring_x2 - 0.3}] [expr {$well_ring_y2 + 0.085}]
port_label VDD m1 [expr {$well_ring_x1 + 1.0}] $well_ring_y2
rect nwell [expr {$well_ring_x1 - 0.4}] [expr {$well_ring_y1 - 0.4}] [expr {$well_ring_x2 + 0.4}] [expr {$well_ring_y2 + 0.4}]
set top_y [expr {$well_ring_y2 + 0.8}]

# gate columns to the bottom edge, mirrored about the middle
set col(INP) [pair_gate 4]
set col(INN) [pair_gate [expr {$row_gates - 5}]]
vwire m3 $col(INP) $pin_y [expr {$row_y($top_row) + $pair_dy}] 0.4
vwire m3 $col(INN) $pin_y [expr {$row_y($top_row) - $pair_dy}] 0.4
for {set r 0} {$r < $rows} {incr r} {
    foreach net {INP INN} side {1 -1} {
        via1 $col($net) [expr {$row_y($r) + $side * $pair_dy}]
        via2 $col($net) [expr {$row_y($r) + $side * $pair_dy}]
    }
}
port_label INP m3 $col(INP) [expr {$pin_y + 0.2}]
port_label INN m3 $col(INN) [expr {$pin_y + 0.2}]

# OUT spine to the top edge
vwire m4 $out_spine $row_y(0) $top_y 0.3
port_label OUT m4 $out_spine [expr {$top_y - 0.2}]
net_label TAIL m2 $x_mid $row_y(0)
net_label N1 m2 $n1_riser $row_y(0)

write_cell tacref_ota
