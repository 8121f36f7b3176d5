tacref vref over temperature
.include ../spice/tacref.spice
.include trim_pins.sp
.param code=0

vsup sup 0 {vdd}
rsup sup vdd 1
ven en_drive 0 {vdd}
ren en_drive en 10k
vrange range_drive 0 0
rrange range_drive range 10k
xtrim sup trim3 trim2 trim1 trim0 trim_pins code={code}
xdut vdd 0 en range trim3 trim2 trim1 trim0 vref iout tacref
cvref vref 0 1p
xload iout iout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

.nodeset v(xdut.xloops.a)=0.7 v(xdut.xloops.b)=0.7 v(xdut.g)={vdd-0.8} v(xdut.xloops.xsu.su)=0

* a sense copy of the tail outside the IP, biased by buffers from its nets, so that its vdsat reads
* by name on the schematic and on the drawn amplifier alike
enb sense_nb 0 xdut.xloops.nb 0 1
etail sense_tail 0 xdut.xloops.xota.tail 0 1
xsense_m5 sense_tail sense_nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.control
save v(vref) v(xdut.xloops.xota.tail) @m.xsense_m5.msky130_fd_pr__nfet_01v8[vdsat]
set wr_singlescale
set wr_vecnames

* one operating point at each temperature from the node sets. With the drawn amplifier's 80 pair
* fingers newton and both steppings fail, and ngspice's fallback, a 10 us pseudo-transient, stops
* before the loop settles and hands back a wrong point, so the fallback runs for 200 us. A
* configuration may set tc_step in its init lines, where every point costs a minute
optran 1 1 1 100n 200u 0
set step = 5
if $?tc_step
  set step = $tc_step
end
let points = floor(165 / $step + 0.5) + 1
set points = "$&points"
set index = 0
repeat $points
  let value = -40 + $step * $index
  set t = "$&value"
  set temp = $t
  op
  set point = $curplot
  setplot new
  let temperature = $t
  let vref = {$point}.v(vref)
  let tail = {$point}.v(xdut.xloops.xota.tail)
  let tail_vdsat = {$point}.@m.xsense_m5.msky130_fd_pr__nfet_01v8[vdsat]
  wrdata tc.dat vref tail tail_vdsat
  set appendwrite
  unset wr_vecnames
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
