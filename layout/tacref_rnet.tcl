# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tacref_rnet.tcl

# unit and device sizes (model, W, L) as in xschem/tacref_rnet.sch
set unit_l 20.7
set gate_n {nfet_01v8_lvt 4 0.15}
set gate_p {pfet_01v8_lvt 8 0.35}
set inverter_n {nfet_01v8 0.5 0.15}
set inverter_p {pfet_01v8 1 0.15}

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set port_names {A B C TA TB VSS TRIM3 TRIM2 TRIM1 TRIM0 VDD}

open_cell tacref_rnet

# unit columns, 32 on the cell's axis
set pitch 1.89
proc px {column} {
    global pitch
    return [expr {($column - 32) * $pitch}]
}
proc ring_x {units} {return [expr {($units * 1.89 - 0.48) / 2.0 + 0.565}]}

# head tracks, from a row's centre
set inner 10.65
set middle 11.35
set outer 12.05
set ring_y 12.995
set ring_edge 13.08

# floor plan, from the bottom: VDD rail, pfet gate tracks, pfets, nfets, nfet gate tracks, the tree's
# fan-out tracks, then the ladder row (3) and the two string rows (2, 1)
set track_pitch 0.6
set fan_pitch 0.75
set rail_y 0.6
set bottom_track0 1.5
set p_w [lindex $gate_p 1]
set n_w [lindex $gate_n 1]
set p_y [expr {6.3 + [gate_dy p $p_w]}]
set p_top [expr {$p_y + $p_w / 2.0}]
set n_bottom [expr {$p_top + 1.2}]
set n_y [expr {$n_bottom + $n_w / 2.0}]
set gap_y [expr {$p_top + 0.6}]
set land_y [expr {$n_y + 0.8}]
set top_track0 [expr {$n_y + [gate_dy n $n_w] + 0.7}]
set fan_track0 [expr {$top_track0 + 7 * $track_pitch + $fan_pitch}]
set y3 [expr {$fan_track0 + 7 * $fan_pitch + 0.8 + $ring_edge}]
set row_pitch [expr {2 * $ring_edge + 0.4}]
set y2 [expr {$y3 + $row_pitch}]
set y1 [expr {$y2 + $row_pitch}]
set units(1) 63
set units(2) 65
set units(3) 65
set cell_x [expr {[ring_x 65] + 0.4}]

proc row_y {row side offset} {
    global y1 y2 y3
    return [expr {[set y$row] + $side * $offset}]
}

# a kit mos with one gate contact, placed so that its diffusion is centred at (x, y)
proc gate_device {name model w l x y side} {
    set shift [expr {[string index $model 0] eq "n" ? 0.155 : 0.095}]
    if {$side eq "top"} {
        place $name $model $x [expr {$y + $shift}] w $w l $l nf 1 guard 0 topc 1 botc 0
    } else {
        place $name $model $x [expr {$y - $shift}] w $w l $l nf 1 guard 0 topc 0 botc 1
    }
}

proc stack {x y top} {
    via1 $x $y
    if {$top >= 3} {via2 $x $y}
    if {$top >= 4} {lift $x $y}
}

# m3 of a via3 alone is under the minimum area
proc lift {x y} {
    via3 $x $y
    square m3 $x $y 0.25
}

# heads on VSS tied to a ring side
proc tie {row side first last ring} {
    set y [row_y $row $side $::middle]
    if {$ring < 0} {
        rect m1 $ring [expr {$y - 1.0}] [expr {[px $last] + 0.655}] [expr {$y + 1.0}]
    } else {
        rect m1 [expr {[px $first] - 0.655}] [expr {$y - 1.0}] $ring [expr {$y + 1.0}]
    }
    ring_contact $ring $y
}

# VSS track over a row's heads
proc vss_track {row side offset} {
    global units
    set ring [ring_x $units($row)]
    set y [row_y $row $side $offset]
    hwire m2 -$ring $ring $y 0.3
    foreach x [list -$ring $ring] {ring_tap $x $y v}
}

