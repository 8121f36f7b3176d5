tacref start-up from a supply ramp and from enable
.include ../spice/tacref.spice
.include trim_pins.sp
.param code=0

* supply ramp, then en low from 50 us to 70 us after the ramp; make crossings also runs a 1 ms ramp
.param ramp=10u
vsup sup 0 pwl(0 0 1u 0 {1u+ramp} {vdd} {120u+ramp} {vdd})
rsup sup vdd 1
ven en_drive 0 pwl(0 0 1u 0 {1u+ramp} {vdd} {50u+ramp} {vdd} {50.1u+ramp} 0 {70u+ramp} 0 {70.1u+ramp} {vdd})
ren en_drive en 10k
vrange range_drive 0 0
rrange range_drive range 10k
xtrim sup trim3 trim2 trim1 trim0 trim_pins code={code}
xdut vdd 0 en range trim3 trim2 trim1 trim0 vref iout tacref
cvref vref 0 1p
xload iout iout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

.tran 20n {120u+ramp} 0 50n uic

* sense copies of both injectors and of the comparator's pair and load, outside the IP, biased by buffers
* from the start-up's nets, so that their currents and gm read by name on the schematic and on the drawn leaf
esu sense_su 0 xdut.xloops.xsu.su 0 1
esx sense_sx 0 xdut.xloops.xsu.sx 0 1
egi sense_gi 0 xdut.xloops.xsu.gi 0 1
er sense_r 0 xdut.xloops.xsu.r 0 1
edr sense_dr 0 xdut.xloops.xsu.dr 0 1
ect sense_ct 0 xdut.xloops.xsu.ct 0 1
evdd sense_vdd 0 vdd 0 1
xsense_mi sense_gi sense_su 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_mis sense_gi sense_sx 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_ms9 sense_dr sense_r sense_ct 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsense_ms11 sense_dr sense_dr sense_vdd sense_vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16

* the branch current, read as the current into a replica of the resistor network held at the core's
* node voltages, because the drawn network's devices are renamed by extraction; it leaves out what
* the mirror spends charging OTA1's inputs while the core comes up
erep_a rep_a 0 xdut.xloops.a 0 1
erep_b rep_b_drive 0 xdut.xloops.b 0 1
vrep_b rep_b_drive rep_b 0
erep_c rep_c 0 xdut.xloops.c 0 1
xrep rep_a rep_b rep_c rep_ta rep_tb 0 0 0 0 0 vdd tacref_rnet

.control
save v(vdd) v(en) v(vref) v(xdut.xloops.xsu.su) i(vsup) v(xdut.xloops.a) v(xdut.xloops.xsu.r)
+ @m.xsense_mi.msky130_fd_pr__nfet_01v8[id] @m.xsense_mis.msky130_fd_pr__nfet_01v8[id]
+ @m.xload.msky130_fd_pr__nfet_01v8[id] i(vrep_b)
+ @m.xsense_ms9.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xsense_ms11.msky130_fd_pr__pfet_01v8_lvt[gm]
run

let vdd = v(vdd)
let en = v(en)
let vref = v(vref)
let su = v(xdut.xloops.xsu.su)
let isu = @m.xsense_mi.msky130_fd_pr__nfet_01v8[id] + @m.xsense_mis.msky130_fd_pr__nfet_01v8[id]
let ibranch = i(vrep_b)
let idd = -i(vsup)
let a = v(xdut.xloops.a)
let replica = v(xdut.xloops.xsu.r)
let iout = @m.xload.msky130_fd_pr__nfet_01v8[id]
let gm_pair = @m.xsense_ms9.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_load = @m.xsense_ms11.msky130_fd_pr__pfet_01v8_lvt[gm]
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd en vref isu ibranch su idd a replica iout gm_pair gm_load
.endc
.end
