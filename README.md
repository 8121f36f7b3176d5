# tacref

tacref is the bias reference hard IP of a SKY130 sub-GHz radio. A Banba current-mode bandgap sets
one branch current of 5 uA, and cascoded pfet_01v8_lvt mirrors copy it into a voltage output
resistor (VREF = 0.500 V, filtered by a MIM capacitor) and into a sourced reference current of 5 or
20 uA, selected by the RANGE pin. A second amplifier forces the output mirror's drain to track the
core mirror's drain, so IOUT holds its ratio while the receiving bias node swings from 0.2 to 0.9 V.
The IP runs from 1.5 to 1.95 V and from -40 to 125 C and has no logic. A 4-bit trim of the PTAT
ratio on TRIM3 to TRIM0 sets VREF at 27 C in production, and every figure of the specification is
taken untrimmed, with all trim pins low (code 0).

```
VDD ─┬────────────┬────────────┬─────────────┬──────────────────┐
    MP1 ──── G ─── MP2 ─────── MP3          MP4               3 x MP4R (gates on G)
     │D1           │D2          │D3          │D4                  │ steered by RANGE
    MC1 ── VCP ─── MC2 ─────── MC3          MC4 <── OTA2       to D4 or to VSS
     │A            │B           │            │    (D4 against D1)
  ┌──┴───┐      ┌──┴───┐      VREF ─ Rout   IOUT ──> receiving bias node
  Q1    R1a    R2     R1b
  x1   thirds   │C   thirds    OTA1 (TA against TB) ──> G
       ladders  Q2   ladders   TA: tap tree on TRIM[3:0]; TB: gates held on
        R3a    x8     R3b      tacref_bias sets VCP and NB, and powers down on EN
         │             │       tacref_startup pulls G low until node A proves Q1 conducts
        VSS           VSS
```

## Pins

| pin | direction | range | notes |
|---|---|---|---|
| VDD | supply | 1.5 to 1.95 V | |
| VSS | ground | 0 V | |
| EN | input | 0 or VDD | high enables; low pulls G to VDD and NB to VSS |
| RANGE | input | 0 or VDD | low selects 5 uA, high 20 uA |
| TRIM3 to TRIM0 | input | 0 or VDD | the two's complement trim code TRIM[3:0], -8 to +7; all low is the untrimmed design |
| VREF | output | 0.500 V | drives a gate, no DC load |
| IOUT | output | 5 or 20 uA sourced | compliance 0.2 to 0.9 V |

## Results

All six leaves are drawn: tacref_core (143.7 x 140.4 um), tacref_ota (87.8 x 88.4 um), tacref_rnet
(124.1 x 111.2 um), tacref_rout (80.0 x 78.7 um), tacref_bias (68.3 x 50.4 um) and tacref_startup
(75.5 x 31.0 um). The figures below come from the `signoff run signoff/tacref.toml` of the last
`.ci/run` on a clean clone, in which every leaf is simulated from its layout extracted with
capacitance and the routing between the leaves from the estimated wire loads of
`spice/tacref.spice`. Every row is taken untrimmed, with the trim pins low (code 0). The corners
are tt (1.8 V, 27 C), slow_cold (ss, res and cap high, 1.5 V, -40 C) and fast_hot (ff, res and cap
low, 1.95 V, 125 C), and the worst value over them is given.

| row | limit | result | where |
|---|---|---|---|
| vref_tc | at most 60 ppm/C | 23.0 ppm/C | slow_cold |
| copy_err_5u | at most 0.5% | 0.0041% | fast_hot |
| copy_err_20u | at most 0.5% | 0.082% | fast_hot |
| mc_start_hold (40 samples) | at most 4% | 1.47% | slow_cold |
| psrr_dc | at least 50 dB | 81.9 dB | fast_hot |
| startup_time | at most 20 us | 15.4 us | slow_cold, -40 C |
| startup_release | at most 1 nA | 0.013 nA | fast_hot, 125 C |
| supply_current | at most 100 uA | 47.5 uA | tt, 20 uA range |
| func_vref_typ | 0.495 to 0.505 V | 0.5002 V | tt |
| func_iout_typ | 0.98 to 1.02 | 0.997 to 0.999 | tt |
| func_vref | 0.48 to 0.52 V | 0.4980 to 0.5002 V | all corners |
| func_iout | 0.8 to 1.2 | 0.905 to 1.092 | all corners |
| startup_enable | at most 20 us | 9.6 us | slow_cold, 125 C |
| pm_core | at least 45 deg | 55.3 deg | slow_cold |
| pm_repl | at least 45 deg | 51.1 deg | fast_hot, 5 uA range |
| model_vref | at most 2 mV | 0.140 mV | slow_cold |
| vref_tc_typ (stretch) | at most 30 ppm/C | 22.7 ppm/C | tt |
| psrr_1mhz (stretch) | at least 30 dB | 41.3 dB | slow_cold |

