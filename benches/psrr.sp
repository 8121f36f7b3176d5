tacref supply rejection of vref
.include ../spice/tacref.spice
.include trim_pins.sp
.param code=0

vsup sup 0 dc {vdd} ac 1
rsup sup vdd 1
ren sup en 10k
vrange range_drive 0 0
rrange range_drive range 10k
xtrim sup trim3 trim2 trim1 trim0 trim_pins code={code}
xdut vdd 0 en range trim3 trim2 trim1 trim0 vref iout tacref
cvref vref 0 1p
xload iout iout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

.nodeset v(xdut.xloops.a)=0.7 v(xdut.xloops.b)=0.7 v(xdut.g)={vdd-0.8} v(xdut.xloops.xsu.su)=0

.control
save v(vref) v(vdd) v(xdut.xloops.ta) v(xdut.xloops.tb)
set wr_singlescale
set wr_vecnames

* operating points over the supply, one at a time from the node sets: as in the tc deck, the drawn
* amplifier's fingers defeat newton, and a dc sweep keeps the wrong point that the short fallback leaves
optran 1 1 1 100n 200u 0
let nominal = @vsup[dc]
set nominal = "$&nominal"
set index = 0
repeat 46
  let level = 1.5 + 0.01 * $index
  set level = "$&level"
  alter vsup dc = $level
  op
  set point = $curplot
  setplot new
  let supply = $level
  let vref = {$point}.v(vref)
  let tap = {$point}.v(xdut.xloops.ta) - {$point}.v(xdut.xloops.tb)
  wrdata psrr_dc.dat vref tap
  set appendwrite
  unset wr_vecnames
  let next = $index + 1
  set index = "$&next"
end
unset appendwrite
set wr_vecnames
alter vsup dc = $nominal

* small signal at the corner supply
op
let vop = v(vref)
set vref_dc = "$&vop"
ac dec 20 1 1g
let vref_re = real(v(vref))
let vref_im = imag(v(vref))
let vdd_re = real(v(vdd))
let vdd_im = imag(v(vdd))
let vref_op = 0*vref_re + $vref_dc
wrdata psrr_ac.dat vref_re vref_im vdd_re vdd_im vref_op
.endc
.end
