tacref_ota alone: input-referred offset and DC gain at the core loop's working point

* the offset is under 1e-4 of the inputs' level, finer than the default reltol resolves, so the
* operating points are solved tighter
.option reltol=1e-6 vntol=1e-9

vsup sup 0 {vdd}
rsup sup vdd 1

* NB from the bias block's diode, G from one mirror unit as a diode
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
inb vdd nb 2.5u
xdiode g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 nf=4
ibias g 0 5u

* both inputs through about the source resistance of a tap of tacref_rnet
vinp inp_drive 0 0.65
rinp inp_drive inp 10k
rinn inn_drive inn 10k

xota vdd 0 inp inn out nb tacref_ota

* OUT drives one mirror unit's gate, as G does in the core
xload load out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 nf=4
vload load 0 0

* the loop moves INN until OUT sits at the diode's gate plus vshift; the tanh clamp holds INN within
* 20 mV of INP while the operating point is sought
vshift shift 0 0
bloop inn_drive inp v = 20e-3 * tanh((v(out) - v(g) - v(shift)) / 20e-3)

.control
op
let offset = v(inn) - v(inp)
let offset_uv = abs(offset) * 1e6
echo "offset_uv = $&offset_uv"

alter vshift dc = -0.025
op
set low = "$curplot"
alter vshift dc = 0.025
op
set high = "$curplot"
let out_step = {$high}.v(out) - {$low}.v(out)
let in_step = ({$high}.v(inn) - {$high}.v(inp)) - ({$low}.v(inn) - {$low}.v(inp))
let gain_db = db(abs(out_step / in_step))
echo "gain_db = $&gain_db"
.endc
.end