# resistor rows
foreach row {1 2 3} {
    place rnet_row$row res_high_po_1p41 0 [set y$row] l $unit_l nx $units($row) guard 1
}

# dummies: two at each row end, one in the middle of rows 1 and 3
foreach row {1 2 3} {
    set first [expr {(65 - $units($row)) / 2}]
    set last [expr {$first + $units($row) - 1}]
    set ring [ring_x $units($row)]
    foreach side {-1 1} {
        tie $row $side $first [expr {$first + 1}] -$ring
        tie $row $side [expr {$last - 1}] $last $ring
    }
}
foreach row {1 3} offset [list $middle $outer] {
    foreach side {-1 1} {
        vss_track $row $side $offset
        via1 [px 32] [row_y $row $side $offset]
    }
}

# string slots: row 2 left to right, then row 1 right to left, A and B alternating
set row2_slots {}
for {set c 2} {$c <= 29} {incr c} {lappend row2_slots $c}
for {set c 35} {$c <= 62} {incr c} {lappend row2_slots $c}
set row1_slots {}
for {set c 61} {$c >= 33} {incr c -1} {lappend row1_slots $c}
for {set c 31} {$c >= 3} {incr c -1} {lappend row1_slots $c}
foreach string {A B} first {0 1} {
    set slots($string) {}
    foreach row {2 1} {
        set list [set row${row}_slots]
        for {set s $first} {$s < [llength $list]} {incr s 2} {lappend slots($string) [list $row [lindex $list $s]]}
    }
}

# elements R1, T1 to T3 and R3, each entering on the heads where the last one left
set elements [concat {1 1 3 3 3} [lrepeat 46 1]]
foreach string {A B} {
    set k 0
    set side 1
    set exit_heads {}
    set last_row 2
    set nodes($string) {}
    foreach size $elements {
        set cols {}
        for {set i 0} {$i < $size} {incr i} {
            lassign [lindex $slots($string) $k] row column
            if {$row != $last_row && $i > 0} {error "a parallel element of $string is split across rows"}
            lappend cols $column
            incr k
        }
        if {$row != $last_row} {
            if {$side != 1} {error "string $string leaves row 2 from a bottom head"}
            set side -1
        }
        set entry {}
        foreach column $cols {lappend entry [list $row $column $side]}
        lappend nodes($string) [concat $exit_heads $entry]
        set side [expr {-$side}]
        set exit_heads {}
        foreach column $cols {lappend exit_heads [list $row $column $side]}
        set last_row $row
    }
    lappend nodes($string) $exit_heads
}

# inner nodes, A on the inner track and B on the outer one
foreach string {A B} offset [list $inner $outer] {
    set count [llength $nodes($string)]
    for {set n 1} {$n < $count - 1} {incr n} {
        array unset group
        foreach head [lindex $nodes($string) $n] {
            lassign $head row column side
            lappend group($row,$side) [px $column]
        }
        foreach key [array names group] {
            lassign [split $key ,] row side
            set y [row_y $row $side $offset]
            set xs [lsort -real $group($key)]
            foreach x $xs {via1 $x $y}
            if {[llength $xs] > 1} {hwire m2 [lindex $xs 0] [lindex $xs end] $y 0.3}
        }

        # climb into row 1
        if {[array size group] == 2} {
            set x2 [lindex $group(2,1) 0]
            set x1 [lindex $group(1,-1) 0]
            set y_from [row_y 2 1 $offset]
            set y_to [row_y 1 -1 $offset]
            if {$offset == $inner} {
                if {abs($x1 - $x2) > 0.001} {error "the climb of string $string is not straight"}
                stack $x2 $y_from 3
                stack $x1 $y_to 3
                vwire m3 $x2 $y_from $y_to 0.3
            } else {
                set y_gap [expr {($y1 + $y2) / 2.0}]
                vwire m2 $x2 $y_from $y_gap 0.3
                hwire m2 $x2 $x1 $y_gap 0.3
                vwire m2 $x1 $y_gap $y_to 0.3
            }
        }
    }
}

