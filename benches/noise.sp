tacref output noise of vref and iout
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

* the diode load's current is read through a 1 V/A probe that loads nothing
vload iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
hload iout_noise 0 vload 1

.nodeset v(xdut.xloops.a)=0.7 v(xdut.xloops.b)=0.7 v(xdut.g)={vdd-0.8} v(xdut.xloops.xsu.su)=0

.control
* klu gives poly resistors no noise
option sparse
set wr_singlescale
set wr_vecnames

op
let vref_op = v(vref)
let iout_op = i(vload)
wrdata noise_op.dat vref_op iout_op

* one summary point over the whole span gives each device's integrated share
noise v(vref) vsup dec 20 0.1 10meg 1
setplot previous
let vref_density = onoise_spectrum
wrdata noise_vref.dat vref_density
setplot next
print all > noise_vref_devices.txt

noise v(iout_noise) vsup dec 20 0.1 10meg 1
setplot previous
let iout_density = onoise_spectrum
wrdata noise_iout.dat iout_density
.endc
.end
