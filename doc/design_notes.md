# Design notes

Each entry is a failure met while building tacref, with its cause and the fix. Figures are from
ngspice on the schematic netlists unless an entry says otherwise.

## Replication amplifier wired with positive feedback

The first netlist put D1 on the diode side of OTA2's input pair. OTA2 then drove the gate of MC4 to
VDD, MC4 turned off and IOUT was zero at tt. The output of a five-transistor stage follows the input
on its diode side, and the common-source second stage inverts, so D4 must go to the diode side. The
same swap is kept as the planted fault `tests/faults/ota2_inputs_swapped.patch`, which the
copy_err_5u row catches (99.999% at tt).

## Rout as one long resistor

A single res_high_po_0p69 of L = 190 um gave 90 kohm instead of the 100 kohm of twenty 9.5 um units,
because the head resistance of each contact pair is counted once. IOUT came out 11% high. Every
resistor is now a string of one 5.0 kohm unit, typed out by `xschem/resistor_strings.py`, so the
ratios hold whatever the head resistance does.

## Start-up comparator stuck half on at cold

With L = 1 um in the comparator and a replica fed by 1/10 plus 1/20 of the branch current plus its
always-on bias, node A exceeded the replica by only 9 mV at -40 C. The comparator output sat in
its linear range, the injector gate stayed at 0.7 V and VREF rose to 0.54 V at -40 C. The comparator
now uses L = 4 um, and the always-on feeds are long lvt stacks whose current is small next to the
replica's share.

## Model error on a narrow pfet_01v8 stack

A bias stack of pfet_01v8 with W = 0.42 um and L = 20 um stopped ngspice at ss with a fatal BSIM4
parameter check (Pclm negative). The stacks use pfet_01v8_lvt of the same size, which the kit
models at every corner.

## Right-half-plane zero in the replication loop

The first nulling resistor in series with OTA2's 1 pF Miller capacitor was one 5 kohm unit, well
under 1/gm of the second stage (45 kohm). The zero sat at 4 MHz in the right half plane, right at
the 3.7 MHz crossover, and the loop_repl bench read a phase margin of -4 to -9 degrees at tt (a
transient of the closed loop oscillated at 7.5 MHz). RZ2 is now 50 kohm (L = 95 um), which moves
the zero into the left half plane. The phase margin is now 64 to 89 degrees over the corners and
both ranges.

## VREF falling above 100 C at fast_hot

The first `signoff run` gave vref_tc = 60.4 ppm/C at fast_hot, over the 60 ppm/C row, with VREF
dropping 3 mV between 95 and 125 C. At 125 C the taps of OTA1 differed by 0.68 mV and its pair
currents by 14 nA, a current that OTA1's output had to sink from G. It came from the minimum-length
EN pull-up on G (pfet_01v8 1/0.15), which leaks at ff and 125 C. The core multiplies the tap offset
by about 5 at VREF. MB6 is now 0.42/1, and fast_hot reads 21.7 ppm/C.

## Supply rejection lost at 1.5 V, slow_cold

VREF moved 0.4 mV between 1.50 and 1.52 V at slow_cold, and the 1 MHz rejection there was 5.7 dB.
The NB diode was fed through an EN series switch (nfet_01v8 2/0.5) whose gate drive at 1.5 V and
-40 C left MB1 in triode, so every tail current followed VDD. The switch is gone: with EN low, G at
VDD already cuts MB1 and MB7 clamps NB. DC rejection at slow_cold is now 83.9 dB. The 1 MHz
figure rose to 31.8 dB, and fell to 28.0 dB once the estimated wire loads were added to the top
level, so the stretch row psrr_1mhz is still missed at slow_cold. A 1.8 pF capacitor from G to
VDD was tried and gave only 1.4 dB, because the core loop's crossover is near 270 kHz and the
1 MHz figure is set by the mirrors' own coupling to VDD.

## Cascode drop outside its budget