# string ends on VSS
foreach string {A B} {
    foreach head [lindex $nodes($string) end] {
        lassign $head row column side
        if {$row != 1 || $side != 1 || $column > 4} {error "string $string ends away from the row 1 dummies"}
    }
}
tie 1 1 1 4 -[ring_x $units(1)]

# R2 in the middle of row 2
set r2_cols {30 31 32 33 34}
for {set i 0} {$i < 4} {incr i} {
    set side [expr {$i % 2 ? 1 : -1}]
    hwire m1 [px [lindex $r2_cols $i]] [px [lindex $r2_cols [expr {$i + 1}]]] [row_y 2 $side $middle] 2.0
}

# ports A and B. Each label sits 3 um from its string's first head, and R2's feed leaves B at the
# label: 7.5 ohm of wire shared with R2's current put -24 ppm on the taps' balance.
foreach string {A B} offset [list $inner $outer] {
    lassign [lindex $nodes($string) 0 0] row column side
    set x [px $column]
    set y [row_y $row $side $offset]
    via1 $x $y
    hwire m2 -$cell_x $x $y 0.3
    set label_x($string) [expr {$x - 3.0}]
    port_label $string m2 $label_x($string) $y
}
set y [row_y 2 1 $middle]
vwire m2 $label_x(B) $y [row_y 2 1 $outer] 0.3
hwire m2 $label_x(B) [px 30] $y 0.3
via1 [px 30] $y

# port C
set y [row_y 2 -1 $middle]
stack [px 34] $y 3
set vss_x [ring_x 65]
hwire m3 [px 34] [expr {$vss_x - 0.5}] $y 0.3
port_label C m3 [expr {$vss_x - 0.7}] $y


# side ladders, one serpentine of 30 units a string. L1 runs from P on the first unit's top head to Q on
# the bottom heads of units 14 and 15, and L2 from Q to S on the last unit's top head. Node n joins units
# n - 1 and n, even nodes on the top heads, so L2 is L1 mirrored about Q.
set ladder_base(A) 2
set ladder_base(B) 33
proc ladder_x {ladder local} {
    global ladder_base
    return [px [expr {$ladder_base($ladder) + $local}]]
}
proc node_side {n} {return [expr {$n % 2 ? -1 : 1}]}
foreach ladder {A B} {
    for {set n 1} {$n < 30} {incr n} {
        hwire m1 [ladder_x $ladder [expr {$n - 1}]] [ladder_x $ladder $n] [row_y 3 [node_side $n] $middle] 2.0
    }
}

# P, Q and S down to the ladders, m4 over the rows and m3 along row 2's bottom tracks. B's S runs in m4
# over row 2's bottom heads because the three m3 tracks there are taken.
proc over {string node column} {
    set columns {}
    foreach head [lindex $::nodes($string) $node] {lappend columns [lindex $head 1]}
    if {$column < [tcl::mathfunc::min {*}$columns] || $column > [tcl::mathfunc::max {*}$columns]} {
        error "column $column is off node $node of string $string"
    }
}
proc land {x y_from y_to} {
    via3 $x $y_from
    vwire m4 $x $y_to $y_from 0.4
    stack $x $y_to 4
}
set row3_top [row_y 3 1 $inner]
set row3_low [row_y 3 -1 $inner]

# P from string node 2 on row 2's top heads
foreach string {A B} offset [list $inner $outer] leave {4.5 6.5} {
    over $string 2 $leave
    set x [px $leave]
    set y [row_y 2 1 $offset]
    via2 $x $y
    lift $x $y
    set channel [row_y 2 -1 $middle]
    vwire m4 $x $y $channel 0.4
    via3 $x $channel
    set to [ladder_x $string 0]
    hwire m3 $to $x $channel 0.3
    land $to $channel $row3_top
}

