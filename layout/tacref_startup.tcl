# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tacref_startup.tcl

# device sizes (per-finger W, L) as in xschem/tacref_startup.sch
set stack_w 0.42
set stack_l 20
set feed_w 2
set hyst_w 4
set feed_l 10
set switch_w 1
set switch_l 1
set detect_w 1
set detect_l 4
set mirror_w 2
set mirror_l 2
set cut_w 0.42
set cut_l 2
set gate_sw_w 1
set gate_sw_l 0.5
set weak_w 0.42
set weak_l 14
set strong_w 1
set strong_l 1
set logic_p_w 1
set logic_n_w 0.5
set logic_l 0.15
# MS9/MS10 (4/4) and MS11/MS12 (1/8) are drawn as two parallel halves each, for a common centroid
set pair_w 2
set pair_l 4
set load_w 0.5
set load_l 8

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set port_names {VDD VSS EN G A}

open_cell tacref_startup

# a kit mos with both gate contacts, remembered by name for its strips and gate
proc device {name type x y w l nf} {
    global dev
    place $name $type $x $y w $w l $l nf $nf guard 0
    set dev($name) [list $x $y $w $l $nf [string index $type 0]]
}

proc strip_of {name k} {
    global dev
    lassign $dev($name) x y w l nf
    return [strip $x $l $nf $k]
}

proc gate_of {name k} {
    global dev
    lassign $dev($name) x y w l nf
    return [gate_x $x $l $nf $k]
}

# y of the gate contacts on the side toward (+1) or away from (-1) increasing y
proc pad_y {name side} {
    global dev
    lassign $dev($name) x y w l nf type
    return [expr {$y + $side * [gate_dy $type $w]}]
}

# m1 from an outer strip out to a column 0.6 beyond it, at the device's centre line
proc stub {name k side} {
    global dev
    lassign $dev($name) x y
    set sx [strip_of $name $k]
    set cx [expr {$sx + $side * 0.6}]
    hwire m1 $sx $cx $y 0.23
    return $cx
}

proc column {x y1 y2} {vwire m1 $x $y1 $y2 0.23}

# m1 at (x, y1) through m3 onto m1 at (x, y2)
proc lift {x y1 y2} {
    via1 $x $y1
    via2 $x $y1
    vwire m3 $x $y1 $y2 0.4
    via2 $x $y2
    via1 $x $y2
}

# channel tracks, top row first; nets in one row must not overlap in x
set row_n 10.0
set track_pitch 0.8
set track_rows {ENB {RC X} NS OB O {DR SU} {G EN} {A SX}}
set track_top [expr {$row_n + 2.2 + ([llength $track_rows] - 1) * $track_pitch}]
set i 0
foreach nets $track_rows {
    foreach net $nets {
        set track($net) [expr {$track_top - $i * $track_pitch}]
        set span($net) {}
    }
    incr i
}

proc land {net x} {
    global track span
    via1 $x $track($net)
    lappend span($net) $x
}

proc land3 {net x} {
    global track span
    via2 $x $track($net)
    lappend span($net) $x
}

# m1 column from (x, y) to the net's track, with its via
proc to_track {net x y} {
    global track
    column $x $y $track($net)
    land $net $x
}

