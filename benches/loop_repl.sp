tacref replication loop return ratio, tian probe on gc4 at the ota2 output
.include ../spice/tacref.spice
.include trim_pins.sp
.param code=0

* broken copy
vbroken_supply broken_supply 0 {vdd}
rbroken_supply broken_supply broken_vdd 1
rbroken_en broken_supply broken_en 10k
vbroken_range broken_range_drive 0 {range*vdd}
rbroken_range broken_range_drive broken_range 10k
xbroken_trim broken_supply broken_trim3 broken_trim2 broken_trim1 broken_trim0 trim_pins code={code}
xbroken broken_vdd 0 broken_en broken_range broken_trim3 broken_trim2 broken_trim1 broken_trim0
+ broken_vref broken_iout broken_g broken_g broken_gc4_ota broken_gc4
+ tacref_loops
cbroken_vref broken_vref 0 1p
xbroken_load broken_iout broken_iout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

* tian probe
* the current source must feed the positive node of vprobe, as the formula below assumes
vprobe broken_gc4 broken_gc4_ota dc 0 ac 1
iprobe 0 broken_gc4 dc 0 ac 0

* whole copy
vwhole_supply whole_supply 0 {vdd}
rwhole_supply whole_supply whole_vdd 1
rwhole_en whole_supply whole_en 10k
vwhole_range whole_range_drive 0 {range*vdd}
rwhole_range whole_range_drive whole_range 10k
xwhole_trim whole_supply whole_trim3 whole_trim2 whole_trim1 whole_trim0 trim_pins code={code}
xwhole whole_vdd 0 whole_en whole_range whole_trim3 whole_trim2 whole_trim1 whole_trim0 whole_vref whole_iout
+ tacref
cwhole_vref whole_vref 0 1p
xwhole_load whole_iout whole_iout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

.nodeset v(broken_g)={vdd-0.7} v(xbroken.a)=0.7 v(xbroken.b)=0.7
.nodeset v(xwhole.g)={vdd-0.7} v(xwhole.xloops.a)=0.7 v(xwhole.xloops.b)=0.7

.control
op
set dc_run = $curplot

* the op plot holds nodes named broken_ and whole_, one as its scale, so the pairs go to a new plot
setplot new
let point = 0
let vref = {$dc_run}.v(whole_vref)
let broken_gc4 = {$dc_run}.v(broken_gc4)
let whole_gc4 = {$dc_run}.v(xwhole.gc4)
let broken_gc4_ota = {$dc_run}.v(broken_gc4_ota)
let whole_gc4_ota = {$dc_run}.v(xwhole.gc4)
let broken_g = {$dc_run}.v(broken_g)
let whole_g = {$dc_run}.v(xwhole.g)
let broken_vref = {$dc_run}.v(broken_vref)
let whole_vref = {$dc_run}.v(whole_vref)
let broken_d1 = {$dc_run}.v(xbroken.xcore.d1)
let whole_d1 = {$dc_run}.v(xwhole.xloops.xcore.d1)
let broken_d4 = {$dc_run}.v(xbroken.xcore.d4)
let whole_d4 = {$dc_run}.v(xwhole.xloops.xcore.d4)
let broken_iout = {$dc_run}.v(broken_iout)
let whole_iout = {$dc_run}.v(whole_iout)
set wr_singlescale
set wr_vecnames
wrdata loop_dc.dat vref broken_gc4 whole_gc4 broken_gc4_ota whole_gc4_ota broken_g whole_g broken_vref whole_vref
+ broken_d1 whole_d1 broken_d4 whole_d4 broken_iout whole_iout

* voltage injection
ac dec 20 1 1g
set voltage_run = $curplot

* current injection
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1 1g

* return ratio
let voltage_node = {$voltage_run}.v(broken_gc4)
let voltage_probe = {$voltage_run}.i(vprobe)
let current_node = v(broken_gc4)
let current_probe = i(vprobe)
let t = -1/(1 - 1/(2*(voltage_probe*current_node - voltage_node*current_probe) + voltage_node + current_probe))
let t_re = real(t)
let t_im = imag(t)
wrdata loop.dat t_re t_im
.endc
.end