# Q from string node 3 on row 2's bottom heads, across row 3 to the joint of the ladders
foreach string {A B} offset [list $inner $outer] leave {8.5 9.5} {
    over $string 3 $leave
    set x [px $leave]
    set y [row_y 2 -1 $offset]
    via2 $x $y
    set to [ladder_x $string 14.5]
    hwire m3 $x $to $y 0.3
    land $to $y $row3_low
    set q_x($string) $to
}

# S from string node 4 on row 2's top heads
over A 4 18.5
set x [px 18.5]
set y [row_y 2 1 $inner]
via2 $x $y
lift $x $y
set channel [row_y 2 -1 $inner]
vwire m4 $x $y $channel 0.4
via3 $x $channel
set to [ladder_x A 29]
hwire m3 $x $to $channel 0.3
land $to $channel $row3_top

over B 4 21.5
set x [px 21.5]
set y [row_y 2 1 $outer]
via2 $x $y
lift $x $y
set channel [row_y 2 -1 9.9]
vwire m4 $x $y [expr {$channel - 0.15}] 0.4
set to [ladder_x B 29]
hwire m4 $x $to $channel 0.3
vwire m4 $to [expr {$channel + 0.15}] $row3_top 0.4
stack $to $row3_top 4

# tree input j is serpentine node 23 - j (L2_8 for j = 0, Q for j = 8, L1_8 for j = 15), and its gate
# sits at slot 2j of the tree
set row3_bottom [expr {$y3 - $ring_y}]
proc tree_input {n} {return [expr {$n >= 8 && $n <= 23}]}

# lines over the ladders, alike on A and B, every top node down over the gap between its units
foreach ladder {A B} {
    for {set n 2} {$n < 30} {incr n 2} {
        set x [ladder_x $ladder [expr {$n - 0.5}]]
        stack $x $row3_top 3
        if {$ladder eq "A" && [tree_input $n]} {
            set riser_top($n) [expr {$row3_top + 0.15}]
        } else {
            vwire m3 $x $row3_bottom [expr {$row3_top + 0.15}] 0.3
        }
    }
}
for {set n 9} {$n <= 23} {incr n 2} {
    set x [ladder_x A [expr {$n - 0.5}]]
    if {$n != 15} {stack $x $row3_low 3}
    set riser_top($n) [expr {$row3_low + 0.15}]
}

# tree in 31 slots under the A ladder, slot 0 on the right: level 0 on the even ones, each upper gate
# between the two that feed it, slot 15 free. The msb gate at slot 7 takes N2_0 with TRIM3 on its nfet,
# which is the exchange that puts code 0 on Q.
proc slot_x {i} {return [ladder_x A [expr {29.5 - $i}]]}
set flip -1

# fan-out. Inputs moving right take higher tracks the further they move, and those moving left take
# higher tracks the later they come, so no riser meets the gate line that leaves under it.
for {set j 0} {$j < 16} {incr j} {
    set n [expr {23 - $j}]
    set x_node [ladder_x A [expr {$n - 0.5}]]
    set x_gate [slot_x [expr {2 * $j}]]
    if {$j < 7} {
        set track [expr {6 - $j}]
    } elseif {$j > 7} {
        set track [expr {$j - 8}]
    } else {
        set track 0
    }
    set y [expr {$fan_track0 + $track * $fan_pitch}]
    if {$j == 7} {
        vwire m3 $x_node [expr {$land_y - 0.2}] $riser_top($n) 0.3
    } else {
        vwire m3 $x_node $y $riser_top($n) 0.3
        via2 $x_node $y
        hwire m2 $x_node $x_gate $y 0.3
        via2 $x_gate $y
        vwire m3 $x_gate [expr {$land_y - 0.2}] $y 0.3
    }
}

