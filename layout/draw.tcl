proc f {v} {return [format %.3f $v]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

proc hwire {layer x1 x2 y w} {rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}]}
proc vwire {layer x y1 y2 w} {rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square via1 $x $y 0.13
    square m1 $x $y 0.18
    square m2 $x $y 0.18
}

proc via2 {x y} {
    square via2 $x $y 0.14
    square m2 $x $y 0.19
    square m3 $x $y 0.2
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square m3 $x $y 0.23
    square m4 $x $y 0.24
}

proc mcon {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

# m1 at (x, y1) up to m3, down onto an m2 track at y2
proc drop {x y1 y2} {
    via1 $x $y1
    via2 $x $y1
    vwire m3 $x $y1 $y2 0.4
    via2 $x $y2
}

# m2 at y1 onto m2 at y2 through m3
proc jump {x y1 y2} {
    via2 $x $y1
    vwire m3 $x $y1 $y2 0.4
    via2 $x $y2
}

proc ring {ctype dtype x1 y1 x2 y2} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    sky130::guard_ring_draw $ctype $dtype
}

# an inner net named on metal, which is no port
proc net_label {name layer x y} {
    box [f [expr {$x - 0.1}]]um [f [expr {$y - 0.1}]]um [f [expr {$x + 0.1}]]um [f [expr {$y + 0.1}]]um
    label $name c $layer
}

# port numbers follow the order of port_names, which each cell script sets
proc port_label {name layer x y} {
    global port_names
    net_label $name $layer $x $y
    port make [expr {[lsearch $port_names $name] + 1}]
}

# a kit device centred at (x, y); mos, resistor and capacitor cells are drawn about their origin
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    centre $name $x $y
}

# the same, turned a quarter clockwise
proc place_turned {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    clockwise 90
    centre $name $x $y
}

proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set llx [expr {round($x * 200) - ($x2 - $x1) / 2}]
    set lly [expr {round($y * 200) - ($y2 - $y1) / 2}]
    move to ${llx}i ${lly}i
    select clear
}

# finger pitch, strip k and gate contact positions of a mos drawn by the kit
proc pitch {l} {return [expr {$l + 0.29}]}
proc strip {x l nf k} {return [expr {$x + ($k - $nf / 2.0) * [pitch $l]}]}
proc gate_x {x l nf k} {return [expr {$x + ($k + 0.5 - $nf / 2.0) * [pitch $l]}]}
proc gate_dy {type w} {
    if {$type eq "n"} {return [expr {$w / 2.0 + 0.275}]}
    return [expr {$w / 2.0 + 0.32}]
}
proc width_of {l nf} {return [expr {$nf * [pitch $l] + 0.29}]}

# join the gate contacts of a run of fingers with an m1 bar
proc gate_bar {x1 x2 y} {hwire m1 $x1 $x2 $y 0.23}

# mcon and via1 where an m2 track crosses a guard ring side (li)
proc ring_tap {x y dir} {
    if {$dir eq "v"} {
        ring_contact $x $y
    } else {
        mcon [expr {$x - 0.2}] [expr {$y - 0.085}] [expr {$x + 0.2}] [expr {$y + 0.085}]
    }
    via1 $x $y
}

# mcon onto the li of a vertical guard ring side
proc ring_contact {x y} {
    mcon [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
}

proc ring_metal {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
}

# a fresh cell in the output folder (LAYOUT_OUT or build/layout), where only its own files are replaced
proc open_cell {name} {
    global env
    set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
    file mkdir $out_dir
    cd $out_dir
    file delete -force $name.mag $name.gds
    drc off
    snap internal
    load $name -silent
    box 0 0 0 0
}

proc write_cell {name} {
    select top cell
    puts "$name [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
    save $name
    gds write $name.gds
    quit -noprompt
}
