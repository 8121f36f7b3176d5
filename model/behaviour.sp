tacref model fit, Verilog-A VREF over temperature
.include @HEADER@

vsup sup 0 {vdd}
rsup sup vdd 1
ven en_drive 0 {vdd}
ren en_drive en 10k
vrange range_drive 0 0
rrange range_drive range 10k
ndut vdd 0 en range vref iout tacref_fit
cvref vref 0 1p
xload iout iout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

.model tacref_fit tacref_va
+ @PARAMETERS@

.control
save v(vref)
dc temp -40 125 5
let vref = v(vref)
set wr_singlescale
set wr_vecnames
wrdata behaviour.dat vref
.endc
.end