The project's own rows of the same run that are closest to their limits, and those of the trim:

| row | limit | result | where |
|---|---|---|---|
| startup_time_target | at most 15 us | 15.43 us, missed | slow_cold, -40 C |
| mc_start_time (40 samples) | at most 20 us | 16.03 us | slow_cold, 125 C |
| psrr_band (1 kHz to 1 MHz) | at least 30 dB | 29.4 dB, missed | slow_cold |
| noise_rms (10 Hz to 1 MHz) | at most 120 uV | 123.7 uV, missed | fast_hot |
| noise_1khz | at most 400 nV/rtHz | 606.6 nV/rtHz, missed | fast_hot |
| noise_100khz | at most 300 nV/rtHz | 233.3 nV/rtHz | fast_hot |
| vref_sigma (40 samples) | at most 4.2 mV | 3.56 mV | slow_cold |
| release_margin | at least 16 mV | 35.1 mV | slow_cold, 125 C |
| copy_saturation | at least 0 V | 0.066 V | slow_cold, 5 uA range |
| pm_core_trim (codes -8 and +7) | at least 45 deg | 55.6 deg | slow_cold, code +7 |
| trim_err, mc_trim_err (40 samples) | at most 1.02 mV | 0.62 mV, 0.77 mV | slow_cold |
| trim_tc, mc_trim_tc (40 samples) | at most 1.2% | 0.39%, 0.69% | fast_hot, slow_cold |
| trim_room, mc_trim_room (40 samples) | at least 1 code | 7, 4 codes | all corners, slow_cold |
| model_vref_trim_low, model_vref_trim_high | at most 2 mV | 0.22 mV, 0.20 mV | slow_cold |

Every other own row is met. The four missed rows are listed in `signoff/pending` with their
attempts in the design notes, so the run's verdict is SIGNOFF OPEN. The gates of the trim's tap
tree at OTA1's inputs cost the start-up time at slow_cold and -40 C and the band rejection at
slow_cold their margins (14.03 us and 30.2 dB before the trim), and the wider gates that give back
the one take the other. The 1 kHz density is the flicker noise of the drawn core's pnp pair, and
the rms trades against the start-up time through VREF's pole. All three planted circuit faults are
caught: OTA2's inputs swapped (copy_err_5u), one unit of Q2 unconnected (model_tc) and the tap
tree's most significant level fed the uninverted bit (func_vref_typ, VREF 0.4876 V).

### Trim

TRIM3 to TRIM0 carry a two's complement code from -8 to +7, and all pins low is the untrimmed design.
The code moves OTA1's TA tap along two side ladders of the A string, so a code moves VREF by 1.566
to 1.569 mV at 27 C on average over the range, and the codes reach -12.7 to +11.6 mV from 0.500 V
(trim bench, nominal devices, the same run). The search runs code 0, walks one code at a time
towards 0.500 V until a code lands farther, and runs codes -8 and +7 for the range: 4 to 8 codes a
sample in place of all sixteen. In 40 mismatch samples at slow_cold the untrimmed VREF at 27 C spreads by
3.01 mV sigma and the trimmed VREF by 0.46 mV, with codes -4 to +3 in use, and every trimmed sample
stays within 0.69% of 0.500 V from -40 to 125 C. The trim takes out the offset at 27 C and not the
slope, so the trimmed samples' TC is 19.3 to 39.4 ppm/C against 22 to 23 ppm/C at code 0 on nominal
devices. The datasheet tabulates VREF against the codes that the search ran at every corner, and
`doc/trim.md` gives the model's study at every corner.

`signoff run signoff/pex.toml` runs vref_tc, copy_err_5u and copy_err_20u again with tacref_core
extracted with wire resistance and the other drawn leaves with capacitance, against the same
limits. The bias block, the amplifier and the start-up keep capacitance there for the reasons given
in `signoff/pending`, and tacref_rnet for the reason given in the configuration.

| row | limit | result (core extracted with resistance) | where |
|---|---|---|---|
| vref_tc | at most 60 ppm/C | 22.1 ppm/C | fast_hot |
| copy_err_5u | at most 0.5% | 0.011% | fast_hot |
| copy_err_20u | at most 0.5% | 0.098% | fast_hot |

Its verdict is SIGNOFF PASS.

