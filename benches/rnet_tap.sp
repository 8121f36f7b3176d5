tacref_rnet alone: tap ratios at codes -8, 0 and +7
.include trim_pins.sp
.param code=0

* A and B held where the core holds them, C at the Q2 side of R2 as in model/blocks.sp
vsup sup 0 {vdd}
va a 0 0.70
vb b 0 0.70
vc c 0 0.645
xtrim sup trim3 trim2 trim1 trim0 trim_pins code={code}
xdut a b c ta tb 0 trim3 trim2 trim1 trim0 sup tacref_rnet

.control
save v(ta) v(tb)

* each operating point keeps its own plot, named here by its code
alterparam code=-8
reset
op
set low = "$curplot"
alterparam code=0
reset
op
set zero = "$curplot"
alterparam code=7
reset
op
set high = "$curplot"

let kb_zero = {$zero}.v(tb) / 0.70
let ka_low = {$low}.v(ta) / 0.70
let ka_zero = {$zero}.v(ta) / 0.70
let ka_high = {$high}.v(ta) / 0.70
let balance = (ka_zero / kb_zero - 1) * 1e6
let balance_abs = abs(balance)
* a rising code moves TA's tap up the A string, which raises VREF
let step = (ka_high - ka_low) / 15 / kb_zero * 100
echo "kb_zero = $&kb_zero"
echo "ka_low = $&ka_low"
echo "ka_zero = $&ka_zero"
echo "ka_high = $&ka_high"
echo "balance_ppm = $&balance"
echo "balance_abs_ppm = $&balance_abs"
echo "step_pct = $&step"
.endc
.end
