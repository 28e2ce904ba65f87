Design review
=============

The plan was reviewed before any circuit existed, by reading the specification, the plan and
the kit's model cards. Each finding below was worked into the plan, and the table names the
bench and run that show it handled in the transistor circuit. A second review of the plan,
also by reading only, gave three cases (R1 to R3), which were then simulated.

All figures are from the schematic with estimated wire loads. The run is ``signoff run
signoff/sopar.toml`` (``make test``), whose figures are in ``build/signoff/sopar/spec``, unless a
line names a ``signoff sim`` run. Nothing below has been run on an extracted layout, because the
core is not drawn yet.

States: *handled* (the run shows the fix working), *open* (the run shows a miss, or part of the
check is not built), *not yet run*.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 10

   * - ID
     - Severity
     - Failing case and fix
     - Bench and run
     - State
   * - DR1
     - serious
     - Trim switches in series with a leg move VREF with R_on. Only R2b is trimmed, by
       binary segments at its B end, where the nfet switches have the most gate drive.
     - psrr at every corner (60.9 dB at ss, the worst). value at 2.4 V at ss from the
       stand-in row value_corner_27 (1.1994 V). The value at 2.4 V at ss with the worst code
       is not run as its own case.
     - handled for psrr and the kept code; worst code not yet run
   * - DR2
     - serious
     - Steps over 0.3% at some codes. Segments in R2b give nearly uniform steps, and each
       switch's R_on is the same share of its segment.
     - drift bench, step_pct over all 32 codes at each supply: 0.2675% at tt, 0.2678% at ff
       3.6 V (trim_step_corner_27).
     - handled
   * - DR3
     - serious
     - A fast-charge release by a device threshold never lets go at ss. BOOST is a one-shot
       timed by a res_high_po and MIM RC, re-armed only while EN is low.
     - wake bench at tt, ss (-40 C) and ff (85 C), which prints boost_us: 2.62, 3.81 and
       1.96 us.
     - handled
   * - DR4
     - serious
     - A pull-up on VBG fights the second stage. BOOST raises the second stage's own source
       and the tail instead.
     - wake settle_us 4.08, 5.91, 3.90 us (tt, ss, ff); loop pm_deg 69.4, 75.8, 63.1 and
       pm_boost_deg 65.9, 72.6, 59.7 (row phase_margin_boost).
     - handled
   * - DR5
     - serious
     - A bias branch stacking a pfet diode, an nfet diode and a pnp needs 3 V at ss. The
       bias is a weak-inversion dV_GS/R cell with no such stack.
     - startup bench, i_bias_ua at ss, 2.4 V, -40 C: 0.87 uA (1.12 at tt).
     - handled
   * - DR6
     - serious
     - The offset budget left out the sqrt(2) of the pair. Input devices are 3600 um2 each and
       the mirror load is kept in strong inversion.
     - drift_matching, 50 samples at tt, 3.0 V: worst 49.6 ppm/C against 60. loop pm_deg as
       in DR4.
     - handled
   * - DR7
     - serious
     - Resistor heads break ratios over temperature and corners. Every resistor in a ratio is
       a combination of one unit geometry.
     - drift at ss and ff with resistors high and low (drift_corner_27, worst 10.7 ppm/C at
       ff, 3.6 V). The locked drift row itself cannot run at ss and ff (see the pending list).
       Drift at codes 0 and 31 is not run.
     - handled at the kept code; codes 0 and 31 not yet run
   * - DR8
     - serious
     - trim_step and value at 2.4 and 3.6 V were taken at 3.0 V. The drift bench picks the
       code at 27 C and 3.0 V, then sweeps all codes again at the row's supply.
     - drift bench at tt: vref_v 1.1993, 1.1991, 1.1991 V and step_pct 0.2662, 0.2672,
       0.2675% at 2.4, 3.0 and 3.6 V, which differ as they must.
     - handled
   * - DR9
     - minor
     - At ss the 2.4 V crossing is the end of the ramp. The reference instant is computed as
       10 us x 2.4 / vdd.
     - ramp bench at ss: settle_us 3.00 us, with no crossing measure.
     - handled
   * - DR10
     - serious
     - PSRR sizing left out the feedback factor and the unsuppressed paths. The plan cascodes
       the PB mirrors. The first circuit has plain long-channel mirrors, and the second
       stage's source is mirrored from the PTAT bias.
     - psrr at every corner: 80.4, 60.9, 68.9 dB (tt, ss, ff). The loop gain is 53.1 dB at tt
       (a0_db), so the op-amp's open-loop gain is near 75 dB, under the 90 dB that the plan
       budgets.
     - handled for the psrr row; open budget line for A_ol
   * - DR11
     - serious
     - The pnp's XTI mismatch was missing. Q1 is two units and Q2 sixteen, each a separate
       instance.
     - drift_matching as in DR6. The split of the pnp term from the offset term by the model's
       trim yield needs the model, which is not built.
     - handled for the row; model split not built
   * - DR12
     - minor
     - The current table counted the legs and divider twice. The second stage's source is
       mirrored from the PTAT bias and counted once.
     - wake iq_ua at tt: 33.4 uA against 40. Loop at ff: pm_deg 63.1.
     - handled
   * - DR13
     - minor
     - The loop time constant at ss was budgeted too short.
     - loop ugf_khz at ss: 424 kHz (523 at tt), above the 160 kHz that a 1 us time constant
       needs. wake at ss: 5.91 us.
     - handled
   * - DR14
     - minor
     - The design point was off the pnp model card. R2, R_B and the divider follow the card.
     - drift bench at tt: the kept code is 14, next to the middle of 0 to 31.
     - handled

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 10

   * - Case
     - Failing case and fix
     - Bench and run
     - State
   * - R1
     - On a slow supply ramp with EN tied to VDD, BOOST could end before the bias cell runs,
       leaving only the op-amp offset to decide whether the core leaves its zero state. The
       timing capacitor of the one-shot is now held empty while the bias start-up runs, and a
       zero-state kick in the op-amp pulls the first stage's output down harder than its full
       tail can lift it while VBG is below an nfet threshold, so the second stage stays off
       whatever the offset.
     - startup bench, with EN following the 1 ms ramp, run with the input pair as it is and
       skewed by +1 mV and -1 mV on top of the corner (rows startup_skew_plus and
       startup_skew_minus): 1.1913 to 1.2187 V over tt, ss and ff.
     - handled
   * - R2
     - A power-down of 1 us could leave the one-shot's capacitor charged, so BOOST would not
       fire at the next enable. An nfet empties the capacitor in a few nanoseconds while EN is
       low, so 1 us off is enough.
     - wake bench: on, off for 1 us, on again (row wake_short_off): 4.06, 5.84, 3.81 us, and
       boost2_us 2.62, 3.77, 1.95 us at tt, ss, ff.
     - handled
   * - R3
     - The trim switches and the input pair load node B, and the lag of B behind A takes the
       phase margin below 55 deg (48.6 deg at tt in the first circuit). Lead capacitors from
       VBG to B and to A make each leg a compensated divider.
     - loop bench with the transistor trim switches in place, normal and boosted (rows
       phase_margin and phase_margin_boost). The planted fault no_lead_capacitor removes the
       capacitor at B and is caught at 17.3 deg (ff).
     - handled
