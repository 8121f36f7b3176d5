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
let code = 0
let kept = 0
let kept_error = 1
let direction = 1
let walking = 1
let low_done = 0
let high_done = 0
let more = 1

* code search at 27 C, as a tester trims: code 0 first, then one code at a time in the direction
* that brings VREF nearer 0.500 V, until a code lands farther than the one before it (VREF rises
* with the code, so that one is the nearest; within 1 nV the code nearer zero is kept, as
* meas/vref_trim.py keeps it), then codes -8 and +7 for the range and the mean step where the walk
* did not reach them.
* reset reads the netlist again with the new code, and the sample keeps its mismatch draw. It also
* brings back the corner's .temp, so the deck sets the temperature, and the fallback with it, after
* each reset. The fallback is the pseudo-transient of tc.sp, here of 100 us, which read within
* 0.06 uV of the 200 us one at each temperature of the sweep at slow_cold
while more > 0
  set value = "$&code"
  alterparam code=$value
  reset
  optran 1 1 1 100n 100u 0
  set temp = 27
  op
  set point = $curplot
  setplot $search
  let vref = {$point}.v(vref)
  wrdata trim_codes.dat vref
  set appendwrite
  unset wr_vecnames

  let error = abs(vref - 0.5)
  if code eq -8
    let low_done = 1
  end
  if code eq 7
    let high_done = 1
  end
  if walking > 0
    if code eq 0
      let kept_error = error
      if vref > 0.5
        let direction = -1
      end
    else
      if error < kept_error - 1n
        let kept = code
        let kept_error = error
      else
        let walking = 0
      end
    end
    if (code + direction < -8) | (code + direction > 7)
      let walking = 0
    end
  end
  if walking > 0
    let code = code + direction
  else
    if low_done eq 0
      let code = -8
    else
      if high_done eq 0
        let code = 7
      else
        let more = 0
      end
    end
  end
end

* temperature sweep at the kept code, 15 C steps
set value = "$&kept"
alterparam code=$value
reset
optran 1 1 1 100n 100u 0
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
