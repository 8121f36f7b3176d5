tacref model fit, block runs over temperature
.include @HEADER@
.include @NETLIST@
.include @BENCHES@/trim_pins.sp

vsup vdd 0 {vdd}

* pnp units: Q1 and the eight-unit Q2 of one core fed the same current, at two currents;
* the mirror gates sit 0.3 V over VDD because the idle mirror at VSG = 0 leaks nA into Q1 at 125 C
voff off 0 {vdd + 0.3}
xpnp vdd 0 off off 0 a 0 c 0 0 0 gr gr tacref_core
iq 0 feed @I_LOW@
vfeed feed a 0
fq2 0 c vfeed 1

* resistor strings at the core's node voltages, trim pins through 10 kohm from code 0
xrnet ra rb rc rta rtb 0 trim3 trim2 trim1 trim0 vdd tacref_rnet
xtrim vdd trim3 trim2 trim1 trim0 trim_pins code=0
vra ra 0 @V_NODE@
vrb rb 0 @V_NODE@
vrc rc 0 @V_R2@
xrout rvref 0 tacref_rout
vrout rvref 0 @V_OUT@

.control
save v(a) v(c) v(rta) v(rtb) i(vra) i(vrb) i(vrc) i(vrout)

* the A tap at each end code, then code 0, whose plot holds every vector. The code changes through the
* gains of the pin drivers, so the circuit is never parsed again within a sample
@TRIM_RUNS@
dc iq @I_LOW@ @I_HIGH@ @I_STEP@ temp -40 125 5
let vbe1 = v(a)
let vbe2 = v(c)
let rs_a = @V_NODE@ / (-i(vra))
let rs_b = @V_NODE@ / (-i(vrb) - i(vrc))
let r2 = (@V_NODE@ - @V_R2@) / i(vrc)
let tap_a = v(rta) / @V_NODE@
let tap_b = v(rtb) / @V_NODE@
@TRIM_TAPS@
let rout = @V_OUT@ / (-i(vrout))
set wr_singlescale
set wr_vecnames
wrdata blocks.dat vbe1 vbe2 rs_a rs_b r2 tap_a tap_b @TRIM_NAMES@ rout
.endc
.end