The budget asks for a drop Vfix of 0.25 to 0.35 V from VDD to D1. A 1.5/4 lvt diode gave 0.21 V
at slow_cold and -40 C (0.07 V over the mirror's Vdsat) and 0.40 V at fast_hot. The mirror's own
Vdsat is 0.27 V at 125 C, so a drop under 0.35 V there would put the mirror in triode. The diode is
now 1.2/4, which gives 0.27 to 0.45 V and keeps at least 0.1 V over the mirror's Vdsat everywhere.
The budget window is not met at the hot end. Saturation of the output unit, MC4 and OTA2 over the
whole IOUT swing is held instead by the copy_saturation row (least margin 0.12 V, at slow_cold).

## Layout of tacref_core

tacref_core is drawn by `layout/tacref_core.tcl`, a Magic script that places the PDK's generated
devices and wires them in metal 1 to metal 3, with metal 4 only at the capacitor. `make layout`
writes `build/layout/tacref_core.gds`, which is not committed. The cell measures 106.6 x 100.7 um
(bounding box, from `signoff run signoff/core.toml`). The upper part of the cell is one
n-well on VDD: the mirror array on top, and below it the cascodes MC1 to MC3, the range switches,
OTA2's loads and second stage, and MIP. MC4 has its own n-well and guard ring, tied to D4. The lower
part holds the pnp array, OTA2's pair and tails, MIN and CC2, and RZ2 runs the full height at the
right edge. A channel between the two parts carries one metal-2 track for each net that crosses it
(VSS, O1Z, GR, O1, O1B, A, D1, D4, RANGE, RANGEB), and metal-3 columns drop onto it from the device
rows, each of which has its own metal-2 tracks over its fingers.

| devices | arrangement |
|---|---|
| Q1, Q2a to Q2h | 3 x 3 kit cells at a 7.2 um pitch, Q1 in the centre, C joined by a metal-2 ring through the outer emitters |
| MP1 to MP4, MP4R1 to MP4R3 | single 10/10 fingers in seven columns, one finger of every unit in each row, the upper rows point-symmetric to the lower ones with source and drain swapped, a dummy at both ends of every row, n-tap strips between the rows |
| MC1 to MC3 | single fingers in the order 1 2 3 3 2 1, a dummy at each end |
| MA1, MA2 | fingers in the order A B B A on a shared T2 track |
| MA3, MA4 | side by side in the same orientation |

Every dummy has its gate, source and drain on VDD. The sizes are variables at the top of the script
and the floor plan follows them. Fingers too long for seven columns within 136 um (L above about
14 um) fall back to six or fewer columns, with the spare slots beside the end dummies of the first
and last rows. A trial build with the sizes then on branch `mismatch` (64/16 mirror units, MC4 80/2
in eight fingers, switches 8/0.5) was 143.7 x 140.5 um and passed DRC and LVS against that branch's
schematic. The sense copies in `benches/copy.sp` carry the sizes of MA1 to MA7, MC4 and MP4, and
the G diode in `benches/core_copy.sp` is one mirror unit, so both must follow any resize.

## First DRC of the core layout

The first build had 121 errors in Magic's full rules:

- LU.3: the middle mirror rows lay more than 15 um from the n-tap ring. N-tap strips now run between
  the rows and join the ring in local interconnect.
- met1.6: the gate contacts that the generator draws for the 0.35 um and 0.15 um devices cover
  0.07 um2 on their own. Unused contacts are joined by bars or lengthened by stubs.
- capm.11 and capm.8: the tap on the bottom plate and the drop from MIN came within 1.34 um of the
  MIM plate. The bottom plate is now reached through the generator's metal-4 strip and a via3 above
  the plate, and CC2 was moved clear of the inverter.
- diff/tap.3: the tap strips ran into the ring's diffusion. They end 0.5 um short of it.
- met2.2 and met3.2: two drops met the O1 track 0.46 um apart. The substrate-side drops were moved.

## First LVS of the core layout

- MA2's gate bar also crossed MA1's bottom gate contact, which shorted D1 to D4. The bar now spans
  MA2's fingers only.
- MIP's source stub landed past the end of the VDD track, and its drain net was left open.
- The dummies, with source and drain on VDD and the gate on G or VCP, counted as two extra
  pfet_01v8_lvt. Their gates are now on VDD, and the mirror grid has no spare slots at today's size,
  so the G bars stop at the active fingers and join through one metal-3 column.

## Resistance extraction of the core

Magic's resistance extraction serves the core, the nine pnp cells included: 4,574 resistors and
668 capacitors for 79 devices. 3,858 of the resistors belong to VDD, and 1,662 of those, above
1 Mohm, model the n-well under the mirror as a mesh of up to 1e15 ohm. The copy bench's DC sweep
then needs gmin stepping at each of its 71 points, and
`signoff sim signoff/tacref.toml copy --corner tt --at range=1` takes 3.7 min on the extracted core
against 10 s on the schematic. The other benches of `signoff/tacref.toml` together take
4.7 min at tt with two cores on the extracted core.

Extraction renumbers the devices, so `benches/copy.sp` reads vds and vdsat from bench-side copies of
MA1, MA2, MA4 to MA7, MC4 and MP4, driven through buffers from the core's nets. At tt in the 20 uA
range (`signoff sim ... copy --schematic`), the copies give a least margin of 0.15294 V against
0.15291 V from the devices themselves. The nets that the other benches probe (D1, D4) keep their names.

## Rows on the extracted core

`signoff run signoff/tacref.toml -j 2` simulates tacref_core from its resistance extraction and the
other blocks from their schematics. The table gives the worst value over the three corners, next to
the schematic figure of the README.

| row | limit | schematic | extracted core | where (extracted) |
|---|---|---|---|---|
| vref_tc | at most 60 ppm/C | 21.7 ppm/C | 22.5 ppm/C | fast_hot |
| copy_err_5u | at most 0.5% | 0.0048% | 0.017% | fast_hot |
| copy_err_20u | at most 0.5% | 0.091% | 0.100% | slow_cold |
| mc_start_hold (40 samples) | at most 4% | 3.31% | 3.83% | slow_cold, sample 6 |
| psrr_dc | at least 50 dB | 80.6 dB | 80.7 dB | fast_hot |
| startup_time | at most 20 us | 11.8 us | 11.9 us | slow_cold, 125 C |
| startup_release | at most 1 nA | 0.0028 nA | 0.0028 nA | fast_hot, 125 C |
| supply_current | at most 100 uA | 48.0 uA | 48.0 uA | tt, 20 uA range |
| func_vref_typ | 0.495 to 0.505 V | 0.5033 V | 0.5036 V | tt |
| func_iout_typ | 0.98 to 1.02 | 1.005 to 1.006 | 1.006 to 1.008 | tt |
| func_vref | 0.48 to 0.52 V | 0.5011 to 0.5033 V | 0.5016 to 0.5036 V | all corners |
| func_iout | 0.8 to 1.2 | 0.920 to 1.093 | 0.920 to 1.095 | all corners |
| startup_enable | at most 20 us | 4.8 us | 4.8 us | slow_cold, 125 C |
| pm_core | at least 45 deg | 70.2 deg | 70.4 deg | slow_cold |
| pm_repl | at least 45 deg | 64.1 deg | 55.2 deg | fast_hot, 5 uA range |
| vref_tc_typ (stretch) | at most 30 ppm/C | 21.7 ppm/C | 22.0 ppm/C | tt |
| psrr_1mhz (stretch) | at least 30 dB | 28.0 dB | 25.1 dB, missed | slow_cold |

The replication loop loses 9 degrees of phase margin to the extracted capacitance on O1 and GR, and
the worst start-up sample comes within 0.17% of its row. `signoff run signoff/core.toml` gives the
core alone (bench `benches/core_copy.sp`, G from a bench diode fed by 5 uA) a copy error of at
most 0.102% (slow_cold, 20 uA range) on the extracted core.

## Circuit fault on the drawn core

Once tacref_core was simulated from its layout, the planted fault that swaps OTA2's inputs in the
schematic no longer reached the simulation. The fault run extracted the unchanged layout against
the changed schematic, and ngspice stopped on a singular D4 at every corner, which is no catch. The
patch now swaps the two gate drops in `layout/tacref_core.tcl` as well, and its build is
`make netlist layout`. The faulted copy_err_5u then reads 99.57 to 100% over the three corners,
from `signoff run --only faults` on a scratch copy of the configuration.

## Measurement traps

- The start-up record took its final value at the EN falling crossing, after EN had already begun
  to pull G up, so t_start_us read 59 us at -40 C. The ramp record now ends 1 us before the crossing.
- An early crossing of the injector gate at low supply was read as the release, which gave a
  release share of 0.0007 at 125 C. The last release before EN falls is the one taken.
- RANGE follows the supply ramp, and its first crossing of VDD/2 at power-up was read as the toggle.
  The toggle is searched after VDD reaches 95% of its final value.
- Transient currents rang from one time step to the next with the trapezoidal method (supply
  current swung negative with EN low). Every run uses `method=gear`.
- ngspice 45 stops with a `.nodeset` syntax error when a node three levels deep takes a braced
  expression, such as `v(xdut.xloops.g)={vdd-0.7}`. The DC benches set only nodes A and B, with
  plain numbers, and still land on the working point at every corner.

## Known behaviour kept

At power-up VREF overshoots to 0.8 to 1.0 V and IOUT to about 35 uA for under 1 us, because the
injector is released only once the branch current has passed its final value (release share 0.75
to 1.84). A receiving node that cannot take that must be held until VREF settles. The start-up port
list has no NB, because the comparator runs from its own always-on bias and needs nothing from the
core before it starts.

The worst mismatch sample of mc_start_hold is 3.31% against the 4% row, at slow_cold (sample 26).
The margin is thin, and the 200-seed runs at slow_cold and at ss with 125 C are still to be made.
