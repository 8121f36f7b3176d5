Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below
held for the plan, and the design carries its fix. Results are from ``signoff run
signoff/tacref.toml`` at tt, slow_cold and fast_hot, with tacref_core extracted from its layout
(capacitance) and the other leaves on their schematics, unless a row says otherwise. A1 and A2 came
from a second reading of the plan. B1 to B5 came from a review of the first build, made by reading
its netlists, benches and waveforms and by short runs outside the configuration's corners.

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
     - release share at least 0.80; worst sample 2.11% against 4%; 200 seeds at slow_cold and at
       ss with 125 C all within 2.62% (schematic); on a 1 ms ramp every one of 240 seeds holds, and
       the release share of 0.42 to 0.49 at 125 C is a listed case in ``signoff/pending``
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
       0.082% (20 uA); phase margin at least 51.2 deg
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
     - least tail margin 0.142 V (ota1_headroom row, at least 0.05 V); vref_tc 21.9 to 22.9 ppm/C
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
     - met, worst sample 2.11%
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
     - vref_tc 22.4 ppm/C, copy_err_5u 0.011% and copy_err_20u 0.098%; SIGNOFF PASS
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
     - least margin 35.1 mV; worst samples 1.59% and 1.84%; 200 seeds at ff, 1.95 V and -40 C all
       within 1.97% with a least margin of 33.6 mV (schematic)
   * - B2
     - The VREF spread from mismatch is 7.0 mV sigma at slow_cold against the 4.2 mV budget, and
       1 of 200 seeds lies 4.29% off.
     - serious
     - Mirror units 64/16, OTA1 pair 400/4 and loads 16/20, resistor strings from 1.41 um units;
       a contribution table in the design notes.
     - vref_sigma row (40 samples at slow_cold, at most 4.2 mV); 200 seeds at slow_cold, at ss
       with 125 C and at ff with -40 C outside CI (``make mc``)
     - 3.53 mV (4.07 mV on the schematic); 200 seeds within 2.62%, 2.26% and 1.97% (schematic)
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
     - 31.8 dB at slow_cold, 34.5 dB at tt and 35.8 dB at fast_hot, met; startup_time 19.56 us
       against 20 us
   * - B5
     - At power-up and at an EN restart VREF peaks near 1 V and IOUT near 2.7 times nominal for
       under 1 us.
     - minor
     - The peaks are printed. The injector is not weakened, since the start-up time row is thin.
     - startup bench (vref_peak_v, iout_peak_ua)
     - VREF up to 0.97 V (1.06 V before VREF was filtered, see B4) and IOUT up to 12.8 uA in the
       5 uA range at the three corners
