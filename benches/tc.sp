tacref vref over temperature
.include ../spice/tacref.spice

vsup sup 0 {vdd}
rsup sup vdd 1
ven en_drive 0 {vdd}
ren en_drive en 10k
vrange range_drive 0 0
rrange range_drive range 10k
xdut vdd 0 en range vref iout tacref
cvref vref 0 1p
xload iout iout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

.nodeset v(xdut.xloops.a)=0.7 v(xdut.xloops.b)=0.7

* a sense copy of the tail outside the IP, biased by buffers from its nets, so that its vdsat reads
* by name on the schematic and on the drawn amplifier alike
enb sense_nb 0 xdut.xloops.nb 0 1
etail sense_tail 0 xdut.xloops.xota.tail 0 1
xsense_m5 sense_tail sense_nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.control
save v(vref) v(xdut.xloops.xota.tail) @m.xsense_m5.msky130_fd_pr__nfet_01v8[vdsat]
dc temp -40 125 5
let vref = v(vref)
let tail = v(xdut.xloops.xota.tail)
let tail_vdsat = @m.xsense_m5.msky130_fd_pr__nfet_01v8[vdsat]
set wr_singlescale
set wr_vecnames
wrdata tc.dat vref tail tail_vdsat
.endc
.end
