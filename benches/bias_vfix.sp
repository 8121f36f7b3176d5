tacref_bias alone: the cascode drop that VCP sets
vsup sup 0 {vdd}
rsup sup vdd 1
ren sup en 10k

* G from one mirror unit as a diode fed by the branch current
xdiode g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 nf=4
ibias g 0 5u

* one core branch: mirror unit, cascode on VCP, one pnp unit
xunit d1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 nf=4
xcasc a vcp d1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2
xq 0 0 a sky130_fd_pr__pnp_05v5_W3p40L3p40

xdut vdd 0 en g vcp nb tacref_bias

.control
save v(vdd) v(d1) v(vcp) v(nb)
op
let vfix = v(vdd) - v(d1)
let vcp_drop = v(vdd) - v(vcp)
echo "vfix_v = $&vfix"
echo "vcp_drop_v = $&vcp_drop"
.endc
.end
