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

## VREF spread from mismatch

The first build spread VREF by 7.01 mV sigma at slow_cold over the 40 seeds of
`signoff sim signoff/tacref.toml func --corner slow_cold --samples 40`, against a budget of
4.2 mV, and 1 of 200 seeds lay 4.29% off. The share of each device was found with a scratch deck
that puts a 0 V source in series with every MOS gate and every pnp emitter, solves the operating
point at slow_cold with mismatch off, and steps each source by 1 mV, and the units of each
resistor string by 1%, one at a time. The sigma of each device is the kit's, from
`models_global.spice` under `$PDK_ROOT/sky130A/libs.tech/combined/continuous/`, which
MC_MM_SWITCH=1 switches on. The kit draws only the threshold of a MOS device (10.89 mV um over the
root of W L for pfet_01v8_lvt, 5.456 for nfet_01v8_lvt and 3.356 for nfet_01v8). It draws the body
(2.06% over the root of W L) and the head (6.3% over the root of W) of a res_high_po unit apart,
and the IS (0.22% a unit) and BF of the pnp. There is no mobility term, so every share beyond the
thresholds belongs to the resistors and the pnp. A pnp's sensitivity is given per mV of VBE, and its
sigma is VT times the IS sigma at -40 C.

| group | devices | sensitivity | sigma, first build | VREF, first build | sigma, resized | VREF, resized |
|---|---|---|---|---|---|---|
| mirror unit | MP1 | -2.92 mV/mV | 0.545 mV | 1.59 mV | 0.340 mV | 0.99 mV |
| mirror unit | MP2 | +7.97 mV/mV | 0.545 mV | 4.33 mV | 0.340 mV | 2.71 mV |
| mirror unit | MP3 | -5.13 mV/mV | 0.545 mV | 2.79 mV | 0.340 mV | 1.75 mV |
| mirror units of IOUT | MP4, MP4R1 to MP4R3 | 0 | 0.545 mV each | 0 | 0.340 mV each | 0 |
| OTA1 pair | M1, M2 | -5.04 and +5.03 mV/mV | 0.273 mV each | 1.94 mV | 0.136 mV each | 0.97 mV |
| OTA1 loads | M3, M4 | -1.53 and +1.56 mV/mV | 1.218 mV each | 3.01 mV | 0.609 mV each | 1.33 mV |
| OTA1 tail | M5 | +0.08 mV/mV | 0.839 mV | 0.07 mV | 0.839 mV | 0.07 mV |
| R1 strings | R1A, R1B (2 units each) | -1.53 and +1.40 mV/% | 0.680% each | 1.41 mV | 0.305% each | 0.63 mV |
| R2 string | R2 (5 units) | -1.75 mV/% | 0.430% | 0.75 mV | 0.193% | 0.34 mV |
| R3 strings | R3A, R3B (47 units each) | +3.30 and -6.55 mV/% | 0.140% each | 1.03 mV | 0.063% each | 0.46 mV |
| Rout string | ROUT (20 units) | +5.02 mV/% | 0.215% | 1.08 mV | 0.096% | 0.48 mV |
| pnp | Q1 | +4.60 mV/mV | 0.043 mV | 0.20 mV | 0.043 mV | 0.20 mV |
| pnp | Q2a to Q2h | -0.51 mV/mV each | 0.043 mV each | 0.06 mV | 0.043 mV each | 0.06 mV |
| cascodes | MC1 to MC3 | -0.06 to +0.09 mV/mV | 1.72 mV each | 0.17 mV | 1.72 mV each | 0.20 mV |
| output cascode | MC4 | 0 | 1.22 mV | 0 | 0.86 mV | 0 |
| OTA2 | MA1 to MA7 | 0 | 0.75 to 3.85 mV | 0 | 0.75 to 3.85 mV | 0 |
| bias | MB1, MB3 to MB5 | -0.07 to 0 mV/mV | 0.75 to 4.97 mV | 0.06 mV | 0.48 to 1.72 mV | 0.05 mV |
| start-up | every device | 0 | | 0 | | 0 |
| root-sum-square | | | | 6.83 mV | | 3.90 mV |

MP2 weighs most because a current error in branch B lands on Q2's share, a third of the branch
current at -40 C, and so moves the PTAT term three times as much. The sizes are now:

| device | first build | resized | reason |
|---|---|---|---|
| MP1 to MP4, MP4R1 to MP4R3 | 40/10, nf 4 | 64/16, nf 4 | W/L stays 4, so G, the overdrive and the fractional copies of G keep their shares |
| MB1 | 20/10, nf 2 | 32/16, nf 2 | stays half a unit |
| OTA1 loads M3, M4 | 8/10, nf 1 | 16/20, nf 2 | same current density as a mirror unit, so N1 sits at the gate voltage G needs |
| OTA1 pair M1, M2 | 100/4, nf 10 | 400/4, nf 40 | |
| resistor unit | res_high_po_0p69, L 9.5 | res_high_po_1p41, L 20.7 | a unit's sigma falls from 0.97% to 0.43% |

The loads cannot run at less gm per current without leaving the mirror's current density, and
pfet_01v8_lvt is modelled only up to L = 20.2 um, so the loads grew in area alone. A first try ran
OTA1's tail at 4 uA into 32/20 loads. OTA1's mirror pole at N1 then sat near the core loop's
crossover, pm_core fell to 38 degrees at slow_cold, and one of 40 samples rang around the injector's
kicks without settling. The tail stays at 2 uA. The unit length of 20.7 um (5.05 kohm at tt)
centres IOUT between 0.83 of nominal at ss and 125 C and 1.19 at ff and -40 C.

The resized circuit gives 4.07 mV over the 40 seeds of the vref_sigma row. Every figure below is
from `signoff sim signoff/tacref.toml func --samples 200 -j 2` on the schematic, with
`--corner slow_cold`, `--corner slow_cold --at temp=125` and `--corner fast_hot --at temp=-40`.

| case | sigma | worst deviation from 0.500 V | outside 4% |
|---|---|---|---|
| slow_cold | 3.72 mV | +13.1 mV (2.62%, seed 68) | none |
| slow_cold with 125 C | 3.04 mV | +11.3 mV (2.26%, seed 68) | none |
| fast_hot with -40 C | 2.98 mV | +9.9 mV (1.97%, seed 68) | none |

The fast_hot row was first run with the start-up of the first build, and 40 of its 200 seeds never
held VREF because the injector kept firing after release. That was the start-up comparator's margin
(see the start-up entry above), not the core's spread. The row above was run again with the
redesigned start-up. With the 64/16 unit the replica's feeds MS6 (2/10) and MS7 (4/10) keep
L = 10 um, so their shares are not exactly 1/20 and 1/10 of a unit by W/L. The release margin is
measured on the resized circuit and holds at least 33.8 mV (below).

In the same run IOUT of the seeds spans 1.168 to 1.207 of nominal (1.187 without mismatch), so a
few seeds lie above the 1.2 of the func_iout row, which judges nominal devices only.

The larger mirror puts 2.5 times the gate area on G, so the core loop is slower and the injector
takes longer to pull G down. pm_core fell from 70.2 to 59.0 degrees at slow_cold, startup_time
rose from 11.8 to 19.1 us at slow_cold and 125 C against its 20 us row, and psrr_1mhz fell from
28.0 to 26.0 dB at slow_cold.

## Cascode drop growing at hot

The budget asks for a drop Vfix of 0.25 to 0.35 V from VDD to D1 at every temperature. The first
VCP stack, a 1.2/4 lvt diode alone, gave 0.27 V at slow_cold and -40 C and 0.44 V at fast_hot,
because the diode ran at four times the cascodes' current density and its overdrive grew with
temperature. At ff, 1.5 V and 125 C in the 20 uA range, D4 sat at 1.06 V and MC4 left saturation
above IOUT = 0.8 V (copy_saturation -0.136 V), while OTA2 still held the copy to 0.057%.

The diode MB5 is now 10/4, at twice the cascodes' density instead of four times, so its
gate-source voltage tracks theirs, and RB (res_high_po_0p69, L = 240 um, about 114 kohm) below it
carries the 2.5 uA sink from NB.
The drop across RB is VREF scaled by a resistor ratio, so Vfix now moves by 0.08 V over every
corner, temperature and supply instead of 0.18 V. MC4 is 80/2, which lowers its Vdsat at 20 uA.

The lower Vfix at hot holds the off steering switch by less (its gate is at VDD and its source
at VDD - Vfix). With the 4/0.35 switches the 5 uA copy error at ff, 1.5 V and 125 C rose from
0.005% to 0.086%, and the on switch's drop raised the 20 uA error to 0.28%. The six switches
are now 8/0.5.

The table gives the copy bench on the schematic (`signoff sim signoff/tacref.toml copy` at each
corner with `--at temp=-40,125 --at vdd=1.5,1.95 --at range=0,1`). Vfix spans 0.259 to 0.341 V
over all 24 cases, and the 5 uA copy error stays under 0.004%.

| case | Vfix | least saturation margin | copy error, 20 uA |
|---|---|---|---|
| slow_cold, -40 C, 1.5 V | 0.259 V | 0.109 V | 0.069% |
| slow_cold, 125 C, 1.5 V | 0.298 V | 0.075 V | 0.120% |
| tt, 125 C, 1.95 V | 0.327 V | 0.081 V | 0.067% |
| fast_hot, -40 C, 1.5 V | 0.286 V | 0.093 V | 0.081% |
| fast_hot, 125 C, 1.5 V | 0.326 V | 0.050 V | 0.178% |
| fast_hot, 125 C, 1.95 V | 0.341 V | 0.066 V | 0.087% |

The mirror's Vdsat is 0.15 V at slow_cold and -40 C and 0.28 V at ff and 125 C, so the margin
at the cold end is 0.11 V and the least margin, at ff, 1.5 V and 125 C, is 0.05 V (MP4 and MC4).

## Start-up with 200 seeds on the resized core

The start-up tables above were made with the mirror units of the first build (40/10). With the
64/16 units and the new start-up together, the startup bench was run with 200 seeds on the
schematic at the three cases of the mismatch plan (`make mc SEEDS=200`). Every seed starts and
holds VREF within 4%.