Each drawn leaf has its own configuration of kind analog: zero DRC errors in the kit's KLayout deck
and in Magic's full rules, an LVS match, extraction, width and height rows, and one row on the block
alone. Every one ends SIGNOFF PASS.

| configuration | cell | block row | result (extracted) |
|---|---|---|---|
| `signoff/core.toml` | tacref_core | core_copy_err, at most 0.5% | 0.195% (resistance extracted) |
| `signoff/ota.toml` | tacref_ota | ota_offset, at most 200 uV; ota_gain, at least 40 dB | 72.6 uV; 43.2 dB |
| `signoff/rnet.toml` | tacref_rnet | rnet_balance, at most 50 ppm; rnet_step, 0.040 to 0.050% | 3.8 to 9.4 ppm; 0.0467% (resistance extracted) |
| `signoff/rout.toml` | tacref_rout | rout_pole, at most 200 kHz | 108 to 162 kHz |
| `signoff/bias.toml` | tacref_bias | bias_vfix, 0.25 to 0.35 V | 0.265 to 0.341 V |
| `signoff/startup.toml` | tacref_startup | startup_off, at most 0.2 nA at 125 C | 0.065 nA |

Outside CI, `make mc SEEDS=200` and `make crossings` run on the schematic netlists; the design notes
hold their tables, and the cases that miss are listed in `signoff/pending`. Their last runs, with
the trim's tap tree at code 0 (commit ceabdc4), hold every one of 200 seeds within 4% of 0.500 V
after start-up at slow_cold, at ss with 1.5 V and 125 C and at ff with 1.95 V and -40 C, with a VREF
sigma of 3.90 mV at slow_cold. At the crossings IOUT reads 1.207 of nominal at ss with low
resistance, and the start-up takes up to 17.8 us at 125 C, within startup_time and over the 15 us
budget. On a 1 ms supply ramp the start-up lets go at 0.40 to 0.47 of the final branch current at
125 C, under the 0.5 that release_share asks of the 10 us ramp, while every seed starts and holds
VREF within 1.78%.

The datasheet, `doc/datasheet.md`, is generated by `make datasheet` from the last run of each
configuration, with its plots and the pictures of the drawn leaves in `doc/`.

## Model

`model/tacref.va` is a Verilog-A model of the IP with its ten pins. It follows the core's equations:
Q1 and the eight-unit Q2 as junctions, each with its own saturation current, bandgap and ideality;
R2, both CTAT strings and Rout with first and second order temperature coefficients; OTA1's offset
acting through the string taps; the first branch's ratio to the second; and the copies of the
branch current into VREF and into IOUT in each range. The trim code moves the A tap to tap_a +
code x delta inside the same equations as the offset, so its correction follows VBE1 over
temperature. EN, RANGE and the trim pins switch at half the supply, and both outputs fall off
within about 50 mV of VDD. OpenVAF compiles it to `build/model/tacref.osdi`, which signoff loads
through `[spice] osdi`.

The model bench (`model/bench.py`, a command bench of `signoff/tacref.toml`) fits every parameter
at the run's corner from block runs made through the run's own netlists: the pnp pair of
tacref_core at two currents, tacref_rnet and tacref_rout over temperature, the core mirror with
tacref_bias at the fitted branch current, and tacref_ota at the loop's gate voltage. It then runs
the model over -40 to 125 C in 5 C steps and the transistor-level tc deck in 15 C steps at codes 0,
-8 and +7, and prints the largest difference between them at each code (vref_err_mv, vref_err_low_mv, vref_err_high_mv) with
the model's vref_v and vref_tc_ppm. delta is fitted from tacref_rnet at the three codes.

In the `signoff run signoff/tacref.toml` of the last `.ci/run`, with every leaf extracted with
capacitance, the model reads:

| corner | vref_err_mv at codes 0, -8, +7 (at most 2) | VREF at 27 C at codes -8, 0, +7, model | TC, model | TC, transistors |
|---|---|---|---|---|
| tt | 0.091, 0.159, 0.126 mV | 0.4877, 0.5002, 0.5112 V | 22.3 ppm/C | 22.7 ppm/C |
| slow_cold | 0.140, 0.225, 0.201 mV | 0.4881, 0.5006, 0.5116 V | 21.9 ppm/C | 23.0 ppm/C |
| fast_hot | 0.045, 0.081, 0.043 mV | 0.4873, 0.4999, 0.5108 V | 22.5 ppm/C | 22.0 ppm/C |

