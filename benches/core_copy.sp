tacref_core alone: IOUT against the VREF branch current
.param range=1

vsup sup 0 {vdd}
rsup sup vdd 1
vrange range_drive 0 {range*vdd}
rrange range_drive range 10k
* the mirror ratio, 1 or 4, carried as a node for the control block
vratio ratio 0 {1+3*range}

* G from one mirror unit as a diode, VCP and NB from the bias block's own diodes
xdiode g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 nf=4
ibias g 0 5u
xvcp vcp_diode vcp_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4
xrvcp vcp_diode vcp 0 sky130_fd_pr__res_high_po_0p69 l=240
ivcp vcp 0 2.5u
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
inb vdd nb 2.5u

* the resistor network's loads on A and B, and the voltage output resistor
xr1a a ta 0 sky130_fd_pr__res_high_po_0p69 l=19
xr3a ta 0 0 sky130_fd_pr__res_high_po_0p69 l=446.5
xr1b b tb 0 sky130_fd_pr__res_high_po_0p69 l=19
xr3b tb 0 0 sky130_fd_pr__res_high_po_0p69 l=446.5
xr2 b c 0 sky130_fd_pr__res_high_po_0p69 l=47.5
vmeas vref vref_load 0
xrout vref_load 0 0 sky130_fd_pr__res_high_po_0p69 l=190

xcore vdd 0 g vcp nb a b c vref iout range gr gr tacref_core
vout iout 0 0.5

.control
save i(vout) i(vmeas) v(ratio)
dc vout 0.2 0.9 0.01
let ratio = v(ratio)
let err = i(vout) / (ratio * i(vmeas)) - 1
let worst = vecmax(abs(err)) * 100
echo "err_pct = $&worst"
.endc
.end