# tap strip under an m1 rail
proc rail {kind x1 x2 y} {
    hwire li $x1 $x2 $y 0.17
    hwire [expr {$kind eq "n" ? "nsd" : "psd"}] [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $y 0.17
    hwire [expr {$kind eq "n" ? "nsc" : "psc"}] [expr {$x1 + 0.6}] [expr {$x2 - 0.6}] $y 0.17
    hwire mcon [expr {$x1 + 0.6}] [expr {$x2 - 0.6}] $y 0.17
    hwire m1 [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] $y 0.4
}

# a dummy with every terminal on one m1 plate, carried to the rail at rail_y
proc dummy {name type x y w l rail_y} {
    device $name $type $x $y $w $l 1
    set half [expr {$l / 2.0 + 0.26}]
    set top [expr {[gate_dy [string index $type 0] $w] + 0.115}]
    rect m1 [expr {$x - $half}] [expr {$y - $top}] [expr {$x + $half}] [expr {$y + $top}]
    rect m1 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $rail_y
}

# floor plan
set cell_x1 75.4
set row_p [expr {$track_top + 1.6}]
set mid_rail [expr {$row_p + 2.0}]
set row_feed [expr {$mid_rail + 3.1}]
set row_stack [expr {$row_feed + 3.5}]
set row_stack2 [expr {$row_stack + 1.8}]
set top_rail [expr {$row_stack2 + 1.4}]
set vss_rail [expr {$row_n - 2.5}]
set row_weak [expr {$row_n - 4.0}]
set centre 30.0

# comparator loads MS11 MS12: fingers A B B A on one diffusion, all gates on DR, end dummies
device mload pfet_01v8_lvt $centre $row_p $load_w $load_l 4
set dr_left [stub mload 0 -1]
set dr_right [stub mload 4 1]
gate_bar $dr_left $dr_right [pad_y mload -1]
column $dr_left [pad_y mload -1] $row_p
column $dr_right [pad_y mload -1] $row_p
to_track DR $dr_left [pad_y mload -1]
to_track DR $dr_right [pad_y mload -1]
foreach k {1 3} {
    set x [strip_of mload $k]
    via1 $x $row_p
    vwire m2 $x $row_p $mid_rail 0.4
    via1 $x $mid_rail
}
set load_dummy_dx [expr {$dr_right - $centre + 0.115 + 0.3 + $load_l / 2.0 + 0.26}]
dummy mload_dl pfet_01v8_lvt [expr {$centre - $load_dummy_dx}] $row_p $load_w $load_l $mid_rail
dummy mload_dr pfet_01v8_lvt [expr {$centre + $load_dummy_dx}] $row_p $load_w $load_l $mid_rail

# comparator pair MS9 (R) and MS10 (A): fingers R A A R on one diffusion, end dummies
device mpair nfet_01v8_lvt $centre $row_n $pair_w $pair_l 4
set pair_left [stub mpair 0 -1]
set pair_right [stub mpair 4 1]
to_track DR $pair_left $row_n
to_track DR $pair_right $row_n
set a_top [pad_y mpair 1]
gate_bar [gate_of mpair 1] [gate_of mpair 2] $a_top
set a_x [expr {$centre - 1.2}]
to_track A $a_x $a_top
set pair_dummy_dx [expr {$pair_right - $centre + 0.115 + 0.3 + $pair_l / 2.0 + 0.26}]
dummy mpair_dl nfet_01v8_lvt [expr {$centre - $pair_dummy_dx}] $row_n $pair_w $pair_l $vss_rail
dummy mpair_dr nfet_01v8_lvt [expr {$centre + $pair_dummy_dx}] $row_n $pair_w $pair_l $vss_rail

# comparator output O: loads' middle strip straight down to the pair's, tapped on its track
set o_y [expr {$row_n + 0.5}]
via1 $centre $row_p
via2 $centre $row_p
vwire m3 $centre $row_p $o_y 0.4
via2 $centre $o_y
via1 $centre $o_y
land3 O $centre

# tail node CT: the pair's source strips joined in m2 over to MS13
set ct_y [expr {$row_n - 0.5}]
set ms13_x [expr {$centre + $pair_dummy_dx + $pair_l / 2.0 + 0.29 + 0.75 + $mirror_l / 2.0 + 0.29}]
device ms13 nfet_01v8 $ms13_x $row_n $mirror_w $mirror_l 1
foreach x [list [strip_of mpair 1] [strip_of mpair 3] [strip_of ms13 0]] {via1 $x $ct_y}
hwire m2 [strip_of mpair 1] [strip_of ms13 0] $ct_y 0.4

# bias mirror: MS13 tail, MSS detector sink, MS5 diode, all gates on NS
set vss_13 [stub ms13 1 1]
column $vss_13 $vss_rail $row_n
to_track NS $ms13_x [pad_y ms13 1]
set mss_x [expr {$vss_13 + $mirror_l / 2.0 + 0.745}]
device mss nfet_01v8 $mss_x $row_n $mirror_w $mirror_l 1
stub mss 0 -1
set x_mss [stub mss 1 1]
to_track NS $mss_x [pad_y mss 1]
to_track X $x_mss $row_n
set ms5_x [expr {$x_mss + 0.7 + $mirror_l / 2.0 + 0.745}]
device ms5 nfet_01v8 $ms5_x $row_n $mirror_w $mirror_l 1
to_track NS [stub ms5 0 -1] $row_n
to_track NS $ms5_x [pad_y ms5 1]
set vss_5 [stub ms5 1 1]
column $vss_5 $vss_rail $row_n

# EN switch MS18 and strong injector MIS, sharing GI
set ms18_x [expr {$vss_5 + 0.7 + $gate_sw_l / 2.0 + 0.745}]
device ms18 nfet_01v8 $ms18_x $row_n $gate_sw_w $gate_sw_l 1
to_track G [stub ms18 0 -1] $row_n
to_track EN $ms18_x [pad_y ms18 1]
set gi_x [stub ms18 1 1]
set mis_x [expr {$gi_x + $strong_l / 2.0 + 0.745}]
device mis nfet_01v8 $mis_x $row_n $strong_w $strong_l 1
stub mis 0 -1
to_track SX $mis_x [pad_y mis 1]
set vss_mis [stub mis 1 1]
column $vss_mis $vss_rail $row_n

# weak injector MI below, drain lifted onto GI, gate to SU right of G's track
set mi_x [expr {$gi_x + $weak_l / 2.0 + 0.745}]
device mi nfet_01v8 $mi_x $row_weak $weak_w $weak_l 1
stub mi 0 -1
set vss_mi [stub mi 1 1]
column $vss_mi $row_weak $vss_rail
lift $gi_x $row_weak $row_n
set su_y [pad_y mi 1]
via1 $mi_x $su_y
via2 $mi_x $su_y
vwire m3 $mi_x $su_y $track(SU) 0.4
land3 SU $mi_x

# replica feed cut-off MS3N: RC from the stack, gate G, source R
set r_x [expr {$centre - $pair_dummy_dx - $pair_l / 2.0 - 0.26 - 0.48}]
set ms3n_x [expr {$r_x - $cut_l / 2.0 - 0.745}]
device ms3n nfet_01v8 $ms3n_x $row_n $cut_w $cut_l 1
to_track RC [stub ms3n 0 -1] $row_n
to_track G $ms3n_x [pad_y ms3n 1]
stub ms3n 1 1

# replica node R: MS3N's source down to the pair's R gates (m2), and on to QR's emitter
set r_y [pad_y mpair -1]
column $r_x $r_y $row_n
via1 $r_x $r_y
foreach k {0 3} {via1 [gate_of mpair $k] $r_y}
hwire m2 $r_x [gate_of mpair 3] $r_y 0.4

# replica pnp QR: the kit cell, strapped as the core's Q1
set q_llx [expr {$r_x - 3.35}]
set q_lly [expr {$vss_rail - 6.7}]
box [f $q_llx]um [f $q_lly]um [f $q_llx]um [f $q_lly]um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 qr
set q_ex [expr {$q_llx + 3.35}]
set q_ey [expr {$q_lly + 3.35}]
via1 $q_ex $q_ey
vwire m2 $q_ex $q_ey $r_y 0.4
rect mcon [expr {$q_llx + 1.5}] [expr {$q_lly + 5.49}] [expr {$q_llx + 5.2}] [expr {$q_lly + 5.66}]
rect mcon [expr {$q_llx + 0.5}] [expr {$q_lly + 6.24}] [expr {$q_llx + 6.2}] [expr {$q_lly + 6.41}]
rect m1 [expr {$q_llx + 0.3}] [expr {$q_lly + 5.40}] [expr {$q_llx + 6.4}] $vss_rail

# substrate rail, broken over the pnp's own collector ring
rail p 0.3 [expr {$q_llx - 0.4}] $vss_rail
rail p [expr {$q_llx + 7.1}] $cell_x1 $vss_rail
hwire m1 0.8 [expr {$cell_x1 - 0.5}] $vss_rail 0.4
port_label VSS m1 1.0 $vss_rail

# replica feed MS6, hysteresis MS7 with its switch MS8, detector MSD: one row, gates joined on top
set ms6_x [expr {3.915 + $feed_l / 2.0 + 0.745}]
device ms6 pfet_01v8_lvt $ms6_x $row_feed $feed_w $feed_l 1
set vdd_6 [stub ms6 0 -1]
set r_feed [stub ms6 1 1]
set ms7_x [expr {$r_feed + $feed_l / 2.0 + 0.745}]
device ms7 pfet_01v8_lvt $ms7_x $row_feed $hyst_w $feed_l 1
stub ms7 0 -1
set rh_x [stub ms7 1 1]
set ms8_x [expr {$rh_x + $switch_l / 2.0 + 0.745}]
device ms8 pfet_01v8 $ms8_x $row_feed $switch_w $switch_l 1
stub ms8 0 -1
set vdd_8 [stub ms8 1 1]
set msd_x [expr {$vdd_8 + $detect_l / 2.0 + 0.745}]
device msd pfet_01v8_lvt $msd_x $row_feed $detect_w $detect_l 1
stub msd 0 -1
set x_msd [stub msd 1 1]
foreach x [list $vdd_6 $vdd_8] {column $x $mid_rail $row_feed}
if {abs($r_feed - $r_x) > 0.001} {error "R columns of MS6 and MS3N do not align"}
via1 $r_x $row_feed
via2 $r_x $row_feed
vwire m3 $r_x $row_feed $row_n 0.4
via2 $r_x $row_n
via1 $r_x $row_n
set g_bar [pad_y ms7 1]
gate_bar $ms6_x $msd_x $g_bar
column $ms6_x [pad_y ms6 1] $g_bar
column $msd_x [pad_y msd 1] $g_bar
drop $ms6_x $g_bar $track(G)
land3 G $ms6_x
drop $ms8_x [pad_y ms8 -1] $track(OB)
land3 OB $ms8_x
drop $x_msd $row_feed $track(X)
land3 X $x_msd

# always-on stacks MS3A-C and MS4A-C: three fingers in series on one diffusion each
set rc_drop 2.9
set ms3_x [expr {$rc_drop + 0.6 + 1.5 * [pitch $stack_l]}]
set ms4_x [expr {$ms3_x - 1.0}]
device ms3 pfet_01v8_lvt $ms3_x $row_stack $stack_w $stack_l 3
device ms4 pfet_01v8_lvt $ms4_x $row_stack2 $stack_w $stack_l 3
set rc_x [stub ms3 0 -1]
set ns_x [stub ms4 0 -1]
set vdd_spine [expr {[strip_of ms3 3] + 0.7}]
foreach name {ms3 ms4} {
    hwire m1 [strip_of $name 3] $vdd_spine [lindex $dev($name) 1] 0.23
    gate_bar 0.9 [gate_of $name 2] [pad_y $name -1]
}
column $vdd_spine $mid_rail $top_rail
column 0.9 [pad_y ms3 -1] [pad_y ms4 -1]
drop $rc_x $row_stack $track(RC)
land3 RC $rc_x
drop $ns_x $row_stack2 $track(NS)
land3 NS $ns_x
drop 0.9 [pad_y ms3 -1] $track(ENB)
land3 ENB 0.9

# supply rails with their n-well taps
rail n 0.3 $cell_x1 $mid_rail
rail n 0.3 $cell_x1 $top_rail
port_label VDD m1 1.0 $mid_rail

# logic: pfets above the channel, nfets below, inputs and outputs as m1 columns across it
set logic_p_y [expr {$row_p + ($logic_p_w - $load_w) / 2.0}]
proc logic_pair {name_p name_n x} {
    global logic_p_y row_n logic_p_w logic_n_w logic_l
    device $name_p pfet_01v8 $x $logic_p_y $logic_p_w $logic_l 1
    device $name_n nfet_01v8 $x $row_n $logic_n_w $logic_l 1
    column $x [pad_y $name_n 1] [pad_y $name_p -1]
    # the outer gate contacts alone are under m1's minimum area
    column $x [pad_y $name_p 1] [expr {[pad_y $name_p 1] + 0.4}]
    column $x [expr {[pad_y $name_n -1] - 0.4}] [pad_y $name_n -1]
}

proc inverter {name_p name_n x in out} {
    global logic_p_y row_n mid_rail vss_rail
    logic_pair $name_p $name_n $x
    set left [stub $name_p 0 -1]
    stub $name_n 0 -1
    set right [stub $name_p 1 1]
    stub $name_n 1 1
    column $left $logic_p_y $mid_rail
    column $left $vss_rail $row_n
    column $right $row_n $logic_p_y
    land $in $x
    land $out $right
}

set logic_x [expr {$vss_mis + 1.4}]
inverter ms14 ms15 $logic_x O OB
inverter ms16 ms17 [expr {$logic_x + 2.1}] OB SU

# SX = SU and not X: MSP1 MSP2 in series, MSN1 MSN2 in parallel
set nor_x [expr {$logic_x + 4.2}]
set nor_x2 [expr {$nor_x + 1.64}]
logic_pair msp1 msn1 $nor_x
logic_pair msp2 msn2 $nor_x2
set vdd_nor [stub msp1 0 -1]
column $vdd_nor $logic_p_y $mid_rail
hwire m1 [strip_of msp1 1] [strip_of msp2 0] $logic_p_y 0.23
set sx_left [stub msn1 0 -1]
hwire m1 [strip_of msn1 1] [strip_of msn2 0] $row_n 0.23
column [expr {($nor_x + $nor_x2) / 2.0}] $vss_rail $row_n
set sx_right [stub msp2 1 1]
stub msn2 1 1
column $sx_right $row_n $logic_p_y
to_track SX $sx_left $row_n
land SX $sx_right
land OB $nor_x
land X $nor_x2

inverter ms1 ms2 [expr {$nor_x2 + 2.46}] EN ENB

# MSXD clears X while EN is low
set msxd_x [expr {$nor_x2 + 4.56}]
device msxd nfet_01v8 $msxd_x $row_n $logic_n_w $logic_l 1
to_track X [stub msxd 0 -1] $row_n
to_track ENB $msxd_x [pad_y msxd 1]
column $msxd_x [expr {[pad_y msxd -1] - 0.4}] [pad_y msxd -1]
column [stub msxd 1 1] $vss_rail $row_n

# channel tracks, the ports carried to the cell's sides
lappend span(G) 0.3
lappend span(A) 0.3
lappend span(EN) [expr {$cell_x1 - 0.3}]
foreach nets $track_rows {
    set previous -1e9
    foreach net [lsort -command {apply {{a b} {
        global span
        expr {[tcl::mathfunc::min {*}$span($a)] < [tcl::mathfunc::min {*}$span($b)] ? -1 : 1}
    }}} $nets] {
        set x1 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$span($net)] + 0.3}]
        if {$x1 < $previous + 0.3} {error "track $net overlaps its neighbour"}
        hwire m2 $x1 $x2 $track($net) 0.4
        set previous $x2
    }
}
port_label G m2 0.4 $track(G)
port_label A m2 0.4 $track(A)
port_label EN m2 [expr {$cell_x1 - 0.4}] $track(EN)

# inner nets read by name in the start-up bench
foreach {net layer x y} [list \
        SU m2 [expr {$mi_x + 1.0}] $track(SU) \
        SX m2 [expr {$mis_x + 1.0}] $track(SX) \
        DR m2 [expr {$pair_left + 1.0}] $track(DR) \
        GI m1 $gi_x [expr {$row_n - 0.4}] \
        R m2 [expr {$r_x + 1.0}] $r_y \
        CT m2 [expr {[strip_of ms13 0] - 1.0}] $ct_y] {
    box [f [expr {$x - 0.1}]]um [f [expr {$y - 0.1}]]um [f [expr {$x + 0.1}]]um [f [expr {$y + 0.1}]]um
    label $net c $layer
}

# n-well over every pfet row
rect nwell 0.0 [expr {$row_p - 1.2}] [expr {$cell_x1 + 0.1}] [expr {$top_rail + 0.6}]

write_cell tacref_startup
