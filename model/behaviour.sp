tacref model fit, Verilog-A VREF over temperature at code 0 and both end codes
.include @HEADER@
.include @BENCHES@/trim_pins.sp

vsup sup 0 {vdd}
ven en_drive 0 {vdd}
vrange range_drive 0 0

* code 0
rsup sup vdd 1
ren en_drive en 10k
rrange range_drive range 10k
xtrim sup trim3 trim2 trim1 trim0 trim_pins code=0
ndut vdd 0 en range trim3 trim2 trim1 trim0 vref iout tacref_fit
cvref vref 0 1p
xload iout iout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

* lowest code
rsup_low sup vdd_low 1
ren_low en_drive en_low 10k
rrange_low range_drive range_low 10k
xtrim_low sup trim3_low trim2_low trim1_low trim0_low trim_pins code=@CODE_LOW@
ndut_low vdd_low 0 en_low range_low trim3_low trim2_low trim1_low trim0_low vref_low iout_low tacref_fit
cvref_low vref_low 0 1p
xload_low iout_low iout_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

* highest code
rsup_high sup vdd_high 1
ren_high en_drive en_high 10k
rrange_high range_drive range_high 10k
xtrim_high sup trim3_high trim2_high trim1_high trim0_high trim_pins code=@CODE_HIGH@
ndut_high vdd_high 0 en_high range_high trim3_high trim2_high trim1_high trim0_high vref_high iout_high tacref_fit
cvref_high vref_high 0 1p
xload_high iout_high iout_high 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

.model tacref_fit tacref_va
+ @PARAMETERS@

.control
save v(vref) v(vref_low) v(vref_high)
dc temp -40 125 5
let vref = v(vref)
let vref_low = v(vref_low)
let vref_high = v(vref_high)
set wr_singlescale
set wr_vecnames
wrdata behaviour.dat vref vref_low vref_high
.endc
.end
