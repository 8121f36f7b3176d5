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

## Start-up not released in some mismatch samples at cold

With 40 mismatch samples at -40 C the start-up never released in 5 samples at fast_hot and in 1
sample at tt, and VREF wandered up to 0.79 V with the injector still on. After release node A stood
only 7.9 mV above the replica pnp at ff, 1.95 V and -40 C (17.3 mV at ss, 1.5 V), against about
3.1 mV for one sigma of the comparator's offset. At -40 C only a third of the branch current flows
in Q1, and the replica took 1/10 of a unit from MS6 plus 0.70 uA from the always-on lvt stack, whose
current grows with VDD. While injecting, the hysteresis added another 1/20, which left the
comparator only a few millivolts to release on.

The replica now takes 1/20 of a unit (MS6, 2/10) and 1/10 more while injecting (MS7, 4/10). The
hysteresis is switched at its source by a pfet_01v8 1/1 (MS8), because the lvt 1/0.35 switch beside
the replica leaked 0.17 uA into it at ff and 125 C. The always-on stack reaches the replica through
MS3N, an nfet_01v8 0.42/2 with its gate on G. With the core off, G sits near VDD and the stack holds
the replica at a VBE while node A is near 0 V, so the injector fires. Once the mirror conducts, G
falls and MS3N turns off at cold (under 2 pA at ff, 1.95 V and -40 C). At 125 C the mirror's smaller
VSG leaves MS3N on (0.51 uA at ff, 1.95 V), where node A has 46 mV in hand. The comparator loads are
1/8 in place of 2/4, which keeps their area and capacitance and lowers their gm. Loads of 2/16 were
tried first and delayed the release, which lifted the largest VREF peak of the nominal runs at the
three corners, both temperatures and both supply ends from 1.15 to 1.43 V. A small always-on feed
mirrored from the comparator's bias was also tried in place of MS3N. It left the replica at 0.3 V at
ss with 125 C, where the comparator's pair hardly conducts, so the injector fired 1 us after the
ramp had ended and t_start_us read 16.1 us.

The release_margin row asks for five sigma of the comparator's input-referred offset, taken from the
kit's threshold mismatch alone. The kit gives the sigma of VT as A_VT/sqrt(W L), with A_VT from the
sw_mm_vth0 parameters of models_global.spice, and switches it on with MC_MM_SWITCH. A load's
threshold step reaches the input scaled by the ratio of its gm to the pair's, which the startup
bench prints as comp_gm_ratio. Its largest value in the runs without mismatch at every corner with
`--at temp=-40,27,125 --at vdd=1.5,1.95` is 0.432, at ss with 1.5 V and 125 C (schematic).

| device | W/L (um) | A_VT (mV um) | sigma of VT (mV) | gain to the input | sigma at the input (mV) |
|---|---|---|---|---|---|
| MS9, MS10 (nfet_01v8_lvt) | 4/4 | 5.456 | 1.364 | 1 | 1.364 each |
| MS11, MS12 (pfet_01v8_lvt) | 1/8 | 10.89 | 3.850 | 0.432 | 1.664 each |
| comparator, four devices | | | | | 3.04 |
| five sigma | | | | | 15.2, so the row asks for 16 mV |

Taken at full weight (a gain of 1), the loads would give five sigma of 28.9 mV, still under the
least margin measured below.

The start-up was run with 40 mismatch samples (the default seeds, schematic netlists) with
`signoff sim signoff/tacref.toml startup --samples 40 -j 2` at each corner with `--at temp=-40`,
`--at temp=125`, `--at vdd=1.5` and `--at vdd=1.95`. A run with `--at vdd` holds the corner's
temperature and also gives the -40 C rows, so each condition below is listed once. No sample missed.
The worst vref_dev_pct is sample 26 in every run and follows the core's own mismatch. The least
margin is at -40 C.

| corner | VDD (V) | temp (C) | worst vref_dev_pct | least release_margin_mv | VREF peak (V) | IOUT peak (uA) |
|---|---|---|---|---|---|---|
| tt | 1.8 | -40 | 2.94 | 34.3 | 1.06 | 12.5 |
| tt | 1.8 | 125 | 2.69 | 50.9 | 0.66 | 6.3 |
| tt | 1.5 | 27 | 3.09 | 51.5 | 0.69 | 7.2 |
| tt | 1.95 | 27 | 3.10 | 50.8 | 0.92 | 10.0 |
| tt | 1.5 | -40 | 2.94 | 34.4 | 0.87 | 10.9 |
| tt | 1.95 | -40 | 2.94 | 34.3 | 1.19 | 14.2 |
| slow_cold | 1.5 | -40 | 3.31 | 34.9 | 0.94 | 11.5 |
| slow_cold | 1.5 | 125 | 2.98 | 79.2 | 0.55 | 4.7 |
| slow_cold | 1.95 | -40 | 3.31 | 34.8 | 1.23 | 14.4 |
| fast_hot | 1.95 | -40 | 2.58 | 33.9 | 1.11 | 14.9 |
| fast_hot | 1.95 | 125 | 2.40 | 45.4 | 0.68 | 7.5 |
| fast_hot | 1.5 | 125 | 2.40 | 73.6 | 0.51 | 5.6 |
| fast_hot | 1.5 | -40 | 2.58 | 34.1 | 0.80 | 10.2 |

The 1.95 V end at 125 C was not run with samples at tt or slow_cold. Without mismatch it gives
47.9 mV at tt and 50.6 mV at slow_cold. The waveforms of the sample with the least margin (fast_hot,
-40 C, sample 36) were read. On the ramp the injector fires at VDD = 1.12 V and is released 2.1 us
later, and VREF peaks at 0.77 V. After EN rises the injector sinks 10 uA from G and is released
0.7 us later. VREF then peaks at 1.07 V and is within 1% 2.3 us after the edge.

Runs of 200 samples (`--samples 200`, schematic) at -40 C were made outside the configuration. At
fast_hot every sample released, the least margin is 33.7 mV and the worst vref_dev_pct 3.32% (sample
68). At tt every sample released, the least margin is 34.3 mV and the worst vref_dev_pct 3.80%
(sample 68). That sample settles at 0.519 V with the injector off and 37.5 mV of margin, so its
deviation is the core's own mismatch and leaves 0.2% to the specification's 4%.

The redesign lowered the stretch figure psrr_1mhz at slow_cold from 28.04 to 27.81 dB
(`signoff sim signoff/tacref.toml psrr --corner slow_cold` with the old and the new start-up
netlist). The cause was not traced. MS6, whose gate couples G to VDD, is half its old size.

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

At power-up VREF overshoots to as much as 1.23 V and IOUT in the 5 uA range to 14.9 uA for about
1 us, because the injector is released only once the branch current has passed its final value
(release share 0.64 to 2.28 over the runs above). The startup bench prints both peaks (vref_peak_v,
iout_peak_ua) from the supply ramp and from the EN restart. A receiving node that cannot take that
must be held until VREF settles. The start-up port list has no NB, because the comparator runs from
its own always-on bias and needs nothing from the core before it starts.

The worst mismatch sample of mc_start_hold is 3.31% against the 4% row, at slow_cold (sample 26).
The margin is thin, and the 200-seed runs at slow_cold and at ss with 125 C are still to be made.
