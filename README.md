# tacref

tacref is the bias reference hard IP of a SKY130 sub-GHz radio. A Banba current-mode bandgap sets
one branch current of 5 uA, and cascoded pfet_01v8_lvt mirrors copy it into a voltage output
resistor (VREF = 0.500 V, filtered by a MIM capacitor) and into a sourced reference current of 5 or
20 uA, selected by the RANGE pin. A second amplifier forces the output mirror's drain to track the
core mirror's drain, so IOUT holds its ratio while the receiving bias node swings from 0.2 to 0.9 V.
The IP runs from 1.5 to 1.95 V and from -40 to 125 C, untrimmed, and has no logic.

```
VDD ─┬────────────┬────────────┬─────────────┬──────────────────┐
    MP1 ──── G ─── MP2 ─────── MP3          MP4               3 x MP4R (gates on G)
     │D1           │D2          │D3          │D4                  │ steered by RANGE
    MC1 ── VCP ─── MC2 ─────── MC3          MC4 <── OTA2       to D4 or to VSS
     │A            │B           │            │    (D4 against D1)
  ┌──┴───┐      ┌──┴───┐      VREF ─ Rout   IOUT ──> receiving bias node
  Q1    R1a    R2     R1b
  x1     │TA    │C     │TB     OTA1 (TA against TB) ──> G
        R3a    Q2     R3b      tacref_bias sets VCP and NB, and powers down on EN
         │     x8      │       tacref_startup pulls G low until node A proves Q1 conducts
        VSS           VSS
```

## Pins

| pin | direction | range | notes |
|---|---|---|---|
| VDD | supply | 1.5 to 1.95 V | |
| VSS | ground | 0 V | |
| EN | input | 0 or VDD | high enables; low pulls G to VDD and NB to VSS |
| RANGE | input | 0 or VDD | low selects 5 uA, high 20 uA |
| VREF | output | 0.500 V | drives a gate, no DC load |
| IOUT | output | 5 or 20 uA sourced | compliance 0.2 to 0.9 V |

## Results

tacref_core is drawn (`layout/tacref_core.tcl`, 143.7 x 140.4 um). The figures below come from
`signoff run signoff/tacref.toml`, in which tacref_core is simulated from its layout extracted
with capacitance and the other five leaves from their schematic netlists with the estimated wire
loads of `spice/tacref.spice`. The corners are tt (1.8 V, 27 C), slow_cold (ss, res and cap high,
1.5 V, -40 C) and fast_hot (ff, res and cap low, 1.95 V, 125 C), and the worst value over them is
given. signoff labels these figures "on the schematic" although the core is extracted, which is
listed as a tool finding in `signoff/pending`.

| row | limit | result | where |
|---|---|---|---|
| vref_tc | at most 60 ppm/C | 22.9 ppm/C | slow_cold |
| copy_err_5u | at most 0.5% | 0.0041% | fast_hot |
| copy_err_20u | at most 0.5% | 0.082% | fast_hot |
| mc_start_hold (40 samples) | at most 4% | 2.11% | slow_cold, sample 21 |
| psrr_dc | at least 50 dB | 81.8 dB | fast_hot |
| startup_time | at most 20 us | 19.6 us | slow_cold, 125 C |
| startup_release | at most 1 nA | 0.0028 nA | fast_hot, 125 C |
| supply_current | at most 100 uA | 47.0 uA | tt, 20 uA range |
| func_vref_typ | 0.495 to 0.505 V | 0.5033 V | tt |
| func_iout_typ | 0.98 to 1.02 | 0.996 to 0.999 | tt |
| func_vref | 0.48 to 0.52 V | 0.5011 to 0.5033 V | all corners |
| func_iout | 0.8 to 1.2 | 0.905 to 1.092 | all corners |
| startup_enable | at most 20 us | 12.2 us | slow_cold, 125 C |
| pm_core | at least 45 deg | 59.1 deg | slow_cold |
| pm_repl | at least 45 deg | 51.2 deg | fast_hot, 5 uA range |
| model_vref | at most 2 mV | 0.124 mV | slow_cold |
| vref_tc_typ (stretch) | at most 30 ppm/C | 22.5 ppm/C | tt |
| psrr_1mhz (stretch) | at least 30 dB | 31.8 dB | slow_cold |

The project's own rows in the same run are all met. The closest to their limits are vref_sigma
(3.53 mV against 4.2 mV over 40 samples at slow_cold), copy_saturation (0.066 V against 0 at
fast_hot) and range_settle (2.0 us against 5 us at fast_hot). Node A stands at least 35.1 mV above
the start-up's replica once released (release_margin, at least 16 mV).

Because a capacitance-only extraction leaves the DC rows equal to the schematic's,
`signoff run signoff/pex.toml` runs vref_tc, copy_err_5u and copy_err_20u again on the core
extracted with wire resistance, against the same limits.

| row | limit | result (core extracted with resistance) | where |
|---|---|---|---|
| vref_tc | at most 60 ppm/C | 22.4 ppm/C | fast_hot |
| copy_err_5u | at most 0.5% | 0.011% | slow_cold |
| copy_err_20u | at most 0.5% | 0.098% | fast_hot |

Its verdict is SIGNOFF PASS, and it too labels its figures "schematic".

`signoff run signoff/core.toml` holds the drawn core alone: zero DRC errors in the kit's KLayout
deck and in Magic's full rules, an LVS match, and a copy error of at most 0.195% (fast_hot, 20 uA
range, core extracted with wire resistance) on a bench that biases the core by itself. Its verdict
is SIGNOFF PASS.