# gate tracks, one a signal
set signals {TRIM0 TRIMB0 TRIM1 TRIMB1 TRIM2 TRIMB2 TRIM3 TRIMB3}
foreach signal $signals {
    set j [lsearch $signals $signal]
    set top_track($signal) [expr {$top_track0 + $j * $track_pitch}]
    set bottom_track($signal) [expr {$bottom_track0 + $j * $track_pitch}]
    set uses($signal) {}
}
proc complement {signal} {
    if {[string match TRIMB* $signal]} {return TRIM[string range $signal 5 end]}
    return TRIMB[string range $signal 4 end]
}

# transmission gate: nfet over pfet, strips joined across the gap
proc pass_gate {name x top_y bottom_y} {
    global gate_n gate_p n_y p_y p_top n_bottom
    lassign $gate_n model w l
    gate_device mn$name $model $w $l $x $n_y top
    set pad [expr {$n_y + [gate_dy n $w]}]
    vwire m1 $x $pad $top_y 0.23
    via1 $x $top_y
    lassign $gate_p model w l
    gate_device mp$name $model $w $l $x $p_y bottom
    set pad [expr {$p_y - [gate_dy p $w]}]
    vwire m1 $x $bottom_y $pad 0.23
    via1 $x $bottom_y
    foreach side {-1 1} {
        rect m1 [expr {$x + $side * 0.105}] [expr {$p_top - 0.63}] [expr {$x + $side * 0.435}] [expr {$n_bottom + 0.2}]
    }
}

# nets over the pfets
set middle_track(N0) [expr {$p_top - 0.45}]
set middle_track(N1) [expr {$p_top - 1.05}]
set middle_track(N2) [expr {$p_top - 1.65}]
set middle_track(TA) [expr {$p_top - 2.25}]

for {set i 0} {$i <= 30} {incr i} {
    set x [slot_x $i]
    if {$i % 2 == 0} {
        set j [expr {$i / 2}]
        set name 0_$j
        set signal [expr {$j % 2 ? "TRIM0" : "TRIMB0"}]
        set in_side [expr {$j % 2 ? 1 : -1}]
        set in ladder
        set out N0_[expr {$j / 2}]
    } elseif {$i % 4 == 1} {
        set k [expr {($i - 1) / 4}]
        set name 1_$k
        set signal [expr {$k % 2 ? "TRIM1" : "TRIMB1"}]
        set in_side -1
        set in N0_$k
        set out N1_[expr {$k / 2}]
    } elseif {$i % 8 == 3} {
        set m [expr {($i - 3) / 8}]
        set name 2_$m
        set signal [expr {$m % 2 ? "TRIM2" : "TRIMB2"}]
        set in_side -1
        set in N1_$m
        set out N2_[expr {$m / 2}]
    } elseif {$i == 7 || $i == 23} {
        set name 3_[expr {$i == 7 ? 1 : 0}]
        set signal [expr {$i == 7 ? "TRIM3" : "TRIMB3"}]
        set in_side -1
        set in N2_[expr {$i == 7 ? 0 : 1}]
        set out TA
    } else {
        continue
    }
    pass_gate $name $x $top_track($signal) $bottom_track([complement $signal])
    lappend uses($signal) $x
    lappend uses([complement $signal]) $x
    set side [expr {$flip * $in_side}]
    if {$in eq "ladder"} {
        stack [expr {$x + $side * 0.22}] $land_y 3
    } else {
        lappend taps($in) [expr {$x + $side * 0.32}]
    }
    lappend taps($out) [expr {$x - $side * 0.32}]
}
foreach net [array names taps] {
    set y $middle_track([lindex [split $net _] 0])
    set xs [lsort -real $taps($net)]
    foreach x $xs {via1 $x $y}
    hwire m2 [lindex $xs 0] [lindex $xs end] $y 0.3
}

# port TA
set x [slot_x 15]
via2 $x $middle_track(TA)
vwire m3 $x 0 $middle_track(TA) 0.3
port_label TA m3 $x 0.2

