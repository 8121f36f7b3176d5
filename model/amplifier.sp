tacref model fit, core amplifier offset at the loop's gate voltage
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
vsg vdd g 0.6
xbias vdd 0 vdd g vcp nb tacref_bias

* TB and TA as in the loop; the bench moves TA until the output sits at the loop's G,
* which a swept input cannot do without gmin stepping at every point
xota vdd 0 tb ta gota nb tacref_ota
vcm tb 0 0.65
bdiff ta tb v = 20e-3 * tanh((v(gota) - v(g)) / 20e-3)

.control
save v(gota) v(g) v(ta) v(tb)
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
