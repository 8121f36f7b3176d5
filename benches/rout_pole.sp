tacref_rout alone: the pole of VREF
* the MC3 cascode as a current source of the branch current, and the next stage's gate
ibranch 0 vref dc 5u ac 1
cload vref 0 1p
xdut vref 0 tacref_rout

.control
save v(vref)
op
let rout = v(vref) / 5u / 1k
echo "rout_kohm = $&rout"

ac dec 100 1k 10meg
let z = vm(vref)
let z_3db = z[0] / sqrt(2)
meas ac pole_hz when z=$&z_3db fall=1
let pole = pole_hz / 1k
echo "pole_khz = $&pole"
.endc
.end
