tacref start-up from a supply ramp and from enable
.include ../spice/tacref.spice

* supply ramp, then en low from 50 us to 70 us after the ramp; make crossings also runs a 1 ms ramp
.param ramp=10u
vsup sup 0 pwl(0 0 1u 0 {1u+ramp} {vdd} {120u+ramp} {vdd})
rsup sup vdd 1
ven en_drive 0 pwl(0 0 1u 0 {1u+ramp} {vdd} {50u+ramp} {vdd} {50.1u+ramp} 0 {70u+ramp} 0 {70.1u+ramp} {vdd})
ren en_drive en 10k
vrange range_drive 0 0
rrange range_drive range 10k
xdut vdd 0 en range vref iout tacref
cvref vref 0 1p
xload iout iout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

.tran 20n {120u+ramp} 0 50n uic

.control
save v(vdd) v(en) v(vref) v(xdut.xloops.xsu.su) i(vsup) v(xdut.xloops.a) v(xdut.xloops.xsu.r)
+ @m.xdut.xloops.xsu.xmi.msky130_fd_pr__nfet_01v8[id] @m.xload.msky130_fd_pr__nfet_01v8[id]
+ @r.xdut.xloops.xrnet.xr2_0.x0.rbody[i] @r.xdut.xloops.xrnet.xr1b_0.x0.rbody[i]
+ @m.xdut.xloops.xsu.xms9.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xloops.xsu.xms11.msky130_fd_pr__pfet_01v8_lvt[gm]
run

let vdd = v(vdd)
let en = v(en)
let vref = v(vref)
let su = v(xdut.xloops.xsu.su)
let isu = @m.xdut.xloops.xsu.xmi.msky130_fd_pr__nfet_01v8[id]
let ibranch = @r.xdut.xloops.xrnet.xr2_0.x0.rbody[i] + @r.xdut.xloops.xrnet.xr1b_0.x0.rbody[i]
let idd = -i(vsup)
let a = v(xdut.xloops.a)
let replica = v(xdut.xloops.xsu.r)
let iout = @m.xload.msky130_fd_pr__nfet_01v8[id]
let gm_pair = @m.xdut.xloops.xsu.xms9.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_load = @m.xdut.xloops.xsu.xms11.msky130_fd_pr__pfet_01v8_lvt[gm]
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd en vref isu ibranch su idd a replica iout gm_pair gm_load
.endc
.end