The verdict of `signoff/tacref.toml` is SIGNOFF PASS, and both planted circuit faults are caught
(OTA2's inputs swapped, by copy_err_5u; one unit of Q2 unconnected, by model_tc). Both stretch rows
are met. A 35 x 35 um MIM capacitor across Rout holds psrr_1mhz at 31.8 dB at slow_cold, 34.5 dB at
tt and 35.8 dB at fast_hot. It costs the start-up 0.4 us, and the design notes give the supply path
that it filters.

Outside CI, `make mc SEEDS=200` and `make crossings` run on the schematic netlists. Every one of
200 seeds starts and holds VREF within 4% at slow_cold (worst 2.62%), at ss with 125 C (2.26%) and at
ff with -40 C (1.97%). The crossings hold every row but one: IOUT reads 1.207 of nominal at ss with
low resistance. On a 1 ms supply ramp, run before VREF was filtered, the start-up lets go at 0.42 to
0.49 of the final branch current at 125 C while every seed still starts. Both cases are listed in
`signoff/pending`, and the design notes hold the tables.

The datasheet, `doc/datasheet.md`, is generated by `make datasheet` from the last run of each
configuration, with its plots in `doc/`.

## Model

`model/tacref.va` is a Verilog-A model of the IP with its six pins. It follows the core's equations:
Q1 and the eight-unit Q2 as junctions, each with its own saturation current, bandgap and ideality;
R2, both CTAT strings and Rout with first and second order temperature coefficients; OTA1's offset
acting through the string taps; the first branch's ratio to the second; and the copies of the
branch current into VREF and into IOUT in each range. EN and RANGE switch at half the supply, and
both outputs fall off within about 50 mV of VDD. OpenVAF compiles it to `build/model/tacref.osdi`,
which signoff loads through `[spice] osdi`.

The model bench (`model/bench.py`, a command bench of `signoff/tacref.toml`) fits every parameter
at the run's corner from block runs made through the run's own netlists: the pnp pair of
tacref_core at two currents, tacref_rnet and tacref_rout over temperature, the core mirror with
tacref_bias at the fitted branch current, and tacref_ota at the loop's gate voltage. It then runs
the model and the transistor-level tc deck over -40 to 125 C and prints vref_err_mv, the largest
difference between them, with the model's vref_v and vref_tc_ppm.

In `signoff run signoff/tacref.toml`, with the core extracted with capacitance, the model reads:

| corner | vref_err_mv (at most 2) | VREF at 27 C, model | TC, model | TC, transistors |
|---|---|---|---|---|
| tt | 0.079 mV | 0.5033 V | 22.4 ppm/C | 22.5 ppm/C |
| slow_cold | 0.124 mV | 0.5037 V | 22.0 ppm/C | 22.9 ppm/C |
| fast_hot | 0.047 mV | 0.5029 V | 22.6 ppm/C | 21.9 ppm/C |

The planted fault `tests/faults/q2_unit_unconnected.patch` leaves one unit of Q2 unconnected. The
fitted area ratio falls to 6.95, and the model's TC to about 101 ppm/C, which the own row model_tc
(at most 60 ppm/C) catches at every corner.

`make trim` uses the model for a record that is too long for CI: the VREF spread left after a 4-bit
trim of the PTAT ratio, at 27 C, over 40 mismatch samples at each corner. `doc/trim.md` holds the
result.

## Sign-off

The project needs the `signoff` command on the PATH; it is the project's sign-off and is not part
of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. `.ci/run`
installs the Python packages, netlists the schematics, builds the layout, compiles the model, runs
`signoff run` on every configuration in `signoff/` (core, pex and tacref), prints `signoff/pending`
and runs the tests.

| configuration | kind | contents |
|---|---|---|
| `signoff/tacref.toml` | models | every row of the specification and the project's own, core extracted with capacitance |
| `signoff/pex.toml` | models | vref_tc and the copy rows with the core extracted with wire resistance |
| `signoff/core.toml` | analog | tacref_core alone: DRC, LVS, extraction, its copy row, width and height |

## Repository

| folder | contents |
|---|---|
| `xschem/` | the six leaf schematics; `resistor_strings.py` types out the two resistor cells and the VREF capacitor |
| `spice/` | the top level `tacref` |
| `layout/` | the Magic script that draws tacref_core, and the KLayout script for its picture |
| `benches/` | ngspice testbenches: tc, copy, psrr, startup, func, loop_core, loop_repl, core_copy |
| `meas/` | Python measurements run after each bench |
| `tests/` | pytest tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the three configurations and the pending list |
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
| `make layout`, `make drc`, `make lvs` | draws the core under `build/layout/` and checks it through `signoff/core.toml` |
| `make pex` | `signoff/pex.toml`, the DC rows on the core extracted with wire resistance |
| `make model CORNER=tt` | compiles the Verilog-A model, fits it at one corner and compares it with the transistors |
| `make trim SEEDS=40` | the PTAT ratio trim study on the model, written to `doc/trim.md` |
| `make crossings` | every bench at the crossings of the ranges, and the start-up on a 1 ms ramp |
| `make datasheet` | `doc/datasheet.md` and its plots from the last sign-off runs, running those that are missing |
| `make png` | draws `doc/tacref_core.png` from the layout |
| `make signoff` | the whole sign-off, every configuration |
| `make test` | the pytest tests of the measurements, the model fit and the datasheet generator |

On a fresh machine, set up and run the IP at typical with

    python3 -m pip install -r requirements.txt
    make sim
