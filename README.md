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
| model_vref | at most 2 mV | not built | |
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

The verdict of `signoff/tacref.toml` is SIGNOFF OPEN: the model row and the parts that are not built
yet stand in `signoff/pending`, which CI prints. Both stretch rows are met. A 35 x 35 um MIM
capacitor across Rout holds psrr_1mhz at 31.8 dB at slow_cold, 34.5 dB at tt and 35.8 dB at
fast_hot. It costs the start-up 0.4 us, and the design notes give the supply path that it filters.

Outside CI, `make mc SEEDS=200` and `make crossings` run on the schematic netlists. Every one of
200 seeds starts and holds VREF within 4% at slow_cold (worst 2.62%), at ss with 125 C (2.26%) and at
ff with -40 C (1.97%). The crossings hold every row but two, which are listed in `signoff/pending`:
IOUT reads 1.207 of nominal at ss with low resistance, and on a 1 ms supply ramp the start-up lets
go at 0.42 to 0.49 of the final branch current at 125 C while every seed still starts. The design
notes hold the tables.

## Sign-off

The project needs the `signoff` command on the PATH; it is the project's sign-off and is not part
of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. `.ci/run`
installs the Python packages, netlists the schematics, builds the layout, runs `signoff run` on
every configuration in `signoff/` (core, pex and tacref), prints `signoff/pending` and runs the
tests.

| configuration | kind | contents |
|---|---|---|
| `signoff/tacref.toml` | models | every row of the specification and the project's own, core extracted with capacitance |
| `signoff/pex.toml` | models | vref_tc and the copy rows with the core extracted with wire resistance |
| `signoff/core.toml` | analog | tacref_core alone: DRC, LVS, extraction, its copy row, width and height |

## Use

On a fresh machine with the sky130A kit in `$PDK_ROOT`, ngspice, xschem, Magic and `signoff`, the
typical benches run with

    python3 -m pip install -r requirements.txt && make sim

and the tests pass with

    make test

`make sim CORNER=ss VDD=1.5 TEMP=-40` runs the temperature, supply-rejection and copy benches at
another corner. `make layout` draws the core under `build/layout/`, `make drc` and `make lvs` check
it through `signoff/core.toml`, and `make pex` runs `signoff/pex.toml`. `make mc SEEDS=200` runs the
start-up bench over fixed-seed mismatch samples at slow_cold, at ss with 125 C and at ff with -40 C,
and the VREF spread at slow_cold. `make crossings` runs every bench at the crossings of the ranges
and the start-up on a 1 ms ramp. `make png` draws `doc/tacref_core.png`, and `make signoff` runs the
whole sign-off.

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
| `doc/` | design notes, the design review table and the picture of the drawn core |
