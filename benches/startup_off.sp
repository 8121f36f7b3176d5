tacref_startup alone: current drawn from G once released

vsup sup 0 pwl(0 0 1u 0 11u {vdd} 100u {vdd})
rsup sup vdd 1
ren vdd en 10k

* G from one mirror unit as a diode, A from one pnp unit as Q1
xdiode g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 nf=4
ibias g 0 5u
xqa 0 0 a sky130_fd_pr__pnp_05v5_W3p40L3p40
ia vdd a 2.5u

vmeas g g_pin 0
xsu vdd 0 en g_pin a tacref_startup

.control
save i(vmeas) v(vdd) v(xsu.su)
tran 20n 100u 0 50n uic

meas tran i_off avg i(vmeas) from=90u to=100u
meas tran su_end find v(xsu.su) at=100u
meas tran vdd_end find v(vdd) at=100u
let off_na = i_off * 1e9
let released = su_end lt vdd_end / 10
echo "off_na = $&off_na"
echo "released = $&released"
.endc
.end