# inverters, TRIM3 first
set inverter_x0 [expr {[slot_x 0] + 2.8}]
set inverter_pitch 2.6
lassign $inverter_n model_n w_n l_n
lassign $inverter_p model_p w_p l_p
set inv_n_y [expr {$n_bottom + $w_n / 2.0}]
set inv_p_y [expr {$p_top - $w_p / 2.0}]
for {set bit 3} {$bit >= 0} {incr bit -1} {
    set x [expr {$inverter_x0 + (3 - $bit) * $inverter_pitch}]
    set inverter_x($bit) $x
    gate_device mni$bit $model_n $w_n $l_n $x $inv_n_y bottom
    gate_device mpi$bit $model_p $w_p $l_p $x $inv_p_y top
    set source [expr {$x - 0.7}]
    set drain [expr {$x + 0.75}]
    foreach y [list $inv_n_y $inv_p_y] {
        hwire m1 $source [expr {$x - 0.22}] $y 0.23
        hwire m1 [expr {$x + 0.22}] $drain $y 0.23
    }
    vwire m1 $x [expr {$inv_p_y + [gate_dy p $w_p] - 0.115}] [expr {$inv_n_y - [gate_dy n $w_n] + 0.115}] 0.36
    vwire m1 $drain $inv_p_y $inv_n_y 0.23
    vwire m1 $source $inv_n_y $row3_bottom 0.23
    mcon [expr {$source - 0.2}] [expr {$row3_bottom - 0.085}] [expr {$source + 0.2}] [expr {$row3_bottom + 0.085}]
    vwire m1 $source $rail_y $inv_p_y 0.23

    stack $x $gap_y 3
    stack $drain $gap_y 3
    vwire m3 $x 0 $top_track(TRIM$bit) 0.3
    vwire m3 $drain $bottom_track(TRIMB$bit) $top_track(TRIMB$bit) 0.3
    foreach signal [list TRIM$bit TRIMB$bit] column [list $x $drain] {
        via2 $column $top_track($signal)
        via2 $column $bottom_track($signal)
        lappend uses($signal) $column
    }
    port_label TRIM$bit m3 $x 0.2
}

# gate tracks
foreach signal $signals {
    set xs [lsort -real $uses($signal)]
    hwire m2 [lindex $xs 0] [lindex $xs end] $top_track($signal) 0.3
    hwire m2 [lindex $xs 0] [lindex $xs end] $bottom_track($signal) 0.3
}

# TB's chain, four stages of four gates in parallel, with Q of B on the first stage's left strips
set chain_x0 [expr {$inverter_x(0) + 0.75 + 2.8}]
set chain_track(0) [expr {$p_top - 0.45}]
set chain_track(1) [expr {$p_top - 1.05}]
set chain_track(2) [expr {$p_top - 1.65}]
set chain_nets {QB DB_1 DB_2 DB_3 TB}
foreach net $chain_nets track {2 1 0 1 0} {
    set chain_y($net) $chain_track($track)
    set chain_taps($net) {}
}
for {set u 0} {$u < 16} {incr u} {
    set x [expr {$chain_x0 + $u * $pitch}]
    set stage [expr {$u / 4}]
    pass_gate db$u $x $top_track0 $bottom_track0
    lappend chain_taps([lindex $chain_nets $stage]) [expr {$x - 0.32}]
    lappend chain_taps([lindex $chain_nets [expr {$stage + 1}]]) [expr {$x + 0.32}]
}
set chain_x1 $x
set tb_x [expr {$chain_x1 + 1.2}]
set q_drop $q_x(B)
stack $q_drop $row3_low 3
vwire m3 $q_drop $chain_y(QB) $row3_low 0.3
via2 $q_drop $chain_y(QB)
foreach net $chain_nets {
    set xs [lsort -real $chain_taps($net)]
    foreach x $xs {via1 $x $chain_y($net)}
    if {$net eq "QB"} {lappend xs $q_drop}
    if {$net eq "TB"} {lappend xs $tb_x}
    set xs [lsort -real $xs]
    hwire m2 [lindex $xs 0] [lindex $xs end] $chain_y($net) 0.3
}

