tacref trim search at 27 C, then vref over temperature at the kept code
.include ../spice/tacref.spice
.include trim_pins.sp
.param code=0

vsup sup 0 {vdd}
rsup sup vdd 1
ven en_drive 0 {vdd}
ren en_drive en 10k
vrange range_drive 0 0
rrange range_drive range 10k
xtrim sup trim3 trim2 trim1 trim0 trim_pins code={code}
xdut vdd 0 en range trim3 trim2 trim1 trim0 vref iout tacref
cvref vref 0 1p
xload iout iout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

.nodeset v(xdut.xloops.a)=0.7 v(xdut.xloops.b)=0.7 v(xdut.g)={vdd-0.8} v(xdut.xloops.xsu.su)=0

.control
save v(vref)
set wr_singlescale
set wr_vecnames

* the first vector of a new plot is its scale, which wrdata writes as the first column
setplot new
set search = $curplot
let code = -8
let kept = 0
let kept_error = 1

* code search at 27 C
* reset reads the netlist again with the new code, and the sample keeps its mismatch draw. It also
* brings back the corner's .temp, so the temperature is set after it. The fallback is the 200 us
* pseudo-transient of tc.sp.
repeat 16
  set value = "$&code"
  alterparam code=$value
  reset
  optran 1 1 1 100n 200u 0
  set temp = 27
  op
  set point = $curplot
  setplot $search
  let vref = {$point}.v(vref)
  wrdata trim_codes.dat vref
  set appendwrite
  unset wr_vecnames

  * nearest to 0.500 V, and within 1 nV the code nearer zero, as meas/vref_trim.py keeps it
  let error = abs(vref - 0.5)
  if (error < kept_error - 1n) | (abs(error - kept_error) <= 1n & abs(code) < abs(kept))
    let kept = code
    let kept_error = error
  end
  let code = code + 1
end

* temperature sweep at the kept code, 15 C steps
set value = "$&kept"
alterparam code=$value
reset
optran 1 1 1 100n 200u 0
setplot new
set sweep = $curplot
let temperature = -40
let code = {$search}.kept
unset appendwrite
set wr_vecnames
repeat 12
  set value = "$&temperature"
  set temp = $value
  op
  set point = $curplot
  setplot $sweep
  let vref = {$point}.v(vref)
  wrdata trim_tc.dat code vref
  set appendwrite
  unset wr_vecnames
  let temperature = temperature + 15
end
.endc
.end
