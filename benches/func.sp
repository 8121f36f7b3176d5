tacref power-up with both outputs loaded, then a range step
.include ../spice/tacref.spice
.include trim_pins.sp
.param code=0
.param range=0

vsup sup 0 pwl(0 0 1u 0 11u {vdd} 100u {vdd})
rsup sup vdd 1
ren sup en 10k
vrange range_drive 0 pwl(0 0 1u 0 11u {range*vdd} 50u {range*vdd} 50.1u {(1-range)*vdd} 100u {(1-range)*vdd})
rrange range_drive range 10k
xtrim sup trim3 trim2 trim1 trim0 trim_pins code={code}
xdut vdd 0 en range trim3 trim2 trim1 trim0 vref iout tacref
cvref vref 0 1p
xload iout iout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

.control
save v(vdd) v(range) v(vref) i(vsup) @m.xload.msky130_fd_pr__nfet_01v8[id]
tran 20n 100u 0 50n uic

let vdd = v(vdd)
let range = v(range)
let vref = v(vref)
let iout = @m.xload.msky130_fd_pr__nfet_01v8[id]
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata func.dat vdd range vref iout idd
.endc
.end