| case | worst vref_dev_pct | least release_margin_mv | t_start_us over the seeds |
|---|---|---|---|
| slow_cold (ss, 1.5 V, -40 C) | 2.62 (seed 68) | 35.0 | 17.7 to 18.1 |
| ss, 1.5 V, 125 C | 2.26 (seed 68) | 79.0 | 18.9 to 19.4 |
| ff, 1.95 V, -40 C | 1.97 (seed 68) | 33.8 | 13.2 to 13.4 |

The high supply at 125 C was run with 40 seeds (`--schematic --at temp=125 --at vdd=1.95`). At
fast_hot the worst vref_dev_pct is 1.37% and the least margin 45.7 mV, and at tt 1.55% and 46.9 mV.

At ss and 125 C the start-up takes up to 19.4 us against the 20 us of startup_time (19.74 us since
VREF is filtered, see the entry on supply rejection at 1 MHz). The time is set by OTA1's 2 uA tail
slewing G, which now carries about 65 pF of mirror gate. A larger tail was tried with the resizing
and cost the core loop its phase margin (see the spread entry above).

## Crossings

The shortest benches were run once outside CI where the specification's ranges cross the corners
(`make crossings`, schematic netlists, nominal devices). The table is from the last run of its
corner part, with the VREF filter in place and the model bench added. The corners are defined in
`crossings/crossings.toml` on top of the sign-off configuration. The start-up bench runs at -40
and 125 C at each of them.

| figure | ff, 1.5 V, 125 C, res low | ss, 1.5 V, -40 C, res low | ff, 1.95 V, 125 C, res high |
|---|---|---|---|
| vref_tc_ppm | 22.3 | 22.0 | 22.8 |
| err_pct, 5 uA | 0.0040 | 0.0004 | 0.0059 |
| err_pct, 20 uA | 0.178 | 0.115 | 0.048 |
| ota2_margin_v (least) | 0.050 | 0.094 | 0.090 |
| vfix_v | 0.326 | 0.264 | 0.334 |
| dc_db | 81.8 | 96.6 | 82.3 |
| ac_1mhz_db | 36.0 | 30.7 | 39.8 |
| t_start_us, -40 and 125 C | 15.7, 15.1 | 17.6, 17.3 | 14.5, 15.9 |
| t_enable_us, -40 and 125 C | 7.4, 6.5 | 8.9, 9.3 | 7.1, 9.2 |
| release_margin_mv, -40 and 125 C | 35.2, 74.5 | 37.0, 81.3 | 34.6, 39.5 |
| release_share, -40 and 125 C | 1.39, 0.74 | 1.34, 0.70 | 2.13, 1.04 |
| vref_v (func) | 0.5011 | 0.5017 | 0.5013 |
| iout_rel, 5 and 20 uA | 1.091, 1.088 | 1.207, 1.206 | 0.818, 0.817 |
| pm_deg, core loop | 72.5 | 61.7 | 71.6 |
| pm_deg, replication loop | 62.2 | 78.3 | 73.9 |
| vref_err_mv, model | 0.063 | 0.057 | 0.104 |

One figure misses a row there, and a second did before VREF was filtered.

- IOUT at ss with low resistance is 1.207 of nominal against the 0.8 to 1.2 of func_iout. The
  current follows the sheet resistance of res_high_po untrimmed, and the spread from 0.817 (ff,
  res high) to 1.207 (ss, res low) uses 98.5% of the row's window. Centring it would need every
  resistor 1.3% longer and would leave IOUT at 0.983 of nominal at tt against the 0.98 of
  func_iout_typ, so the case is listed in `signoff/pending` instead. IOUT follows 1/R of the
  strings, and a trim of the PTAT ratio, which a later release adds, moves VREF without touching
  that.
- The stretch row psrr_1mhz read 26.0 dB at ss with low resistance, as at slow_cold, before VREF
  was filtered (see the entry on supply rejection at 1 MHz). It now reads 30.7 dB there.

The first build was run at the same crossings before the resizing. At ff, 1.95 V, 125 C with high
resistance it failed to start at -40 C (VREF wandered from 0.50 to 0.72 V with the injector firing)
and read 445 ppm/C, and MC4 left saturation at ff, 1.5 V and 125 C (-0.133 V). Both are mended by
the start-up and cascode entries above.

A 1 ms supply ramp (`--at ramp=1m`) was run at the three corners with 40 seeds at both temperature
ends, 240 seeds in all. These runs were made before VREF was filtered and were not run again with
the filter. Every seed starts and holds VREF within 1.93%. At 125 C the injector lets go
while the supply is still rising, at about 0.68 V (fast_hot, nominal), with node A 16.9 mV above the
replica and the branch at 0.42 to 0.49 of its final current over the seeds, which is under the 0.5
of the release_share row. That row states the 10 us ramp, and the core then runs up to its working
point with the supply, so the slow ramp is kept as a listed case. The start-up time on a 1 ms ramp
is set by the ramp (410 to 820 us).

## Layout of tacref_core

tacref_core is drawn by `layout/tacref_core.tcl`, a Magic script that places the PDK's generated
devices and wires them in metal 1 to metal 3, with metal 4 only at the capacitor. `make layout`
writes `build/layout/tacref_core.gds`, which is not committed. At the sizes of the schematic (64/16
mirror units, MC4 80/2 in eight fingers, 8/0.5 steering switches) the cell measures 143.7 x 140.4 um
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
| MP1 to MP4, MP4R1 to MP4R3 | 28 single 16/16 fingers in a grid of six columns and five rows, the upper half point-symmetric to the lower one with source and drain swapped, a dummy at both ends of every row, two spare slots as dummies beside the end dummies of the first and last rows, n-tap strips between the rows |
| MC1 to MC3 | single fingers in the order 1 2 3 3 2 1, a dummy at each end |
| MA1, MA2 | fingers in the order A B B A on a shared T2 track |
| MA3, MA4 | side by side in the same orientation |

Every dummy has its gate, source and drain on VDD. The sizes are variables at the top of the script
and the floor plan follows them. Seven columns would hold one finger of every unit in each row, but
a 16 um finger fits only six within 136 um. The first layout was drawn at the sizes of the first
build (40/10 units) and measured 106.6 x 100.7 um. The sense copies in `benches/copy.sp` carry the
sizes of MA1 to MA7, MC4 and MP4, and the G diode in `benches/core_copy.sp` is one mirror unit, so
both must follow any resize.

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
  pfet_01v8_lvt. Their gates are now on VDD, and the G bars stop at the active fingers of each row
  and join through one metal-3 column.

## Resistance extraction of the core

Magic's resistance extraction serves the core, the nine pnp cells included, but it costs too much
for every bench. At the drawn sizes it gives 9,333 resistors and 671 capacitors for the core's
devices, and 8,595 of the resistors belong to VDD. They range from 1 ohm to 1e14 ohm, because the
n-well under the mirror is extracted as a mesh. The copy bench's DC sweep then needs gmin stepping
at each of its 71 points (up to 12.9 min for one run against 10 s on the schematic), and a start-up
transient takes 55 s against 3 s. With the core extracted this way, `signoff run
signoff/tacref.toml -j 8` spent 1,941 s on its rows (about 250 CPU-minutes, three quarters of them
in the 126 start-up runs), which cannot fit CI on a two-core machine. A shunt of 1e12 ohm from every
node (`rshunt`) and a larger iteration limit (`itl2=400`) were tried on one copy run, and neither
removed the gmin stepping.

`signoff/tacref.toml` therefore extracts the core with capacitance only, and `signoff/pex.toml`
runs vref_tc and both copy rows on the core extracted with resistance, against the same limits, at
the three corners. CI runs both, and `signoff/pending` keeps the finding on the extraction as a tool
row.

Extraction renumbers the devices, so `benches/copy.sp` reads vds and vdsat from bench-side copies of
MA1, MA2, MA4 to MA7, MC4 and MP4, driven through buffers from the core's nets. At tt in the 20 uA
range (`signoff sim ... copy --schematic`), the copies give a least margin of 0.15294 V against
0.15291 V from the devices themselves. The nets that the other benches probe (D1, D4) keep their names.

## Rows on the extracted core

The table gives the worst value over the three corners. The schematic column is `signoff run
signoff/tacref.toml` before the core was drawn in. The capacitance column is the same run with
tacref_core extracted with capacitance and the other leaves on their schematics. The resistance
column for every row is the one full run of `signoff/tacref.toml` with the core extracted with
wire resistance. `signoff run signoff/pex.toml` gives the same three figures for vref_tc and the
copy rows (22.4 ppm/C at fast_hot, 0.011% at slow_cold and 0.098% at fast_hot).

| row | limit | schematic | core, capacitance | core, resistance |
|---|---|---|---|---|
| vref_tc | at most 60 ppm/C | 22.9 ppm/C | 22.9 ppm/C | 22.4 ppm/C |
| copy_err_5u | at most 0.5% | 0.0033% | 0.0041% | 0.011% |
| copy_err_20u | at most 0.5% | 0.087% | 0.082% | 0.098% |
| mc_start_hold (40 samples) | at most 4% | 1.93% | 2.08% | 2.13% |
| psrr_dc | at least 50 dB | 81.8 dB | 81.8 dB | 81.7 dB |
| startup_time | at most 20 us | 19.12 us | 19.16 us | 19.15 us |
| startup_release | at most 1 nA | 0.0028 nA | 0.0028 nA | 0.0028 nA |
| supply_current | at most 100 uA | 47.0 uA | 47.0 uA | 47.1 uA |
| func_vref_typ | 0.495 to 0.505 V | 0.5033 V | 0.5033 V | 0.5036 V |
| func_iout (least) | 0.8 to 1.2 | 0.905 | 0.905 | 0.905 |
| startup_enable | at most 20 us | 11.7 us | 11.8 us | 11.8 us |
| pm_core | at least 45 deg | 58.9 deg | 59.1 deg | 59.0 deg |
| pm_repl | at least 45 deg | 62.3 deg | 51.2 deg | 51.2 deg |
| range_settle | at most 5 us | 0.33 us | 2.0 us | 2.0 us |
| vref_sigma | at most 4.2 mV | 4.07 mV | 3.52 mV | 3.53 mV |
| psrr_1mhz (stretch) | at least 30 dB | 25.9 dB | 24.6 dB | 24.6 dB |