# port TB
via2 $tb_x $chain_y(TB)
vwire m3 $tb_x 0 $chain_y(TB) 0.3
port_label TB m3 $tb_x 0.2

# n-well and VDD rail
set well_x1 [expr {[slot_x 30] - 1.5}]
set well_x2 [expr {$tb_x + 1.0}]
rect nwell $well_x1 0.1 $well_x2 [expr {$p_top + 0.6}]
set rail_x1 [expr {$well_x1 + 0.3}]
set rail_x2 [expr {$well_x2 - 0.3}]
hwire li $rail_x1 $rail_x2 $rail_y 0.17
hwire nsd [expr {$rail_x1 + 0.3}] [expr {$rail_x2 - 0.3}] $rail_y 0.17
hwire nsc [expr {$rail_x1 + 0.6}] [expr {$rail_x2 - 0.6}] $rail_y 0.17
hwire mcon [expr {$rail_x1 + 0.6}] [expr {$rail_x2 - 0.6}] $rail_y 0.17
hwire m1 [expr {$rail_x1 + 0.5}] [expr {$rail_x2 - 0.5}] $rail_y 0.4
port_label VDD m1 [expr {$rail_x1 + 0.8}] $rail_y

# substrate tap over the gate tracks. The fan-out puts row 3's ring more than 15 um from the nfets
# (LU.2), so the strip is joined to that ring in li at both ends.
set tap_y [expr {$fan_track0 - $fan_pitch / 2.0}]
set tap_x1 [expr {$well_x1 + 0.3}]
set tap_x2 [expr {$well_x2 - 0.3}]
hwire li $tap_x1 $tap_x2 $tap_y 0.17
hwire psd [expr {$tap_x1 + 0.3}] [expr {$tap_x2 - 0.3}] $tap_y 0.17
hwire psc [expr {$tap_x1 + 0.6}] [expr {$tap_x2 - 0.6}] $tap_y 0.17
foreach x [list $tap_x1 $tap_x2] {
    vwire li [expr {$x + ($x < 0 ? 0.085 : -0.085)}] [expr {$tap_y - 0.085}] $row3_bottom 0.17
}

# chain gates held on, nfets on VDD from the rail and pfets on VSS from row 3's ring
set x [expr {$chain_x0 - 1.2}]
stack $x $rail_y 3
vwire m3 $x $rail_y $top_track0 0.3
via2 $x $top_track0
hwire m2 $x $chain_x1 $top_track0 0.3
set x [expr {$chain_x0 - 2.0}]
mcon [expr {$x - 0.2}] [expr {$row3_bottom - 0.085}] [expr {$x + 0.2}] [expr {$row3_bottom + 0.085}]
vwire m1 $x $bottom_track0 $row3_bottom 0.23
via1 $x $bottom_track0
hwire m2 $x $chain_x1 $bottom_track0 0.3

# rings joined up both sides
set y_low [row_y 3 -1 $outer]
set y_high [row_y 1 1 $middle]
foreach x [list -$vss_x $vss_x] {
    vwire m3 $x $y_low $y_high 0.3
    foreach side {-1 1} {
        via2 $x [row_y 3 $side $outer]
        hwire m2 [expr {$x < 0 ? $x : [ring_x 63]}] [expr {$x < 0 ? -[ring_x 63] : $x}] [row_y 1 $side $middle] 0.3
        via2 $x [row_y 1 $side $middle]
    }
    foreach y [list [expr {$y2 - 5.0}] $y2 [expr {$y2 + 5.0}]] {
        ring_tap $x $y v
        via2 $x $y
    }
}
port_label VSS m3 -$vss_x [expr {$y_low + 0.3}]

write_cell tacref_rnet
