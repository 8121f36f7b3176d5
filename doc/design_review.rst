Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below
held for the plan, and the design carries its fix. Results are from ``signoff run
signoff/tacref.toml`` at tt, slow_cold and fast_hot, with every drawn leaf extracted from its
layout (capacitance) and tacref_rnet on its schematic, unless a row says otherwise. A1 and A2 came
from a second reading of the plan. B1 to B5 came from a review of the first build, made by reading
its netlists, benches and waveforms and by short runs outside the configuration's corners. C1 to C7
came from the same kind of review of the second build. T1 to T5 came from a review of the plan's trim, start-up
and noise budgets, and T6 and T7 were found while building the trim.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - R1
     - A start-up released on NB lets go inside the dead zone, where the taps differ by less than
       OTA1's offset, so an unlucky sample falls back at slow_cold.
     - serious
     - The injector is released when node A exceeds the VBE of a replica pnp fed with a tenth of
       the branch current, with a twentieth more while injecting as hysteresis.
     - startup bench (release_share at -40 and 125 C), mc_start_hold with 40 samples; 200 seeds
       and a 1 ms ramp outside CI
     - release share at least 0.74; worst sample 1.92% against 4%; 200 seeds at slow_cold and at
       ss with 125 C all within 2.62% (schematic); on a 1 ms ramp every one of 240 seeds holds, and
       the release share of 0.40 to 0.47 at 125 C is a listed case in ``signoff/pending``
   * - R2
     - VCP referred to VSS lets D1 fall 0.45 V from slow_cold to fast_hot, and EN low would
       forward-bias the stack.
     - serious
     - VCP hangs from VDD on a lvt diode and a resistor fed by an NMOS sink copied from NB, off
       with EN low.
     - copy bench (vfix_v), startup bench (idd_off_na)
     - Vfix 0.26 to 0.34 V over every corner, temperature and supply end (schematic); idd_off 8 nA
       to 0.45 uA
   * - R3
     - A five-transistor OTA2 cannot pull MC4's gate low enough at slow_cold, so D4 stops
       tracking D1.
     - serious
     - OTA2 has a common-source second stage, and MC4 sits in its own n-well tied to D4.
     - copy bench (ota2_margin_v, copy_err_5u, copy_err_20u), loop_repl
     - least margin 0.066 V (copy_saturation row); copy error at most 0.0041% (5 uA) and
       0.082% (20 uA); phase margin at least 51.1 deg
   * - R4
     - Resistors planned from a textbook VBE give VREF 0.514 V and IOUT 3% high.
     - serious
     - R2 = 5, R1 + R3 = 49 and Rout = 20 units of 5.05 kohm, from the kit's VBE.
     - func bench (func_vref_typ, func_iout_typ), mc_start_hold
     - VREF 0.5033 V and IOUT 0.996 to 0.997 of nominal at tt
   * - R5
     - OTA1's tail runs out of headroom at ss and 125 C with k = 0.8 to 0.85.
     - serious
     - k = 47/49 = 0.96, a weak-inversion lvt pair (100/4) and tail.
     - tc bench (ota1_tail_margin_v, vref_tc)
     - least tail margin 0.142 V (ota1_headroom row, at least 0.05 V); vref_tc 21.8 to 22.8 ppm/C
   * - R6
     - No single mirror flavour fits: pfet_01v8 leaves G too low at 1.5 V, and switched-off lvt
       fingers leak 1% of a unit at fast_hot.
     - serious
     - lvt mirror units stay on, with their drains steered to D4 or VSS by lvt switch pairs.
     - copy_err_5u at fast_hot; copy at ff, 1.5 V and 125 C outside CI
     - 0.0041% at fast_hot; 0.0040% at ff, 1.5 V and 125 C (``make crossings``, schematic)
   * - R7
     - An NMOS pass gate charges the range units' gates slowly, so IOUT settles for milliseconds.
     - serious
     - Removed by the drain steering of R6, driven by a local inverter.
     - func bench (range_settle_us), range_settle row
     - at most 2.0 us (0.33 us on the schematic)
   * - R8
     - A 1 mV mirror share of the mismatch budget needs more gate area than the core can hold.
     - serious
     - Budget split mirror 3.5 mV, OTA1 2 mV, resistors 1 mV, pnp 0.3 mV, with 1,024 um2 lvt
       units.
     - mc_start_hold; width and height rows in ``signoff/core.toml``
     - mc_start_hold met; the drawn core is 143.7 x 140.4 um
   * - R9
     - The OTA1 offset gain is about 5.0 / k, not 5.5.
     - minor
     - OTA1's pair is sized after k, 400/4 for offset.
     - mc_start_hold
     - met, worst sample 1.92%
   * - R10
     - Loop gain alone bounds the DC supply shift to about 8 mV.
     - minor
     - OTA1's loads sit at the mirror's current density, and VCP and G both hang from VDD.
     - psrr bench (tap_shift_uv, psrr_dc)
     - psrr_dc at least 81.8 dB
   * - A1
     - A restart that fails passes the start-up time rows, because a core stuck at zero or in the
       dead zone is settled relative to itself.
     - serious
     - t_start_us, t_enable_us and i_su_na fail unless VREF settles within 4% of 0.500 V, and
       vref_dev_pct is the worst of the hold windows after the ramp and after the EN restart.
     - ``tests/test_startup.py`` (stuck at 0 V and at 0.2 V); startup rows at every corner
     - met at every corner
   * - A2
     - The extracted DC rows use capacitance only, so wire resistance in the mirror sources or the
       pnp emitters cannot move them.
     - serious
     - The drawn core must also be simulated with wire resistance for vref_tc and the copy rows.
     - ``signoff run signoff/pex.toml`` (``make pex``, in CI) with the core extracted with wire
       resistance, held to the same limits
     - vref_tc 22.3 ppm/C, copy_err_5u 0.011% and copy_err_20u 0.098%; SIGNOFF PASS
   * - B1
     - The start-up never releases in some mismatch samples at cold: 5 of 40 at ff, 1.95 V and
       -40 C, because node A clears the replica by only 7.9 mV while the always-on feed into the
       replica grows with VDD.
     - serious
     - The replica takes 1/20 of a unit, the always-on feed reaches it through a switch that G
       turns off once the core runs, and the comparator loads are 1/8. Node A must clear the
       replica by five sigma of the comparator's offset (15.2 mV) at every corner and supply end.
     - startup bench (release_margin row at both temperature ends, at least 16 mV);
       mc_start_hold_fast and mc_start_hold_typ with 40 samples at -40 C; 200 seeds at ff and
       -40 C outside CI (``make mc``)
     - least margin 35.1 mV; worst samples 1.46% and 1.68%; 200 seeds at ff, 1.95 V and -40 C all
       within 1.97% with a least margin of 33.6 mV (schematic)
   * - B2
     - The VREF spread from mismatch is 7.0 mV sigma at slow_cold against the 4.2 mV budget, and
       1 of 200 seeds lies 4.29% off.
     - serious
     - Mirror units 64/16, OTA1 pair 400/4 and loads 16/20, resistor strings from 1.41 um units;
       a contribution table in the design notes.
     - vref_sigma row (40 samples at slow_cold, at most 4.2 mV); 200 seeds at slow_cold, at ss
       with 125 C and at ff with -40 C outside CI (``make mc``)
     - 3.55 mV (3.72 mV over 200 seeds on the schematic); 200 seeds within 2.62%, 2.26% and 1.97% (schematic)
   * - B3
     - At ff, 1.5 V and 125 C in the 20 uA range MC4 leaves saturation above IOUT = 0.8 V,
       because Vfix grows to 0.44 V.
     - moderate
     - The VCP diode runs at twice the cascodes' current density above a resistor, which holds
       Vfix at 0.26 to 0.34 V. MC4 is 80/2 and the steering switches 8/0.5.
     - copy bench at ff, 1.5 V and 125 C in both ranges (``make crossings``); copy_saturation
     - least margin 0.050 V and copy error 0.178% there (schematic); copy_saturation met
   * - B4
     - The 1 MHz supply rejection is 28.0 dB at slow_cold, with its minimum at 1.1 MHz at every
       corner.
     - stretch
     - Above the core loop's crossover (61 to 138 kHz) G follows VDD only through the divider of
       its 36 pF of gate to VDD against about 0.46 pF to VSS, most of it OTA1's output, so the
       mirror's VSG error reaches VREF. OTA1's pair is sized for offset and the mirror for
       matching, so a 35 x 35 um MIM capacitor (2.47 pF) across Rout filters VREF instead.
     - psrr_1mhz (stretch, printed by every run); psrr deck with G or VCP tied to VDD; startup_time
     - 40.6 dB at slow_cold, 42.7 dB at tt and 43.5 dB at fast_hot with the filter at 10.5 pF (see
       C2), met
   * - B5
     - At power-up and at an EN restart VREF peaks near 1 V and IOUT near 2.7 times nominal for
       under 1 us.
     - minor
     - The peaks are printed. The injector is not weakened, since the start-up time row is thin.
     - startup bench (vref_peak_v, iout_peak_ua)
     - VREF up to 0.99 V and IOUT up to 24.3 uA in the 5 uA range at the three corners, with the
       strong injector of C1
   * - C1
     - startup_time reads 19.56 us against 20 us at slow_cold with 125 C, the slowest of 200 seeds
       19.74 us, and no row holds the start-up time over mismatch. The weak injector cannot hold G
       against the supply ramp, and after release OTA1 slews G from its 2 uA tail.
     - serious
     - A strong injector MIS acts only while a sixteenth-unit copy of the mirror on G carries less
       than the start-up's always-on current, so the core comes up during the ramp; the weak
       injector and the release are as before, and OTA1 is unchanged.
     - startup bench: startup_time_target (at most 15 us at every corner and both temperature
       ends) and mc_start_time (40 samples at slow_cold with 125 C, at most 20 us); the supply
       ends outside CI
     - at most 14.66 us at the corners (every drawn leaf extracted); 13.16 to 15.62 us over the
       40 samples; up to 18.0 us at the crossings (schematic), outside the rows' corners
   * - C2
     - No figure covers noise. VREF carries about 150 uV rms from 10 Hz to 1 MHz, 600 nV/rtHz at
       1 kHz and 280 nV/rtHz at 100 kHz.
     - serious
     - A noise bench with rows on the rms and both densities; the VREF filter raised from 2.5 to
       10.5 pF. The 1 kHz density is the flicker of the pnp pair, which the drawn core keeps.
     - noise bench: noise_rms (at most 120 uV), noise_1khz (at most 400 nV/rtHz), noise_100khz
       (at most 300 nV/rtHz) at every corner; the contribution table and the attempts in the
       design notes
     - noise_100khz met (227 nV/rtHz at most); noise_rms 122.6 uV and noise_1khz 607.4 nV/rtHz at
       worst, both listed in ``signoff/pending`` after the recorded attempts
   * - C3
     - Supply rejection stays under 30 dB between 0.3 and 0.5 MHz (25.1 dB at 316 kHz at
       slow_cold), which psrr_1mhz, stated at 1 MHz alone, does not see.
     - moderate
     - The larger VREF filter of C2, and OTA1's pair drawn with shared drains.
     - psrr bench: psrr_band, the least rejection from 1 kHz to 1 MHz, at least 30 dB
     - 30.2 dB at slow_cold, 32.6 dB at tt, 33.4 dB at fast_hot
   * - C4
     - ``make mc`` ran its VREF spread with ``|| echo``, so a crash there ended in exit 0.
     - minor
     - The target fails unless the spread run prints a sigma of VREF.
     - ``make mc SEEDS=2`` with a broken netlist
     - fails with the broken netlist and passes on the design
   * - C5
     - The design notes said the production trim takes the sheet resistance out of IOUT.
     - minor
     - Corrected: IOUT follows 1/R of the strings, which a trim of the PTAT ratio does not touch.
     - reading
     - corrected in the crossings entry
   * - C6
     - The 1 ms ramp case rests on runs made before VREF was filtered.
     - minor
     - The ramp runs of ``make crossings`` repeated on the present netlists.
     - ``make crossings`` (ramp part)
     - every one of 280 sample runs holds VREF within 1.93%; release at 0.40 to 0.47 of the final
       current at 125 C, listed as ``crossing_ramp_1ms_release``
   * - C7
     - CI takes 26 minutes, 18 of them on the copy sweep of the resistance-extracted core, where
       every point needs gmin stepping; four more drawn leaves would push it past 30 minutes.
     - moderate
     - ``signoff/pex.toml`` sets ``copy_step`` to 0.1 V (8 points in place of 71) and ``tc_step``
       to 15 C (12 temperatures in place of 34), and CI runs the configurations together; no row or
       corner is dropped. With the trim, the trim search walks from code 0 in place of running all
       sixteen codes, the model bench runs its transistor decks in 15 C steps and
       ``signoff/tacref.toml`` sets ``copy_step`` to 0.05 V (design notes, CI time over its budget
       with the trim).
     - the time of ``.ci/run`` on a clean clone
     - 17.6 minutes (1,053 s) on 8 cores for ``.ci/run`` on a clean clone with an empty HOME before
       the trim, ``signoff/pex.toml`` taking 10 of them; 1,277 s with the trim and tacref_rnet
       drawn; 1,141 s (19.0 minutes) after the three changes, ``signoff/tacref.toml`` taking 904 s
       on its rows and 218 s on its faults, and 1,081 s (18.0 minutes) on the next run of the same
       benches
   * - T1
     - A trim ladder placed between the unchanged R1 and R3 lengthens both strings by 5 to 8%, so
       code 0 would not be the built design.
     - serious
     - Each string keeps its 49 units: R1 (2), one unit cut into three thirds of three units in
       parallel, R3 (46). Side ladders across the first two thirds add no length, and both strings
       are built alike. A string of seven units across the last Rout unit centres VREF at 0.500 V
       without moving the TC or IOUT.
     - every row at code 0 against its figure before the trim (design notes, PTAT ratio trim)
     - every row of the specification met at code 0; VREF 0.5002 V at tt (0.5033 V before);
       psrr_band and startup_time_target missed, listed in ``signoff/pending``
   * - T2
     - 16 codes at a step of 1.0 to 1.5 mV do not cover 3.5 sigma of the spread at 27 C plus the
       untrimmed offset of +3.3 mV at tt.
     - serious
     - A step of 1/46 of a unit (1.57 mV), the untrimmed design centred at 0.500 V, and a code at
       either end of the range fails the trim rows.
     - trim bench: trim_room and mc_trim_room (at least one code from either end)
     - codes -4 to +3 over 40 samples at slow_cold, at least four codes from either end; a code
       reaches -12.7 to +11.6 mV from 0.500 V
   * - T3
     - The tap's correction follows VBE1(T), while the first trim study scaled the PTAT term, so
       its figures over temperature did not carry over.
     - serious
     - The model moves the tap itself, with its step fitted from tacref_rnet; the study was run
       again with it; the row over temperature is 1.2%.
     - model bench (model_vref_trim_low, model_vref_trim_high); trim_tc, mc_trim_tc; ``make trim``
     - model within 0.22 mV of the transistors at both end codes; trimmed transistor samples
       within 0.69% of 0.500 V from -40 to 125 C at slow_cold
   * - T4
     - Minimum transmission gates at ss, 1.5 V and -40 C, where the tap sits near 0.78 V, put a
       pole at OTA1's input inside the core loop.
     - serious
     - lvt gates of nfet 4/0.15 and pfet 8/0.35 (about 7 kohm each there) and pm_core held at the
       end codes.
     - loop_core: pm_core_trim at codes -8 and +7, pm_core at code 0
     - at least 55.3 deg at code 0 and 55.6 deg at the end codes
   * - T5
     - The taps and OTA1's pair set a noise floor near 200 nV/rtHz, and a start-up drive that
       stays on costs phase margin.
     - serious
     - Noise rows from the floor; the strong injector acts only during start-up (C1).
     - noise rows with the tree in place; startup rows
     - noise_100khz 233 nV/rtHz at most; noise_rms and noise_1khz stay listed as before
   * - T6
     - A four-unit ladder in quarter-unit steps moves the tap by 0.51% of the string per code,
       which OTA1's offset gain of about 5.2 turns into 17 mV of VREF, ten times the step that the
       range and the trimmed error need.
     - serious
     - Side ladders of 15 units, each across a third of a unit, give a step of 1/46 of a unit.
     - rnet_step in ``signoff/rnet.toml``; trim bench (trim_step_mv)
     - 0.0467% of the string (extracted), 1.567 mV of VREF a code
   * - T7
     - With the tree on TB, as first drawn, pm_core fell to 45.8 deg at slow_cold and the
       start-up and band rejection degraded, because node B moves 2.2 times as far as node A in the
       core loop and a lag at TB weighs 1.85 times.
     - serious
     - The tree trims the A tap; TB passes four gates four times as wide, held on, which match the
       tree's effect on the band rejection at a quarter of its resistance.
     - loop_core, psrr and startup at slow_cold with each arrangement (design notes)
     - pm_core 55.3 deg; psrr_band 29.4 dB and startup_time_target 15.43 us at slow_cold, listed
       in ``signoff/pending`` after the recorded attempts
