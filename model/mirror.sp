tacref model fit, core mirror copies at the fitted branch current
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}

* the bench moves G until the second branch of the low range carries the target current,
* which a swept gate drive cannot do without gmin stepping at every point
bgate g 0 v = v(vdd) - 0.6 + 0.4 * tanh(250 * (v(b_low) - @V_NODE@))
itarget b_low 0 5u
.nodeset v(b_low)=@V_NODE@

* the bias block follows G as in the loop
xbias vdd 0 vdd g vcp nb tacref_bias

* both ranges; Q1 loads the first branch, the others are held at the core's node voltages
xlow vdd 0 g vcp nb a_low b_low 0 vref_low iout_low 0 gr_low gr_low tacref_core
vvref_low vref_low 0 @V_OUT@
viout_low iout_low 0 @V_OUT@
* first branch against the second, both drains held low enough to keep Q1 off
xpair vdd 0 g vcp nb a_pair b_pair 0 vref_pair iout_pair 0 gr_pair gr_pair tacref_core
va_pair a_pair 0 @V_LOW@
vb_pair b_pair 0 @V_LOW@
vvref_pair vref_pair 0 @V_OUT@
viout_pair iout_pair 0 @V_OUT@
xhigh vdd 0 g vcp nb a_high b_high 0 vref_high iout_high vdd gr_high gr_high tacref_core
vb_high b_high 0 @V_NODE@
vvref_high vref_high 0 @V_OUT@
viout_high iout_high 0 @V_OUT@

.control
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