The replication loop loses 11 degrees of phase margin to the extracted capacitance on O1 and GR,
and the range step settles more slowly for the same reason. vref_sigma differs between the
netlists because the extracted devices draw their mismatch under other names. `signoff run
signoff/core.toml` gives the core alone (bench `benches/core_copy.sp`, G from a bench diode fed by
5 uA) a copy error of at most 0.195% (fast_hot, 20 uA range) with the core extracted with
resistance.

## Circuit fault on the drawn core

Once tacref_core was simulated from its layout, the planted fault that swaps OTA2's inputs in the
schematic no longer reached the simulation. The fault run extracted the unchanged layout against
the changed schematic, and ngspice stopped on a singular D4 at every corner, which is no catch. The
patch now swaps the two gate drops in `layout/tacref_core.tcl` as well, and its build is
`make netlist layout`. The faulted copy_err_5u then reads 99.57 to 100% over the three corners,
from `signoff run --only faults` on a scratch copy of the configuration.

## Supply rejection at 1 MHz

The stretch row psrr_1mhz read 24.6 dB at slow_cold, 28.3 dB at tt and 30.6 dB at fast_hot
(`signoff sim signoff/tacref.toml psrr`, core extracted with capacitance). The rejection is worst
at 0.40 to 0.50 MHz over the three corners (22.7, 27.0 and 29.6 dB), not at 1.1 MHz.

### Path from VDD to VREF

The supply reaches VREF through the VSG of MP3. The core loop crosses over at 138 kHz at
slow_cold, 94 kHz at tt and 61 kHz at fast_hot (loop_core, ugf_hz). Above that frequency G is no
longer held by the loop and follows VDD only as a capacitive divider. In small signal G carries
about 36 pF to VDD (the 28 mirror fingers give 31 pF of gate capacitance at the working point and
MB1 2.2 pF) and the equivalent of 0.46 pF to VSS, so VDD - G is 1.3% of the supply ripple
(-37.8 dB) from 0.3 to 30 MHz. MP3 turns that into drain current, which the 100 kohm string
and the 1 pF bench load turn into VREF.

The path was found on the psrr deck that `signoff sim signoff/tacref.toml psrr --corner
slow_cold` writes, run again by hand with the AC response of G, VCP, D3, NB, TA and TB saved
and one element added at a time. A 1 F capacitor ties a node to VDD or VSS for AC only, and a 1 MH
inductor in series parts a connection for AC only. These elements are analysis probes and are not
part of the design.

| change to the slow_cold psrr deck | rejection at 1 MHz | (VDD - G) / VDD at 1 MHz |
|---|---|---|
| none | 24.6 dB | -37.8 dB |
| G tied to VDD | 40.6 dB | tied |
| VCP tied to VDD | 25.6 dB | -38.2 dB |
| G and VCP tied to VDD | 50.7 dB | tied |
| TA and TB tied to VSS, loop broken at OTA1's inputs | 25.5 dB | -38.7 dB |
| OTA1's output parted from G by 1 MH | 33.3 dB | -46.7 dB |
| 70 fF taken off G (the wire estimate and the extracted wire to VSS) | 25.9 dB | -39.2 dB |
| 1 pF from G to VSS | 14.9 dB | -28.0 dB |
| 10 pF from G to VDD | 26.7 dB | -40.1 dB |

Tying G to VDD gains 16 dB and tying VCP gains 1 dB, so the cascode bias and the mirror drains are a
minor path. The last two rows give G's capacitance to VDD (36 pF) and its equivalent to VSS
(0.46 pF). Breaking the loop at OTA1's inputs moves G by under 1 dB, so the loop gain plays almost no
part at 1 MHz. Parting OTA1's output from G removes most of the error, so the largest share of G's
admittance to VSS is OTA1's output node, the drain of the 400/4 pair device M2, which carries 112 fF
of junction alone at slow_cold. The same ties at tt and fast_hot give 41.9 and 41.3 dB with G tied
and 29.3 and 32.1 dB with VCP tied. The path is therefore the same at every corner.

None of this can be cured inside tacref_core, which is drawn and was left unchanged. The admittance
on G belongs to OTA1, whose pair is sized for offset, and to the gate area of the mirror, which is
sized for matching.

### Attempts

1. More capacitance from G to VDD. Ideal capacitors of 10, 30 and 40 pF from G to VDD in the
   slow_cold deck give 26.7, 29.7 and 30.8 dB. Reaching the row this way roughly doubles the
   capacitance on G, which OTA1 slews from its 2 uA tail at power-up, against a start-up time row
   with 0.8 us left. It was not adopted, and no start-up run was made with it. An earlier 1.8 pF
   from G to VDD gave 1.4 dB (see the entry on supply rejection at 1.5 V).
2. OTA1's pair at 200/8 in place of 400/4, which keeps the gate area and halves the drain width on
   G. The slow_cold deck reads 27.3 dB (2.7 dB more), which alone cannot reach the row. The longer
   pair would also run nearer moderate inversion, with a larger VGS that eats the tail headroom
   guarded by the ota1_headroom row. The other rows were not run with it, and it was not adopted.
