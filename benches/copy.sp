tacref output copy against the core branch current
.include ../spice/tacref.spice
.include trim_pins.sp
.param code=0

vsup sup 0 {vdd}
rsup sup vdd 1
ren sup en 10k
vrange range_drive 0 {range*vdd}
rrange range_drive range 10k
xtrim sup trim3 trim2 trim1 trim0 trim_pins code={code}
xdut vdd 0 en range trim3 trim2 trim1 trim0 vref iout tacref
cvref vref 0 1p
vout iout 0 0.5

.nodeset v(xdut.xloops.a)=0.7 v(xdut.xloops.b)=0.7 v(xdut.g)={vdd-0.8} v(xdut.xloops.xsu.su)=0

* saturation sense: a copy of each checked device, outside the IP, biased by buffers from the core's nets
* so that its vds and vdsat are read by name on the schematic and on the extracted core alike
ed1 sense_d1 0 xdut.xloops.xcore.d1 0 1
ed4 sense_d4 0 xdut.xloops.xcore.d4 0 1
eo1 sense_o1 0 xdut.xloops.xcore.o1 0 1
eo1b sense_o1b 0 xdut.xloops.xcore.o1b 0 1
et2 sense_t2 0 xdut.xloops.xcore.t2 0 1
enb sense_nb 0 xdut.xloops.nb 0 1
egr sense_gr 0 xdut.gc4 0 1
eg sense_g 0 xdut.g 0 1
eiout sense_iout 0 iout 0 1
evdd sense_vdd 0 vdd 0 1
xsense_ma1 sense_o1b sense_d4 sense_t2 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
xsense_ma2 sense_o1 sense_d1 sense_t2 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
xsense_ma4 sense_o1 sense_o1b sense_vdd sense_vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
xsense_ma5 sense_t2 sense_nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2
xsense_ma6 sense_gr sense_o1 sense_vdd sense_vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2
xsense_ma7 sense_gr sense_nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2
xsense_mc4 sense_iout sense_gr sense_d4 sense_d4 sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8
xsense_mp4 sense_d4 sense_g sense_vdd sense_vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 nf=4

* the branch that IOUT copies, read as the current into a replica of the resistor network held at the
* core's node voltages, because the drawn network's devices are renamed by extraction
erep_a rep_a 0 xdut.xloops.a 0 1
erep_b rep_b_drive 0 xdut.xloops.b 0 1
vrep_b rep_b_drive rep_b 0
erep_c rep_c 0 xdut.xloops.c 0 1
xrep rep_a rep_b rep_c rep_ta rep_tb 0 0 0 0 0 vdd tacref_rnet

.control
save v(vref) v(vdd) v(xdut.xloops.xcore.d1)
+ i(vrep_b)
+ @m.xsense_ma1.msky130_fd_pr__nfet_01v8[vds] @m.xsense_ma1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsense_ma2.msky130_fd_pr__nfet_01v8[vds] @m.xsense_ma2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsense_ma4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsense_ma4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsense_ma5.msky130_fd_pr__nfet_01v8[vds] @m.xsense_ma5.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsense_ma6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsense_ma6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsense_ma7.msky130_fd_pr__nfet_01v8[vds] @m.xsense_ma7.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsense_mc4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsense_mc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsense_mp4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsense_mp4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ i(vout)

* operating points over the output node, one at a time from the node sets, since a dc sweep keeps the
* wrong point that ngspice's short fallback leaves on the drawn amplifier (see the tc deck). A
* configuration may set copy_step in its init lines: the resistance-extracted core needs gmin stepping
* at every point, and its copy error moves by under 0.0001% of IOUT over the node
set step = 0.01
if $?copy_step
  set step = $copy_step
end
set wr_singlescale
set wr_vecnames
optran 1 1 1 100n 200u 0
let points = floor(0.7 / $step + 0.5) + 1
set points = "$&points"
set index = 0
repeat $points
  let level = 0.2 + $step * $index
  set level = "$&level"
  alter vout dc = $level
  op

  * output current and the branch it copies
  let iout = i(vout)
  let ibranch = i(vrep_b)
  let vref = v(vref)
  let vfix = v(vdd) - v(xdut.xloops.xcore.d1)

  * saturation margins of the replication amplifier, the output cascode and the output unit
  let margin_ma1 = abs(@m.xsense_ma1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsense_ma1.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_ma2 = abs(@m.xsense_ma2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsense_ma2.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_ma4 = abs(@m.xsense_ma4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_ma4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_ma5 = abs(@m.xsense_ma5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsense_ma5.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_ma6 = abs(@m.xsense_ma6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_ma6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_ma7 = abs(@m.xsense_ma7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsense_ma7.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_mc4 = abs(@m.xsense_mc4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_mc4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_mp4 = abs(@m.xsense_mp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense_mp4.msky130_fd_pr__pfet_01v8_lvt[vdsat])

  set point = $curplot
  setplot new
  let output = $level
  foreach name iout ibranch vref vfix margin_ma1 margin_ma2 margin_ma4 margin_ma5 margin_ma6 margin_ma7 margin_mc4 margin_mp4
    let $name = {$point}.$name
  end
  wrdata copy.dat iout ibranch vref vfix margin_ma1 margin_ma2 margin_ma4 margin_ma5 margin_ma6 margin_ma7 margin_mc4 margin_mp4
  set appendwrite
  unset wr_vecnames
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
