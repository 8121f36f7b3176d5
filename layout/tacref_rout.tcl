# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tacref_rout.tcl

# device sizes as in xschem/tacref_rout.sch
set unit_l 20.7
set units 20
set shunt 7
set dummies 2
set cap_w 24
set cap_l 24
set cap_columns 3
set cap_rows 3

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set port_names {VREF VSS}

open_cell tacref_rout

# filter capacitor: 3 x 3 mim units about the origin, top plates joined down each column by the kit cell
place rout_filter cap_mim_m3_1 0 0 w $cap_w l $cap_l nx $cap_columns ny $cap_rows
set plate_w [expr {$cap_w + 0.4}]
set plate_h [expr {$cap_l + 0.4}]
set cap_dx [expr {$plate_w + 1.46 + 1.2}]
set cap_dy [expr {$plate_h + 1.2}]
set block_w [expr {$cap_columns * $cap_dx - 1.2}]
set block_h [expr {$cap_rows * $cap_dy - 1.2}]
set block_x1 [expr {-$block_w / 2.0}]
set block_x2 [expr {$block_w / 2.0}]
set block_y1 [expr {-$block_h / 2.0}]
set block_y2 [expr {$block_h / 2.0}]
# the kit's column straps reach 0.6 um past the outer plates
set strap_top [expr {$block_y2 + 0.6}]

# bottom plates joined in m3 across the gaps, so that the via2 pads there are part of the plate (capm.2b)
for {set j 1} {$j < $cap_rows} {incr j} {
    set y [expr {$block_y1 + $j * $cap_dy}]
    rect m3 $block_x1 [expr {$y - 1.2}] $block_x2 $y
    lappend row_gaps [expr {$y - 0.6}]
}
for {set i 1} {$i < $cap_columns} {incr i} {
    set x [expr {$block_x1 + $i * $cap_dx}]
    rect m3 [expr {$x - 1.2}] $block_y1 $x $block_y2
}
set gap_low [lindex $row_gaps 0]
set gap_high [lindex $row_gaps end]
port_label VSS m3 [expr {$block_x1 + 0.5}] $gap_low

# top plate bar above the block
set bar_y [expr {$strap_top + 1.2}]
hwire m4 [expr {$block_x1 + 0.4}] [expr {$block_x2 - 1.86}] $bar_y 1.4
for {set i 0} {$i < $cap_columns} {incr i} {
    set x [expr {$block_x1 + $i * $cap_dx + $plate_w / 2.0}]
    rect m4 [expr {$x - 2.0}] [expr {$block_y2 - 1.0}] [expr {$x + 2.0}] $bar_y
}
port_label VREF m4 [expr {$block_x1 + 1.0}] $bar_y

# resistor row under the block: dummies, ROUT_0 to ROUT_19, RSH_0 to RSH_6, dummies, one guard ring;
# the VSS heads reach the bottom plate through m2 jogs to the two row gaps of the plates
set row_units [expr {$units + $shunt + 2 * $dummies}]
place rout_string res_high_po_1p41 0 0 l $unit_l nx $row_units guard 1
set unit_pitch 1.89
set head_y [expr {$unit_l / 2.0 + 1.0}]
set ring_x [expr {($row_units * $unit_pitch - 0.48) / 2.0 + 0.565}]
proc unit_x {k} {
    global row_units unit_pitch
    return [expr {($k - ($row_units - 1) / 2.0) * $unit_pitch}]
}

# series joins, alternately at the bottom and top heads; RSH_0 starts on ROUT_19's joined head
for {set k 0} {$k < $units - 1} {incr k} {
    set side [expr {$k % 2 ? 1 : -1}]
    hwire m1 [unit_x [expr {$dummies + $k}]] [unit_x [expr {$dummies + $k + 1}]] [expr {$side * $head_y}] 1.0
}
set last_join [expr {($units - 2) % 2 ? 1 : -1}]
set first_shunt [expr {$dummies + $units}]
hwire m1 [unit_x [expr {$first_shunt - 1}]] [unit_x $first_shunt] [expr {$last_join * $head_y}] 1.0
for {set k 0} {$k < $shunt - 1} {incr k} {
    set side [expr {$k % 2 ? $last_join : -$last_join}]
    hwire m1 [unit_x [expr {$first_shunt + $k}]] [unit_x [expr {$first_shunt + $k + 1}]] [expr {$side * $head_y}] 1.0
}

# dummies, the string's VSS end and the ring up to the bottom plate
set vss_heads {}
for {set k 0} {$k < $dummies} {incr k} {
    lappend vss_heads [list $k 1] [list $k -1]
    lappend vss_heads [list [expr {$row_units - 1 - $k}] 1] [list [expr {$row_units - 1 - $k}] -1]
}
lappend vss_heads [list [expr {$dummies + $units - 1}] [expr {-$last_join}]]
lappend vss_heads [list [expr {$first_shunt + $shunt - 1}] [expr {($shunt - 2) % 2 ? -$last_join : $last_join}]]
foreach head $vss_heads {
    lassign $head k side
    set y [expr {$side > 0 ? $gap_high : $gap_low}]
    via1 [unit_x $k] [expr {$side * $head_y}]
    vwire m2 [unit_x $k] [expr {$side * $head_y}] $y 0.4
    via2 [unit_x $k] $y
}
foreach x [list -$ring_x $ring_x] {
    foreach y [list $gap_low $gap_high] {
        ring_tap $x $y v
        via2 $x $y
    }
}

# VREF end out past the sheet and up to the bar
set vref_x [unit_x $dummies]
via1 $vref_x $head_y
vwire m2 $vref_x $head_y $bar_y 0.4
via2 $vref_x $bar_y
via3 $vref_x $bar_y
square m3 $vref_x $bar_y 0.3

write_cell tacref_rout