3. A filter on VREF. VREF is the drain current of the MC3 cascode into the 100 kohm string, so a
   capacitor across the string adds a pole without a series element, leaves the core loop alone
   and acts on the G and VCP paths together. Ideal capacitors of 1, 2, 3, 4, 6 and 8 pF from VREF
   to VSS in the slow_cold deck give 27.6, 30.2, 32.3, 34.0, 36.7 and 38.8 dB. The cost is a lag
   in VREF's settling. On the start-up deck at slow_cold and 125 C (from `signoff sim
   signoff/tacref.toml startup --corner slow_cold`, run by hand), which sets startup_time, 2, 3
   and 4 pF raise t_start_us from 19.16 to 19.44, 19.59 and 19.74 us. The kit's
   sky130_fd_pr__cap_mim_m3_1 was then tried in the same decks at the three corners.

| MIM capacitor (W = L) | nominal value | slow_cold | tt | fast_hot | t_start_us, slow_cold and 125 C |
|---|---|---|---|---|---|
| 32 um | 2.07 pF | 30.9 dB | 33.6 dB | 35.0 dB | not run |
| 35 um | 2.47 pF | 31.8 dB | 34.5 dB | 35.8 dB | 19.56 us |
| 38.7 um | 3.02 pF | 33.0 dB | 35.6 dB | 36.8 dB | 19.65 us |

The 35 x 35 um capacitor (CF in tacref_rout) is kept, which holds 1.8 dB over the row at
slow_cold and leaves 0.44 us of the start-up time row. Its value is 2.47 pF nominal, 2.77 pF with
cap high and 2.19 pF with cap low. With the 1 pF bench load it puts VREF's pole at 0.46 MHz at tt.
The top plate is on VREF and the metal 3 bottom plate on VSS. `xschem/resistor_strings.py` types
it out with the string.

### Result

`signoff run signoff/tacref.toml -j 2` with the capacitor (core extracted with capacitance) reads
psrr_1mhz 31.8 dB at slow_cold, 34.5 dB at tt and 35.8 dB at fast_hot, so the row is met at every
corner. Its verdict is SIGNOFF OPEN with model_vref alone failing, and the planted fault is
caught. Between 0.3 and 0.5 MHz the rejection is still under 30 dB (25.1 dB at 316 kHz at
slow_cold, 28.9 dB at tt), which the row, stated at 1 MHz, does not judge. The table compares the
rows that moved with the same run on the previous tacref_rout, without the capacitor.

| row | limit | without CF | with CF | where |
|---|---|---|---|---|
| psrr_1mhz (stretch) | at least 30 dB | 24.63 dB | 31.83 dB | slow_cold |
| startup_time | at most 20 us | 19.16 us | 19.56 us | slow_cold, 125 C |
| startup_enable | at most 20 us | 11.81 us | 12.22 us | slow_cold, 125 C |
| mc_start_hold | at most 4% | 2.082% | 2.106% | slow_cold, sample 21 |
| mc_start_hold_fast | at most 4% | 1.565% | 1.591% | fast_hot, -40 C, sample 21 |
| mc_start_hold_typ | at most 4% | 1.819% | 1.843% | tt, -40 C, sample 21 |
| vref_sigma | at most 4.2 mV | 3.523 mV | 3.527 mV | slow_cold |
| func_vref_typ | 0.495 to 0.505 V | 0.50327 V | 0.50326 V | tt |

Of the rows not in the table, supply_current, func_iout_typ, func_iout, pm_core, pm_repl,
release_share and range_settle moved in the fourth to sixth significant digit, and the others read
the same figure. The mismatch rows moved because the capacitor draws its own mismatch, which shifts
the draws of the leaves netlisted after it. The slow_cold start-up deck of sample 21 reads 2.08229%
without CF and 2.08238% with an ideal 2.77 pF capacitor on VREF, so the filter itself moves that
row by 0.0001%.

The start-up bench at the supply ends, with the capacitor and the core extracted, holds the
start-up rows. `signoff sim signoff/tacref.toml startup --corner slow_cold --at vdd=1.95` gives
t_start_us 15.16 and 16.86 us at -40 and 125 C and a worst sample of 2.11%, and `--corner
fast_hot --at vdd=1.5` gives 15.70 and 15.41 us and a worst sample of 1.59%.

The three start-up cases of `make mc SEEDS=200` were run again with the capacitor (the same
`signoff sim` commands at -j 2, schematic netlists). Every seed starts and holds VREF within 4%,
and the worst seeds read as before. The start-up time grows by 0.2 to 0.4 us, and at ss and 125 C
the slowest seed takes 19.74 us against the 20 us of startup_time, which judges nominal devices
only. The VREF spread case of `make mc` was not run again.

| case | worst vref_dev_pct | least release_margin_mv | t_start_us over the seeds |
|---|---|---|---|
| slow_cold (ss, 1.5 V, -40 C) | 2.62 (seed 68) | 35.0 | 18.07 to 18.45 |
| ss, 1.5 V, 125 C | 2.26 (seed 68) | 79.0 | 19.29 to 19.74 |
| ff, 1.95 V, -40 C | 1.97 (seed 68) | 33.6 | 13.39 to 13.57 |

The capacitor lowers the start-up peaks of VREF. Without mismatch the largest peak at the three
corners is now 0.97 V (fast_hot, -40 C, `signoff sim signoff/tacref.toml startup --corner
tt,slow_cold,fast_hot --samples 0`, core extracted), against 1.06 V before.

Of the crossings only the psrr bench was run again (`signoff sim crossings/crossings.toml psrr
--schematic`). It reads 36.0 dB at ff, 1.5 V and 125 C with low resistance, 30.7 dB at ss with low
resistance and 39.8 dB at ff with high resistance. Low resistance shortens the filter's time
constant, so ss with low resistance is the closest case, 0.7 dB over the row.

## Model fitted from block runs

`model/tacref.va` is fitted by the model bench from five block runs at the run's corner: the pnp pair
of tacref_core at two currents, the resistor strings of tacref_rnet and tacref_rout, the core mirror
with tacref_bias at the fitted branch current, and tacref_ota at the loop's gate voltage. Four faults
were met on the way to the present fit.

| build | VREF error (mV) tt / slow_cold / fast_hot | model TC (ppm/C) at tt | cause of the error left |
|---|---|---|---|
| one junction, constant area ratio, no offset | 0.48 / 0.45 / 0.57 | 29.7 | dVBE of the pair moves with current |
| Q2 fitted as its own junction | 0.18 / 0.18 / 0.46 | 21.4 | OTA1 offset, leakage into Q1 at hot |
| with OTA1's offset and the mirror copies | 0.11 / 0.16 / 0.08 | 22.4 | |
| with both strings and the branch ratio | 0.08 / 0.12 / 0.05 | 22.4 | |

The transistors read 22.5, 22.9 and 21.9 ppm/C at the three corners in the same runs, all from
`signoff sim signoff/tacref.toml model` with the core extracted with capacitance.

- A single area ratio left a slope of 4.5 uV/C in the error. Q1 and the eight units of Q2 run at
  current densities eight times apart, and the kit's recombination current gives them ideality
  factors of 1.016 and 1.012, so dVBE is not VT ln(8) times a constant. Q2 now has its own
  saturation current, bandgap and ideality, and the model solves the pair at its working current.
- The pnp run held the idle mirror at VSG = 0, which leaks about 9 nA into Q1 at 125 C at fast_hot
  and raised VBE1 by 0.19 mV there. The block run now holds G and VCP 0.3 V over VDD, which leaves
  2 uV.
- Sweeping G over the mirror, or the differential input of OTA1, made ngspice fall back to gmin
  stepping at every point, and one corner ran past 10 minutes. The bench now closes a loop with a
  behavioural source around the block (G set by the second branch's current, TA by the amplifier's
  output against G) and takes one operating point a temperature. The sources sit in the fit's own
  decks and never between the IP's blocks.
- The first mirror run held node A with a voltage source, but Q1 sits on node A inside the core, so
  the source read the mirror current less Q1's. The second branch is now the reference, and the
  first branch's ratio to it is read on another core with both drains held at 0.15 V, where Q1 is
  off.
- OTA1 holds V(TA) 49 uV above V(TB) at tt (55 uV at slow_cold), which lowers VREF by 0.2 mV. The
  amplifier run measures it at the gate voltage that the mirror run found for the fitted current.
- Under mismatch a sample's OTA1 offset can pass 2 mV, where the bench's offset source first
  clamped. Its reach is now 20 mV.

Each block of a mismatch sample is fitted from its own instance, so a sample of the model does not
share its draws with the transistor run of the same seed. model_vref is therefore judged at the
three corners without mismatch, as the specification states it, and the model's mismatch samples
serve only the trim study below.

The planted fault `tests/faults/q2_unit_unconnected.patch` leaves one of Q2's eight units without
its emitter via in the layout (and its emitter label in the schematic). The fitted area ratio falls
to 6.95, VREF to 0.488 V and the model's TC to 100.9 to 101.9 ppm/C, so the own row model_tc (at most
60 ppm/C) fails at every corner (`signoff run signoff/tacref.toml --only faults`). The model still
follows the faulted transistors within 0.17 mV.

## PTAT ratio trim study

`make trim` trims the model of each mismatch sample at 27 C to the code nearest 0.500 V and reads it
from -40 to 125 C (`doc/trim.md`). The first study, made before the trim was built, scaled the PTAT
term, whose correction grows with temperature, while the tap's correction follows VBE1 and shrinks
(T3), so its figures over temperature did not carry over. The study now uses the model's own tap
with the step fitted from tacref_rnet, on the netlists with every leaf drawn, over 40 samples at
slow_cold and tt and 10 at fast_hot (the fast_hot set was cut to 10 to fit the time of the run).

At slow_cold the model and the trim bench on transistors (the clean-clone run, 40 samples, the same
seeds) agree. Both sigmas here are taken over the 40 samples without the sample correction, as
`doc/trim.md` takes them; elsewhere the notes give the sample sigma (3.01 mV untrimmed):

| figure, slow_cold | model (make trim) | transistors (trim bench) |
|---|---|---|
| untrimmed sigma at 27 C | 3.08 mV | 2.97 mV |
| trimmed sigma at 27 C | 0.44 mV | 0.46 mV |
| codes used | -4 to +3 | -4 to +3 |
| worst off 0.500 V at 27 C | 0.77 mV | 0.77 mV |
| worst off 0.500 V, -40 to 125 C | 0.74% | 0.69% |
| mean TC, trimmed | 32.1 ppm/C (1 C steps) | 28.4 ppm/C (15 C steps) |

The model's untrimmed sigma comes from blocks fitted each from its own instance, so a model sample
does not share its draws with the transistor sample of the same seed, and only the statistics
compare. The model's mean TC rises from 27.3 ppm/C untrimmed to 32.1 ppm/C trimmed at slow_cold,
because each code away from 0 adds its share of VBE1's slope. No sample at any corner needs an end
code, and every one stays within 0.80% of 0.500 V from -40 to 125 C.

## Start-up time near its limit

startup_time read 19.56 us at slow_cold with 125 C against 20 us, and no row held the start-up
time over mismatch. The waveforms at both temperature ends of slow_cold showed where the time went.
The 0.42/10 injector MI sinks only 2 to 3.4 uA from G. During the ramp G follows VDD through about
36 pF of gate capacitance to the supply, which takes about 5 uA at 0.15 V/us to resist, so the
mirror stayed off until the ramp ended. After that the weak injector moved G at about 0.1 V/us,
and after the release OTA1's mirror node N1, left near VDD while M1 was off, took about 2 us to
come down through the 5.4 pF of its 16/20 loads. Until it did, M4 was off and OTA1 could only sink
from G, so VREF overshot and the core loop (60 kHz crossover at 125 C) took another 3 us to settle.

The start-up now has a second, strong injector MIS (nfet_01v8 1/1, 10 to 40 uA) that acts only
while G is far above its working point. MSD, a pfet_01v8_lvt 1/4 on G, is a sixteenth of a mirror
unit and is compared with MSS, a copy of the always-on current NS. While MSD carries less than NS,
X stays low, and the NOR of OB and X drives MIS together with MI. Once the mirror conducts, X rises
and MI alone pulls G until the comparator releases, as before. MSXD clears X with EN low. The
strong phase brings the core up during the ramp, so the loop works from near its final state, and
the larger VREF filter (see the noise entry below) smooths the overshoot that is left.

The fix leaves the core loop alone once it has settled. After the release SU is low, so SX is low
and MIS sits at VGS = 0 beside MI, and no device of OTA1, the mirror or the bias block changed.
pm_core read 59.1, 67.0 and 72.8 degrees as before, and 58.2, 66.2 and 72.2 degrees once the
amplifier was drawn. The injector path still draws 0.014 nA at
fast_hot and 125 C (startup_release, at most 1 nA). MSD adds its copy of a sixteenth of a unit
to the supply current, and supply_current reads 47.5 uA at tt.

The table compares the start-up bench at the three corners and both temperature ends, nominal
devices, with the 8.8 pF filter, tacref_core extracted with capacitance and the other leaves as
schematics (`signoff sim
signoff/tacref.toml startup --corner tt,slow_cold,fast_hot --samples 0`). The last column is the
new row startup_time_target (at most 15 us).

| case | t_start_us before | t_start_us now | t_enable_us now | release share now | VREF peak now | IOUT peak now, 5 uA range |
|---|---|---|---|---|---|---|
| tt, -40 C | 14.97 | 11.95 | 5.00 | 1.48 | 0.76 V | 12.5 uA |
| tt, 125 C | 16.64 | 13.53 | 8.46 | 0.73 | 0.72 V | 9.9 uA |
| slow_cold, -40 C | 18.35 | 13.82 | 4.72 | 1.62 | 0.62 V | 8.2 uA |
| slow_cold, 125 C | 19.56 | 14.23 | 9.29 | 0.77 | 0.55 V | 5.2 uA |
| fast_hot, -40 C | 13.52 | 11.04 | 4.67 | 1.33 | 0.98 V | 19.8 uA |
| fast_hot, 125 C | 14.90 | 13.70 | 7.95 | 0.71 | 0.81 V | 11.6 uA |

With every leaf drawn, the filter at 10.5 pF and MI at 0.42/14 (see the layout entry below), the
last run of `signoff/tacref.toml` reads 12.03 and 14.66 us at tt, 14.03 and 13.86 us at slow_cold
and 11.08 and 12.90 us at fast_hot (-40 and 125 C), and the 40 mismatch samples of the new row
mc_start_time (slow_cold at 125 C) take 13.16 to 15.62 us against 20 us. The release margin did not move (35.1 to
80.4 mV). The IOUT peak at an EN restart grows from 12.7 to 19.8 uA at fast_hot and -40 C, for
under 1 us.

At the supply ends the start-up was run with every drawn leaf extracted, at every corner, both
temperatures and both supply ends with 40 mismatch samples each (`signoff sim signoff/tacref.toml
startup --at vdd=1.5,1.95 --at temp=-40,125 --samples 40`, 480 samples). Every sample starts and
holds VREF within 1.92% of 0.500 V, node A clears the replica by at least 34.4 mV, and the slowest
sample takes 17.8 us at ff, 1.5 V and 125 C (16.5 to 17.8 us there, and 16.3 to 17.3 us at tt,
1.5 V and 125 C), which lies off the rows' corners and inside the 20 us of startup_time.

Six other ways were tried first, on scratch copies of the leaves in the start-up deck and with
the old 2.5 pF filter.

| attempt | result |
|---|---|
| MI alone five times stronger (0.42/2) | 12.0 to 17.4 us; release at up to 3.7 times the final branch current, VREF peaks of 1.76 V and IOUT peaks of 35 uA |
| OTA1's tail four times larger, steady | pm_core 48 degrees at fast_hot, the loop bench lost its working point at tt and slow_cold, and the core rang after release (26.3 us at slow_cold and -40 C) |
| the strong path switched by a pfet whose gate is X | its source sits at GI, near 0.5 V, so the path carried 0.6 uA; the NOR gate and an nfet replaced it |
| OTA1's tail doubled while injecting and for a few us after, fading on a capacitor | a larger tail moves N1 away from G and gives OTA1 a systematic offset, which raises VREF by about 0.3% at 1.5 times and 0.6% at twice the tail; the fade's length follows NS, which spans 4.4 to 1 over the corners, so VREF drifted through its window and t_start_us read up to 51.7 us |
| OTA1's tail and loads doubled together and switched off after the start-up | no offset while boosted, but at switch-off the floating source node of the extra load dumped its charge into G, VREF dipped by 7% and the injector fired again (up to 30.6 us) |
| N1 tied to G through a switch while injecting | N1 was ready at release, but OTA1 then worked in its linear range from a low release share, and slow_cold at 125 C took 16.4 us |

The strong injector's detector has a threshold that follows NS, which changes by 4.4 times over
the corners and supplies. With the old filter, MSD at 1/8 in place of 1/4 gave 14.9 us at slow_cold and 125 C but
VREF peaks of 1.77 V and IOUT peaks of 39 uA at fast_hot, so 1/4 was kept.

## Output noise over its budget

No figure covered noise until `benches/noise.sp` and `meas/noise.py`. The bench solves the
operating point with the 1 pF VREF load and the diode load on IOUT, and runs `.noise` on VREF and,
through a 1 V/A probe on the load's current, on IOUT from 0.1 Hz to 10 MHz at 20 points a decade.
The sparse solver is chosen in the deck, since KLU leaves the poly resistors silent, and the
measurement fails a run whose per-device summary has no resistor that makes noise. On the last
build it read 148.0, 156.2 and 145.2 uV from 10 Hz to 1 MHz at tt, slow_cold and fast_hot,
605, 602 and 608 nV/rtHz at 1 kHz and 276, 275 and 257 nV/rtHz at 100 kHz (core extracted with
capacitance), against the budget's 120 uV, 400 nV/rtHz and 300 nV/rtHz.

The contributions below are each group's share of VREF's noise from 10 Hz to 1 MHz, in uV rms, from
the per-device summary of a `.noise` run on the schematic netlists with the 8.8 pF filter
(`signoff sim signoff/tacref.toml noise --schematic`, with the summary taken over 10 Hz to 1 MHz).
Every group of the IP is listed, so each column adds up in quadrature to the total.

| group | tt | slow_cold | fast_hot | flicker share at tt |
|---|---|---|---|---|
| OTA1 pair M1, M2 | 69.5 | 61.8 | 76.4 | 0% |
| OTA1 loads M3, M4 | 31.0 | 30.0 | 33.7 | 1% |
| OTA1 tail M5 | 16.7 | 16.3 | 16.6 | 48% |
| NB diode MB3 | 20.6 | 18.8 | 25.3 | 50% |
| VCP sink MB4 | 7.9 | 6.3 | 13.3 | 46% |
| bias MB1, MB5, RB | 6.4 | 5.9 | 8.5 | 0% |
| mirror MP1 | 14.5 | 16.4 | 12.5 | 2% |
| mirror MP2 | 40.6 | 45.7 | 34.7 | 2% |
| mirror MP3 | 34.8 | 32.9 | 37.4 | 1% |
| cascodes MC1 to MC3 | 0.9 | 0.8 | 1.6 | 38% |
| Q1 | 44.4 | 45.3 | 41.8 | 86% |
| Q2 (eight units) | 32.2 | 33.5 | 29.7 | 78% |
| R1A, R3A strings | 23.3 | 23.4 | 22.2 | 0% |
| R1B, R3B strings | 26.9 | 27.0 | 25.6 | 0% |
| R2 string | 30.5 | 30.7 | 29.1 | 0% |
| Rout string | 19.4 | 16.4 | 23.3 | 0% |
| start-up | 0.2 | 0.2 | 0.2 | 19% |
| output copy, OTA2 | 0.1 | 0.1 | 0.1 | 21% |
| total | 123.5 | 120.5 | 126.8 | |

Two findings set what can be reached.
- Below 10 kHz the flicker noise of the pnp pair dominates: Q1 alone gives about 400 nV/rtHz at
  1 kHz. The kit models it as KF IB^AF with AF = 1.30 for the 3.4 um unit, and the base current
  of Q1's 2.2 uA flows into node A, whose impedance is 1/gm of Q1, at a gain of 4.6 to VREF. Nothing
  outside tacref_core moves it, and the drawn core keeps its pnp array, so noise_1khz stays listed
  in `signoff/pending`.
- Above 10 kHz OTA1's pair, the mirror units and the resistor strings share a white floor, and the
  core loop's crossover shapes it. A faster loop raises the rms: with OTA1 at twice its current the
  rms rose to 173 to 199 uV. A slower loop, or a lower VREF pole, lowers it, and both slow the
  start-up. The rms and the start-up budget therefore trade against each other through the VREF
  pole.

The VREF filter grew from one 35 um mim capacitor (2.5 pF) to nine 22 um units (8.8 pF) on the
schematic leaves, which kept every corner of startup_time_target at least 0.7 us under its 15 us.
With the leaves drawn, the extra capacitance of OTA1's output (see the layout entry below) lowered
the least rejection from 1 kHz to 1 MHz to 29.1 dB at slow_cold, under the 30 dB of the new row
psrr_band, so the units grew to 24 um (10.5 pF). VREF's pole with the 1 pF load is now 131 kHz at
tt, 108 kHz at slow_cold and 161 kHz at fast_hot (rout_pole, the drawn filter alone). The last run
of `signoff/tacref.toml`, every drawn leaf extracted with capacitance, reads:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| noise_rms, 10 Hz to 1 MHz | 118.0 uV | 113.9 uV | 122.6 uV |
| noise_1khz | 598.5 nV/rtHz | 601.9 nV/rtHz | 607.4 nV/rtHz |
| noise_100khz | 227.4 nV/rtHz | 211.1 nV/rtHz | 224.1 nV/rtHz |
| psrr_band, 1 kHz to 1 MHz | 32.6 dB | 30.2 dB | 33.4 dB |
| psrr_1mhz | 42.7 dB | 40.6 dB | 43.5 dB |
| startup_time_target, -40 and 125 C | 12.03, 14.66 us | 14.03, 13.86 us | 11.08, 12.90 us |

IOUT carries 5.4 to 6.6 pA/rtHz at 1 kHz and 1.62 to 1.70 nA rms from 10 Hz to 1 MHz.

noise_rms stays listed with its best figure, 122.6 uV at fast_hot, after these attempts. Each was
run at the three corners with the start-up bench beside it (scratch copies of the leaves, core
extracted with capacitance, the other leaves on their schematics).

| attempt | noise_rms at tt, slow_cold, fast_hot | start-up, slowest corner |
|---|---|---|
| VREF filter 6.3 pF (56 um) | 131.4, 131.6, 132.6 uV | 13.5 us |
| VREF filter 8.5 pF (65 um) | 124.3, 121.9, 127.3 uV | 14.2 us |
| VREF filter 10.4 pF (72 um) | 119.1, 115.1, 123.3 uV | 15.3 us |
| VREF filter nine 24 um units (10.5 pF), every leaf drawn, MI at 0.42/14 | 118.0, 113.9, 122.6 uV | 14.7 us |
| VREF filter 12.5 pF (79 um) | 114.2 uV at tt | 16.7 us |
| MB3, MB4 and OTA1's tail at 16 times the area, filter 8.7 pF | 122.5, 119.8, 125.7 uV | 17.8 us (NB lags G) |
| OTA1 at half its current (tail 4/2, loads 8/20), filter 6.3 pF | 120.8, 121.8, 122.3 uV | 23.8 us |
| OTA1 at three quarters of its current, filter 8.5 pF | 119.9, 118.5, 122.4 uV | 18.0 us |
| a second pole: Rout with 2.5 pF, then 100 kohm and 4 pF to the pin | 119.6, 115.1, 124.4 uV | 15.5 us |

fast_hot, where resistance and capacitance are both low, has the widest noise band and sets the
rms, while slow_cold at 125 C, where both are high, sets the start-up time, so the spread of the RC
product over the corners costs about 5 uV. noise_1khz was tried with the bias path at 16 times
the area (601 to 605 nV/rtHz) and OTA1 at twice its current (577 to 589 nV/rtHz). In a scratch
copy of the core with pnp_05v5_W0p68L0p68 units in place of the 3.4 um ones (AF = 1.52) it read 292
to 372 nV/rtHz, which shows the way, but that changes VBE, every resistor ratio, the start-up's
replica and the drawn core, so noise_1khz stays listed with its best figure, 607.4 nV/rtHz at
fast_hot. noise_100khz is met.

## Layout of the amplifier, bias, start-up and VREF filter

OTA1, the bias block, the start-up and the VREF resistor with its filter are drawn by
`layout/tacref_ota.tcl`, `layout/tacref_bias.tcl`, `layout/tacref_startup.tcl` and
`layout/tacref_rout.tcl`, which share the drawing procedures of `layout/draw.tcl` with the core.
Each has its own configuration of kind analog with one row on the block alone.

| cell | size (um) | matching | block row (configuration) |
|---|---|---|---|
| tacref_ota | 87.76 x 88.37 | pair in 5 rows of 8 two-finger units, A B A B B A B A, drains shared within a unit, end dummies; loads crossed in two rows with end dummies | ota_offset and ota_gain (`signoff/ota.toml`) |
| tacref_bias | 68.25 x 50.42 | MB3 and MB4 as 3 4 4 3 with end dummies, MB1 with end dummies, RB as the kit's folded cell | bias_vfix (`signoff/bias.toml`) |
| tacref_startup | 75.5 x 31.0 | comparator pair and loads each as two half fingers A B B A on one diffusion, end dummies; QR as the kit cell with its own ring | startup_off (`signoff/startup.toml`) |
| tacref_rout | 79.98 x 78.70 | 20 units in one row in one orientation, two dummies at each end, under a 3 x 3 block of mim units | rout_pole (`signoff/rout.toml`) |

Four faults were met on the way.

- The first OTA drew each pair finger as a device of its own, so OUT carried 40 full drain
  diffusions (116 um2, 823 um of perimeter) and a TAIL track beside it in every row (63 fF). OUT
  is G, and its capacitance to VSS and TAIL turns the supply ripple that G follows into mirror
  current. The least rejection from 1 kHz to 1 MHz at slow_cold fell from 30.5 dB on the
  schematic to 27.6 dB. The pair now shares each drain between the two fingers of a unit, which
  gives exactly the schematic's 58 um2 and 412 um, and OUT runs on metal 4 and crosses TAIL and N1
  only at right angles. Its wiring fell from 174 to 73 fF and the rejection rose to 29.1 dB; the
  larger VREF filter below brings it to the row.
- The comparator's pair and loads cannot interleave as single fingers, so they were drawn as two
  half fingers each. The schematic now gives them nf = 2, because two W = 2 lvt fingers fall in
  another model bin than one W = 4 finger and carry about 10% less current at the same bias.
- With the start-up drawn, its wiring ended the strong injector's phase about 0.15 us later, the
  core overshot, and startup_time_target read 16.4 us at slow_cold and 125 C. MI is now 0.42/14 in
  place of 0.42/10, which slows the weak phase that follows. Lengths of 12, 13, 15, 16 and 17 um
  gave 16.0, 15.5, 14.6, 15.0 and 15.2 us at the slowest corner, and 14 um gave 14.3 us (14.7 us in
  the last run, with the 10.5 pF filter).
- The VREF filter's resistor row sits under the mim block, and the VSS heads first reached the
  bottom plates through the gaps between the 22 um plates. With 24 um plates the gaps moved off
  the heads and LVS found the string open, so each VSS head now reaches its gap through a short
  metal 2 jog.

## Operating points lost on the drawn amplifier

With the drawn OTA in the models configuration, vref_tc read 454.6 ppm/C at slow_cold, because
VREF fell by 4% above 65 C in the tc sweep, and psrr_dc read 68 dB at tt. A fresh operating point
at the same temperature gave the right VREF. On the netlist with the pair as 80 separate fingers,
newton, gmin stepping and source stepping all fail at almost every point, and ngspice then falls
back on a pseudo-transient that runs for 10 us by default. The core loop and the VREF filter have
not settled by then, and a dc sweep goes on from that wrong point. The same netlist with each
device merged into one instance converges at once, so the cause is the solver and not the layout.
The tc, psrr and copy decks now solve one operating point at a time from the node sets, and set
the fallback to 200 us. With that, vref_tc reads 22.1 to 22.5 ppm/C on the drawn leaves against
22.4 to 22.8 ppm/C with OTA1 on its schematic.

The same runs showed that the core has a second DC solution. With G near 0.14 V the mirror is
fully on, node B sits near 1.36 V, OTA1's inputs are so high that M1 enters triode and N1 falls to
the tail, and the amplifier's output then follows M2 and holds G low. With the bias block extracted
with wire resistance, every operating point of ngspice lands there (VREF 1.43 V) from the node sets,
while a transient from power-up reaches the working point. No start-up transient at any corner, supply end
or mismatch sample, no EN restart and no 1 ms ramp has ended in that state, but a DC bench cannot
show that it is never entered. `signoff/pex.toml` therefore keeps the bias
block extracted with capacitance only, its wires carrying at most 3.7 kohm on EN and under 100 ohm
elsewhere against RB's 114 kohm. With the amplifier and the start-up extracted with wire resistance
the operating points were right, but each took about a minute, so those two keep capacitance only
there as well, and `signoff/pending` lists all three.

## PTAT ratio trim

The trim pins TRIM3 to TRIM0 carry a two's complement code from -8 to +7, and all pins low is the
untrimmed design. The code moves OTA1's TA input along the A string, so it trims the share of the
PTAT term as an offset of OTA1 would, and VREF moves by about 1.53 mV a code at 27 C. Each CTAT
string is R1 (2 units), one unit cut into three thirds of three units in parallel (P to Q to S to
R), and R3 (46 units). A side ladder of 15 single units lies across each of the first two thirds,
so the ladders' nodes stand 1/46 of a unit apart on both sides of Q, the joint of the two thirds,
which is code 0. Both strings are built alike, so they keep the same resistance, material and drift
at every code. A binary tree of transmission gates (nfet_01v8_lvt 4/0.15 with pfet_01v8_lvt
8/0.35), one level a bit with its own inverter, joins the selected node of the A string to TA, and
TB reaches Q of the B string through four gates held on, each four times as wide. No gate carries
DC current, so their resistance stays out of VREF.

Four faults were met on the way.

- A ladder of four units cut into 16 quarter-unit segments, as first planned, moves the tap by a
  quarter unit, 0.51% of the string, per code. At the tap that is 3.6 mV, and OTA1's offset reaches
  VREF about 5.2 times over, so one code would have moved VREF by about 17 mV, not 1.7 mV. A step
  near 1.7 mV needs about 1/45 of a unit, which the side ladders give, since their nodes divide the
  third of a unit that each shunts. The shunts shorten each string by 0.03 unit, alike on both
  sides.
- The first tree sat on TB, with four gates held on in TA. pm_core fell from 58.2 to 45.8 degrees at
  slow_cold, startup_time_target read 18.3 us at slow_cold with -40 C, and psrr_band 23.5 dB there.
  In the core loop node B moves about 2.2 times as far as node A for the same change of branch
  current (R2 and Q2 against Q1 alone), so the amplifier sees the difference of a large signal on TB
  and a smaller one on TA. A lag at TB turns that difference about 1.85 times as much as the lag
  itself, while a lag at TA turns it back. The gates reach about 7 kohm each at ss, 1.5 V and -40 C,
  where the tap sits near 0.78 V, and they feed the gate of OTA1's 400/4 pair. The tree now trims
  the A tap.
- With one side ladder of two units in parallel across the first third, code 0 sat on a ladder node
  9.4 kohm from the string, which alone cost 3 degrees of pm_core and 1 dB of psrr_band at
  slow_cold. Two ladders meeting at Q put code 0 on a node of the string itself.
- The untrimmed VREF stood at 0.5033 V at tt, so codes -8 to +7 reached only -9.0 and +14.1 mV
  around 0.500 V, short of the 3.5 sigma that the range must cover below. Centring through the taps
  (TA two codes below code 0) brought VREF to 0.5003 V but raised the TC at tt from 22.5 to
  28.2 ppm/C, because the offset so made follows VBE1 and tilts VREF, and it lowered IOUT by 0.6%.
  A string of seven units across the last Rout unit (RSH) now scales Rout by 0.99375 instead, which
  leaves the TC and IOUT as they were and puts VREF at 0.5002 V at tt.

The gates still cost the start-up time and the band rejection at slow_cold a little, and both own
rows are listed in `signoff/pending` after these attempts (`signoff sim signoff/tacref.toml psrr
startup loop_core --corner slow_cold`, every leaf but tacref_rnet extracted, code 0):

| taps at code 0 | psrr_band | t_start_us at -40 C | pm_core |
|---|---|---|---|
| before the trim | 30.2 dB | 14.03 us | 58.2 deg |
| on Q, no gates (not a design, a reference) | 30.0 dB | 13.98 us | 57.6 deg |
| tree on TA, TB straight to Q, 1 pF from Q to TA | 26.6 dB | 13.34 us | 59.4 deg |
| tree on TA, TB straight to Q, 0.5 pF from TB to VSS | 26.5 dB | 13.36 us | 59.4 deg |
| as above, 1 pF and 2 pF | 25.8 and 25.0 dB | 15.01 and 15.81 us | 56.4 and 53.4 deg |
| tree on TA, 10 kohm of poly in TB | 26.7 dB | 15.32 us | 56.3 deg |
| as above, 20 kohm and 30 kohm | 26.8 and 26.7 dB | 15.77 and 16.12 us | 53.3 and 50.5 deg |
| tree on TA, four gates on TB as wide as the tree's | 27.3 dB | 15.96 us | 49.5 deg |
| as above, TB's gates twice as wide | 28.5 dB | 15.53 us | 54.3 deg |
| as above, TB's gates four times as wide (built) | 29.6 dB | 15.31 us | 56.0 deg |
| as above, TB's gates five times as wide | 29.8 dB | 15.29 us | not run |
| as above, TB's gates eight times as wide | 28.8 dB | 15.33 us | 56.1 deg |
| tree gates 8/0.15 and 16/0.35, TB's four times as wide | 28.9 dB | 14.92 us | 55.6 deg |
| tree gates 16/0.15 and 8/0.35 | 28.5 dB | 15.04 us | 55.5 deg |
| built, with 5 pF from Q to TA and to TB | 30.6 dB | 15.36 us | 56.1 deg |

Neither a resistor nor a capacitor at TB gives back the band rejection, while TB's four wide gates
do, and any lag at TB lengthens the start-up. The table shows a trade between the rows. The wider tree shortens the start-up, whose undershoot
after the overshoot leaves the 1% window at slow_cold with -40 C, but its gates lower the band
rejection. A capacitor from Q to TA restores the rejection without helping the start-up, and 5 pF of
mim would take 2,500 um2. Neither the gates' coupling from VDD (wells or gates moved to a quiet
source: 29.6 and 29.3 dB) nor the ladder's resistance (a third unit in parallel per step of the first
ladder: +0.1 dB) sets the rejection.

The tree draws 0.35 nA from the selected ladder node at ff, 1.95 V and 125 C (schematic, junction
currents of the gates on the path), over the 100 pA of the budget. Through the node's resistance
of about 20 kohm that moves the tap by about 7 uV and VREF by an estimated 35 uV. The nfet
junctions of 4 um were kept, because narrower nfets save leakage but leave the pfet alone at
9.5 kohm at ss, 1.5 V and -40 C.

Every row of the specification and every own row was run again at code 0 with the trim in place
(the last `signoff run signoff/tacref.toml` of `.ci/run` on a clean clone, every leaf extracted with
capacitance), against the last run before the trim, in which tacref_rnet was not drawn:

| row | before the trim | code 0 now |
|---|---|---|
| vref_tc (worst) | 22.8 ppm/C | 23.0 ppm/C |
| vref_tc_typ | 22.5 ppm/C | 22.7 ppm/C |
| copy_err_5u, copy_err_20u | 0.0041%, 0.082% | 0.0041%, 0.082% |
| mc_start_hold | 1.92% | 1.47% |
| psrr_dc | 81.8 dB | 81.9 dB |
| psrr_1mhz | 40.6 dB | 41.3 dB |
| startup_time (worst) | 14.7 us | 15.4 us |
| startup_release | 0.013 nA | 0.013 nA |
| startup_enable | 9.5 us | 9.6 us |
| supply_current | 47.5 uA | 47.5 uA |
| func_vref_typ | 0.5033 V | 0.5002 V |
| func_vref | 0.5011 to 0.5033 V | 0.4980 to 0.5002 V |
| func_iout_typ, func_iout | 0.996 to 0.999, 0.905 to 1.092 | 0.997 to 0.999, 0.905 to 1.092 |
| pm_core, pm_repl | 58.2, 51.1 deg | 55.3, 51.1 deg |
| model_vref | 0.120 mV | 0.141 mV |
| vref_sigma | 3.55 mV | 3.56 mV |
| startup_time_target | 14.66 us | 15.43 us, missed |
| mc_start_time | 15.62 us | 16.03 us |
| psrr_band | 30.2 dB | 29.4 dB, missed |
| noise_rms | 122.6 uV | 123.7 uV |
| noise_1khz | 607.4 nV/rtHz | 606.6 nV/rtHz |
| noise_100khz | 227.4 nV/rtHz | 233.3 nV/rtHz |
| release_margin | 35.1 mV | 35.1 mV |
| release_share (least) | 0.75 | 0.72 |

With the trim in place and every leaf extracted, the start-up was run over 40 mismatch samples at
both supply ends and both temperature ends. In the same clean-clone run, every sample holds VREF
within 1.47% at ss, 1.5 V and -40 C (mc_start_hold), within 1.41% at ff, 1.95 V and -40 C
(mc_start_hold_fast) and starts within 13.1 to 16.0 us at ss, 1.5 V and 125 C (mc_start_time). At
ff, 1.95 V and 125 C (`signoff sim signoff/tacref.toml startup --corner fast_hot --at temp=125
--samples 40`) every sample holds VREF within 1.35% and starts within 11.7 to 14.4 us, the release
comes at 0.68 to 0.80 of the final branch current, and node A clears the replica by at least
45.4 mV.

The start-up and copy decks read the branch current as the current into a replica of tacref_rnet
held at the core's node voltages, since the drawn network's devices are renamed by extraction. The
replica leaves out the current that charges OTA1's inputs while the core comes up, which the reading
of R1B and R2 by name included, so release_share reads lower (0.71 against 0.75 at tt and 125 C) for
the same circuit.

The trim search bench (`benches/trim.py`, a command bench through the run's header and netlists)
searches the code at 27 C as a tester would: code 0 first, then one code at a time in the direction
that brings VREF nearer 0.500 V until a code lands farther than the one before it, then codes -8 and
+7 for the range and the mean step where the walk did not reach them. Each code is set with
alterparam and reset. It then sweeps -40 to 125 C in 15 C steps at the kept code, all in one
ngspice run so that a sample keeps its mismatch. Each reset brings back the corner's temperature,
so the deck sets 27 C after each one and the bench checks the analysis temperatures in the log.
VREF rises with the code, so the kept code is the nearest of all sixteen once its neighbour towards
0.500 V has run and lies no nearer; `meas/vref_trim.py` checks both, and fails the run if VREF
falls from one code searched to the next. In the run of `.ci/run` at commit 05a433f (extracted
leaves), on nominal devices every corner keeps code 0 (VREF 0.17 to 0.62 mV from 0.500 V), a code
moves VREF by 1.566 to 1.569 mV on average over the range, and VREF stays within 0.39% of 0.500 V
from -40 to 125 C. Over the 40 samples at slow_cold the search ran 4 to 8 codes (5.6 on average),
the untrimmed VREF at 27 C spreads by 3.01 mV sigma (-5.2 to +6.7 mV), the trimmed VREF by 0.46 mV
(-0.77 to +0.72 mV) with codes -4 to +3, at least four codes short of either end, and the worst
sample stands 0.69% from 0.500 V over temperature. These are the figures that the earlier search of
all sixteen codes gave on the same samples. At the kept code their TC by the box method over the
sweep's twelve temperatures is 19.3 to 39.4 ppm/C (28.4 ppm/C on average), against 22.0 to
23.0 ppm/C on nominal devices at code 0: the trim takes out the offset at 27 C, not the slope that
the mismatch leaves. The untrimmed TC of the same samples is not measured on transistors.

`model/tacref.va` takes TRIM3 to TRIM0, each read at half the supply like EN and RANGE, as a two's
complement code, and moves the A tap to tap_a + code x delta inside the equations that carry
OTA1's offset, so its correction follows VBE1 over temperature. The model bench fits delta from a
block run of tacref_rnet at codes -8, 0 and +7, setting the code through the gains of the pin
drivers between three sweeps of one instance, because a second instance would bring its own
mismatch into a step this small. It reads 444 ppm of the string per code at tt and moves by 0.07%
from -40 to 125 C. With every leaf drawn (`signoff sim signoff/tacref.toml model --corner
tt,slow_cold,fast_hot`) the model follows the transistors over temperature within 0.05 to
0.14 mV at code 0, 0.08 to 0.22 mV at code -8 and 0.04 to 0.20 mV at code +7 (rows model_vref,
model_vref_trim_low and model_vref_trim_high, at most 2 mV). The bench now runs the transistors'
tc deck in 15 C steps at each code, against the model's 5 C grid at the same temperatures; on the
run with both grids the coarse one moved vref_err_mv by at most 0.002 mV and the transistors' TC by
at most 0.02 ppm/C, and the end codes' figures not at all. The swing from code 0 to code -8 is
1.17 times its 27 C value at -40 C and 0.75 times at 125 C on the transistors, and 1.17 and 0.74
times in the model.

## Layout of tacref_rnet

`layout/tacref_rnet.tcl` draws tacref_rnet as three rows of res_high_po_1p41 units at 1.89 um pitch,
each row in its own guard ring on VSS, with the tap tree under them. The A and B strings alternate
unit by unit in the upper two rows. Each string starts with R1 and its thirds at the left end of
the middle row, runs to the right, climbs into the top row and returns to VSS at its left end, so
both strings have 28 units in the middle row and 29 in the top row, and their centroids lie 0.035
of a pitch apart. R2's five units sit in the middle of the middle row. The bottom row holds the side
ladders: each string's two ladders are one serpentine of 30 units with Q at its joint, so L2 is L1
mirrored about Q, and the A and B sets are alike, 31 columns apart. Every ladder node of both sets
carries the same m3 line, so both see the same metal. Every row ends in two dummies, which takes
the schematic to 14 dummy units. The tree's 30 gates stand in a regular array under the A ladder,
its inputs fanned out on eight m2 tracks, and TB's chain (four stages of four tree-size gates in
parallel) stands under the B ladder beside the four inverters. The cell measures 124.1 x 111.2 um
(13,801 um2).

`signoff/rnet.toml` extracts the cell with wire resistance and holds the taps' balance at code 0
(k_A/k_B - 1, at most 50 ppm) and the step per code ((k_A(+7) - k_A(-8)) / 15 / k_B, 0.040 to
0.050%) from `benches/rnet_tap.sp`, with A and B held at 0.70 V and C at 0.645 V. The last run
reads 9.4, 8.4 and 3.8 ppm and 0.0467% at tt, slow_cold and fast_hot. `signoff/pex.toml` keeps
tacref_rnet on capacitance, because Magic's resistance extraction counts each unit's head contacts
on top of the kit model's head resistance, which lowered VREF by 2.8 mV in the tc deck and took
7 min 45 s against 57 s.

Four faults were met while drawing it.

- The first DRC run found via pads that left notches against narrower m1, m3 corners that
  overlapped by less than a line width, and m3 islands under 0.24 um2 at via3 stacks. The bars were
  widened, the corners extended and the stacks given m3 pads.
- The first extraction with wire resistance read a balance of -28.5 ppm at tt, because 7.5 ohm of
  the B port's wire carried R2's current as well as the B string's. R2's feed now leaves B at the
  port label, and A and B are labelled at the same distance from their strings.
- The three rows' rings were joined only through the substrate, and are now joined in m3 up both
  sides.
- Magic's LU.2 rule failed once the fan-out tracks put the bottom row's ring more than 15 um from
  the tree's nfets. A substrate tap strip over the gate tracks, joined to that ring, mends it.

## Crossings and 200 seeds on the final netlists

`make crossings` and `make mc SEEDS=200` were run again on the schematic netlists before the trim, with the
strong injector, MI at 0.42/14, the comparator at two fingers a device and the 10.5 pF filter. Both
use the schematic netlists of every leaf, not the drawn ones.

| figure | ff, 1.5 V, 125 C, res low | ss, 1.5 V, -40 C, res low | ff, 1.95 V, 125 C, res high |
|---|---|---|---|
| vref_tc_ppm | 22.2 | 21.9 | 22.7 |
| err_pct, 5 uA | 0.0040 | 0.0004 | 0.0059 |
| err_pct, 20 uA | 0.178 | 0.115 | 0.048 |
| ota2_margin_v (least) | 0.050 | 0.094 | 0.090 |
| dc_db | 81.8 | 96.5 | 81.6 |
| ac_min_db, 1 kHz to 1 MHz | 36.1 | 32.4 | 38.5 |
| t_start_us, -40 and 125 C | 13.2, 18.0 | 13.5, 17.3 | 11.5, 15.7 |
| release_share, -40 and 125 C | 1.13, 0.64 | 1.20, 0.63 | 1.38, 0.74 |
| release_margin_mv, -40 and 125 C | 35.2, 74.5 | 37.0, 81.3 | 34.6, 39.5 |
| iout_rel, 5 and 20 uA | 1.091, 1.088 | 1.207, 1.206 | 0.818, 0.817 |
| pm_deg, core loop | 72.5 | 61.7 | 71.6 |
| pm_deg, replication loop | 62.2 | 78.3 | 73.9 |
| vref_err_mv, model | 0.118 | 0.057 | 0.101 |

IOUT at ss with low resistance still reads 1.207 of nominal, the one listed miss. The start-up at
125 C takes up to 18.0 us at these crossings, under the 20 us of startup_time but over the 15 us
budget that startup_time_target holds at the corners. On the schematic the start-up is slower than
on the drawn leaves at 125 C (16.8 to 17.9 us over the 200 seeds at ss, 1.5 V and 125 C against
13.2 to 15.6 us over the 40 samples of mc_start_time on the drawn leaves), because MI was sized on
the drawn start-up, whose wiring ends the strong phase later.

On a 1 ms supply ramp (`--at ramp=1m`, 40 seeds at each of the mismatch rows' corners and at 125 C
at tt, slow_cold and fast_hot, 280 sample runs) every seed starts and holds VREF within 1.93%. At
125 C the injector lets go at 0.40 to 0.47 of the final branch current, still under the 0.5 of the
release_share row, which states the 10 us ramp; the case stays listed. At -40 C the release comes at
0.68 to 0.82.

`make mc SEEDS=200` (4 min 47 s on 8 cores) holds every seed within 4% of 0.500 V.

| case | worst vref_dev_pct | least release_margin_mv | t_start_us over the seeds |
|---|---|---|---|
| slow_cold (ss, 1.5 V, -40 C) | 2.62 | 34.7 | 13.2 to 14.0 |
| ss, 1.5 V, 125 C | 2.26 | 78.7 | 16.8 to 17.9 |
| ff, 1.95 V, -40 C | 1.97 | 33.6 | 10.9 to 11.5 |

The spread run at slow_cold gives a sigma of 3.72 mV over the 200 seeds, and VREF from 0.4932 to
0.5131 V.

## Crossings and 200 seeds with the trim

`make mc SEEDS=200` (748 s on 8 cores) and `make crossings` (1,142 s) were run once more at commit
ceabdc4, with the tap tree in tacref_rnet and the trim pins low (code 0), on the schematic netlists
of every leaf. Every seed starts and holds VREF within 4% of 0.500 V.

| case | worst vref_dev_pct | least release_margin_mv | t_start_us over the seeds |
|---|---|---|---|
| slow_cold (ss, 1.5 V, -40 C) | 2.06 | 34.9 | 15.2 to 15.6 |
| ss, 1.5 V, 125 C | 1.80 | 78.5 | 16.2 to 17.7 |
| ff, 1.95 V, -40 C | 1.88 | 33.8 | 10.8 to 11.3 |

The spread run at slow_cold gives a sigma of 3.90 mV over the 200 seeds (3.72 mV before the trim),
and VREF from 0.4899 to 0.5103 V; vref_sigma (at most 4.2 mV) holds on the schematic too. The
start-up at slow_cold and -40 C now takes 15.2 to 15.6 us against 13.2 to 14.0 us before the trim,
as startup_time_target's listed miss at that corner shows on the drawn leaves. The fourth end,
ff with 1.95 V and 125 C, has no mismatch row, so 40 samples were run there on the drawn leaves
extracted with capacitance (`signoff sim signoff/tacref.toml startup --corner fast_hot --samples
40`, commit febf11e): every sample holds VREF within 1.35%, starts
in 11.7 to 14.4 us and releases at 0.68 to 0.80 of the final branch current.

| figure | ff, 1.5 V, 125 C, res low | ss, 1.5 V, -40 C, res low | ff, 1.95 V, 125 C, res high |
|---|---|---|---|
| vref_tc_ppm | 22.5 | 22.2 | 23.1 |
| err_pct, 5 uA | 0.0040 | 0.0004 | 0.0059 |
| err_pct, 20 uA | 0.178 | 0.115 | 0.048 |
| ota2_margin_v (least) | 0.050 | 0.094 | 0.090 |
| dc_db | 81.3 | 94.9 | 81.6 |
| ac_min_db, 1 kHz to 1 MHz | 35.8 | 32.6 | 37.9 |
| t_start_us, -40 and 125 C | 13.0, 17.8 | 14.4, 17.1 | 11.3, 15.4 |
| release_share, -40 and 125 C | 1.07, 0.62 | 1.10, 0.60 | 1.22, 0.70 |
| release_margin_mv, -40 and 125 C | 35.1, 74.5 | 37.0, 81.3 | 34.6, 39.5 |
| iout_rel, 5 and 20 uA | 1.091, 1.088 | 1.207, 1.206 | 0.818, 0.817 |
| pm_deg, core loop | 71.9 | 59.5 | 70.9 |
| pm_deg, replication loop | 62.2 | 78.3 | 73.9 |
| vref_err_mv, model | 0.064 | 0.055 | 0.121 |

The misses are those of the run before the trim: IOUT at ss with low resistance reads 1.207 of
nominal (listed), and the start-up at 125 C takes up to 17.8 us at these crossings, under the 20 us
of startup_time and over the 15 us budget of startup_time_target. On the 1 ms supply ramp (280
sample runs) every seed starts and holds VREF within 1.78%; at 125 C the injector lets go at 0.40
to 0.47 of the final branch current (listed, under release_share's 0.5, which states the 10 us
ramp), and at -40 C at 0.67 to 0.81. The 1 ms runs print startup_time and the mismatch start-up
rows as missed, since those rows time the 10 us ramp from its start.

## CI time over its budget with the trim

With the trim and tacref_rnet drawn, `.ci/run` on a clean clone with an empty HOME took 1,277 s on
8 cores against the 20 min budget. signoff gives each configuration all eight cores, runs the rows
of `signoff/tacref.toml` in the file's order and its planted faults after them, and that
configuration sets the time: its rows end last, with the trim search's 40 samples at slow_cold as
the last jobs, and the faults take another four minutes, most of it in the model bench that judges
the fault with one unit of Q2 unconnected.

| attempt | change | result |
|---|---|---|
| 1 | trim search: code 0, a walk towards 0.500 V and the two range ends in place of all sixteen codes, and a 100 us fallback pseudo-transient in place of 200 us; the model bench's end codes in 15 C steps | a sample at slow_cold in 22 to 42 s on one core of eight busy ones against about 70 s; the same kept codes and figures; `.ci/run` 1,180 s (commit 53a6510) |
| 2 | codes set through the gains of the pin drivers with alter, without reset, and a fallback without source stepping | 3 of 8 samples at slow_cold failed: one fallback stopped with a time step too small and two ran past the bench's 10 min from the first operating point; dropped, the search keeps alterparam and reset |
| 3 | the model bench's transistor runs at code 0 also in 15 C steps, and the copy deck in 0.05 V steps (15 output levels) in place of 0.02 V; the copy rows read the same to 0.00001% of IOUT on the 0.1 V subset of the 36 levels, and the worst of each row lies at an end of the node's range | the model bench at slow_cold in 93 s against 207 s; `.ci/run` 1,141 s, 19.0 min (commit 05a433f), with 904 s on the rows of `signoff/tacref.toml` and 218 s on its faults, and 1,081 s, 18.0 min, on the next run with the same benches (commit ceabdc4, 867 s and 196 s) |

At the four points of the trim bench's sweep at slow_cold that took the fallback, the 100 us
pseudo-transient read within 0.06 uV of the 200 us one. A fallback entered without the failed
source stepping before it lands up to 8 uV from one entered after it at the same points, under 1% of
a code's step; the bench keeps ngspice's order, as the tc deck does.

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
  expression, such as `v(xdut.xloops.g)={vdd-0.7}`. The DC benches set nodes A and B and the start-up's
  SU with plain numbers, and G, two levels deep, with a braced expression.
- signoff takes a figure for one without its unit's prefix when every value of a row is small.
  `make model` at fast_hot alone printed vref_err_mv 0.047 mV as not measured, so the model bench
  lists vref_err_mv in as_printed. The figure is in mV.
- Since the copy deck solves each output level from the node sets, the copy error jitters by up to
  0.003% of IOUT from point to point (slow_cold, 20 uA range), and a point that took the fallback
  pseudo-transient can stand 0.001% off its neighbours (tt, 5 uA range, at 0.72 V). Both are under
  1% of the copy rows' 0.5%.

## Known behaviour kept

At power-up VREF overshoots for about 1 us, to as much as 0.99 V at the three corners (fast_hot,
-40 C, every drawn leaf extracted) and 0.88 V at the crossings, and IOUT in the 5 uA range to
24.3 uA. The injector is released near or past the final branch current (release share 0.63 to
1.88 over the 10 us ramps at the corners and crossings). The startup bench prints both peaks
(vref_peak_v, iout_peak_ua) from the supply ramp and from the EN restart. A receiving node that
cannot take that must be held until VREF settles. The start-up port list has no NB, because the
comparator runs from its own always-on bias and needs nothing from the core before it starts.

The worst mismatch sample of mc_start_hold is 1.92% against the 4% row, at slow_cold (sample 23,
every drawn leaf extracted with capacitance), and was 2.11% with only the core drawn.