The planted fault `tests/faults/q2_unit_unconnected.patch` leaves one unit of Q2 unconnected. The
fitted area ratio falls to 6.95, and the model's TC to about 101 ppm/C, which the own row model_tc
(at most 60 ppm/C) catches at every corner.

`make trim` uses the model for a record that is too long for CI: each of 40 mismatch samples at
every corner is trimmed at 27 C to the code nearest 0.500 V and read from -40 to 125 C.
`doc/trim.md` holds the last record, made with 40 samples at slow_cold and tt and 10 at fast_hot.

## Sign-off

The project needs the `signoff` command on the PATH; it is the project's sign-off and is not part
of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. `.ci/run`
installs the Python packages, netlists the schematics, builds the layout, compiles the model, runs
`signoff run` on every configuration in `signoff/` (the six leaves, pex and tacref), prints
`signoff/pending` and runs the tests. The configurations run together, each on all eight cores,
and the last run on a clean clone with an empty HOME (commit ceabdc4) took 1,081 s (18.0 min) on 8
cores, most of it in `signoff/tacref.toml`: 867 s on its rows and 196 s on the planted faults after
them. The run before it, with the same benches (commit 05a433f), took 1,141 s.

| configuration | kind | contents |
|---|---|---|
| `signoff/tacref.toml` | models | every row of the specification and the project's own, every drawn leaf extracted with capacitance |
| `signoff/pex.toml` | models | vref_tc and the copy rows with the core extracted with wire resistance |
| `signoff/core.toml` | analog | tacref_core alone: DRC, LVS, extraction, its copy row, width and height |
| `signoff/ota.toml` | analog | tacref_ota alone: DRC, LVS, extraction, its offset and gain rows, width and height |
| `signoff/rnet.toml` | analog | tacref_rnet alone: DRC, LVS, extraction, the taps' balance and step, width and height |
| `signoff/rout.toml` | analog | tacref_rout alone: DRC, LVS, extraction, VREF's pole, width and height |
| `signoff/bias.toml` | analog | tacref_bias alone: DRC, LVS, extraction, the cascode drop, width and height |
| `signoff/startup.toml` | analog | tacref_startup alone: DRC, LVS, extraction, its off current, width and height |

## Repository

| folder | contents |
|---|---|
| `xschem/` | the six leaf schematics; `resistor_strings.py` types out the two resistor cells with the trim ladders, the tap tree and the VREF capacitor |
| `spice/` | the top level `tacref` |
| `layout/` | one Magic script for each drawn leaf, the drawing procedures they share (`draw.tcl`), and the KLayout script for the pictures |
| `benches/` | ngspice testbenches: tc, copy, psrr, startup, func, noise, loop_core, loop_repl, the trim search (`trim.py` with `trim.sp`), the trim pins' drive (`trim_pins.sp`), and one for each drawn leaf alone |
| `meas/` | Python measurements run after each bench, and the procedures that the command benches share |
| `tests/` | pytest tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the eight configurations and the pending list |
| `crossings/` | the configuration that adds the crossing corners for `make crossings` |
| `model/` | the Verilog-A model, its fit (the model bench) with its decks, and the trim study |
| `doc/` | the generated datasheet and its plots, the trim record, design notes, the design review table and the generator `datasheet.py` |

## Use

The make targets need the sky130A kit in `$PDK_ROOT`, ngspice, xschem, Magic, OpenVAF and
`signoff` on the PATH.

| target | what it does |
|---|---|
| `make sim CORNER=ss VDD=1.5 TEMP=-40` | the temperature, supply-rejection and copy benches at one corner |
| `make mc SEEDS=40` | the start-up bench over fixed-seed mismatch samples at slow_cold, at ss with 125 C and at ff with -40 C, and the VREF spread at slow_cold |
| `make layout`, `make drc`, `make lvs` | draws the six leaves under `build/layout/` and checks them through their configurations |
| `make pex` | `signoff/pex.toml`, the DC rows on the core extracted with wire resistance |
| `make model CORNER=tt` | compiles the Verilog-A model, fits it at one corner and compares it with the transistors |
| `make trim SEEDS=40` | the trim study on the model at every corner, written to `doc/trim.md` |
| `make crossings` | every bench at the crossings of the ranges, and the start-up on a 1 ms ramp |
| `make datasheet` | `doc/datasheet.md` and its plots from the last sign-off runs, running those that are missing |
| `make png` | draws the picture of each drawn leaf into `doc/` from its layout |
| `make signoff` | the whole sign-off, every configuration |
| `make test` | the pytest tests of the measurements, the model fit and the datasheet generator |

On a fresh machine, set up and run the IP at typical with

    python3 -m pip install -r requirements.txt
    make sim
