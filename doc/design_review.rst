Design review
=============

The plan was reviewed before any circuit existed, by reading the specification, the plan and
the kit's model cards (DR1 to DR14). A second review of the plan, also by reading only, gave
three cases (R1 to R3), which were then simulated. The first whole circuit was reviewed by
reading its netlists and its waveforms at the five corners (C1 to C6), and the plan for the
drawn core and the model was read against the sign-off command and the kit (P1 to P5).

Unless a line names another run, figures are from ``signoff run signoff/sopar.toml`` of
2026-12-25 (in ``make test``), whose tables are in ``build/signoff/sopar/spec``. In that run the
core is simulated from its extracted layout and the other leaves from their netlists with
estimated wire loads. Corners: tt, ss, ff, sf, fs (the locked five) and ff_passives_high.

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
     - psrr at every corner (60.5 dB at fs, the worst). value at 2.4 V: 1.2004 V at ss. The
       extreme codes 0 and 31 at ss, 2.4 V, -40 C (``make crossings``, doc/crossings.md):
       1.1537 and 1.2510 V, the same reach as at tt.
     - handled
   * - DR2
     - serious
     - Steps over 0.3% at some codes. Segments in R2b give nearly uniform steps, and each
       switch's R_on is the same share of its segment.
     - drift bench, step_pct over all 32 codes at each supply: 0.2668% at tt, 0.2693% at sf
       3.6 V (the worst).
     - handled
   * - DR3
     - serious
     - A fast-charge release by a device threshold never lets go at ss. BOOST is a one-shot
       timed by a res_high_po and MIM RC, re-armed only while EN is low.
     - wake bench, which prints boost_us: 2.68, 3.91, 1.99, 2.90, 3.47 and 2.87 us at tt, ss,
       ff, sf, fs and ff_passives_high.
     - handled
   * - DR4
     - serious
     - A pull-up on VBG fights the second stage. No device pulls VBG up: at first BOOST
       raised the second stage's source and tail; since C1 it lets two followers lift the leg
       nodes A and B to a replica V_EB instead, which stop sourcing below the working value.
     - wake settle_us 4.50, 6.11, 3.40, 4.27, 5.09, 5.64 us (tt, ss, ff, sf, fs,
       ff_passives_high); loop pm_deg 62.5 deg at ff, the worst. The boosted state of the
       op-amp and its row phase_margin_boost went with the boost.
     - handled
   * - DR5
     - serious
     - A bias branch stacking a pfet diode, an nfet diode and a pnp needs 3 V at ss. The
       bias is a weak-inversion dV_GS/R cell with no such stack.
     - startup bench, the measured drop across the bias cell's resistor, v_rs_mv: 62.2 mV at
       ss, 2.4 V, -40 C (80.1 at tt), with the output at 1.2019 V there.
     - handled
   * - DR6
     - serious
     - The offset budget left out the sqrt(2) of the pair. Input devices are 3600 um2 each and
       the mirror load is kept in strong inversion.
     - drift_matching, 50 samples at tt, 3.0 V: worst 58.0 ppm/C against 60 with the core
       extracted (50.3 with its schematic, ``signoff sim ... drift --corner tt --schematic``).
       The margin is not robust: a netlist that only reorders the mismatch draws read 63.0
       (doc/failures.md, "Mismatch drift close to its limit"). ``make yield``: the model's
       offset is 0.49 mV, 0.40 mV of it from the nfet mirror, against the plan's 0.30.
     - handled; margin open
   * - DR7
     - serious
     - Resistor heads break ratios over temperature and corners. Every resistor in a ratio is
       a combination of one unit geometry.
     - drift row at every corner, worst 25.9 ppm/C at sf, 2.4 V; at the crossings with the
       resistors against the transistors 8.9 and 14.3 ppm/C (doc/crossings.md). At codes 0
       and 31 the drift is 130 to 137 ppm/C, the slope error of an untrimmed code, which no
       row judges.
     - handled
   * - DR8
     - serious
     - trim_step and value at 2.4 and 3.6 V were taken at 3.0 V. The drift bench picks the
       code at 27 C and 3.0 V, then sweeps all codes again at the row's supply.
     - drift bench at tt: vref_v 1.2003, 1.2001, 1.2001 V and step_pct 0.2655, 0.2664,
       0.2668% at 2.4, 3.0 and 3.6 V, which differ as they must.
     - handled
   * - DR9
     - minor
     - At ss the 2.4 V crossing is the end of the ramp. The reference instant is computed as
       10 us x 2.4 / vdd.
     - ramp bench at ss: settle_us 4.35 us, with no crossing measure.
     - handled
   * - DR10
     - serious
     - PSRR sizing left out the feedback factor and the unsuppressed paths. The plan cascodes
       the PB mirrors. The first circuit has plain long-channel mirrors, and the second
       stage's source is mirrored from the PTAT bias.
     - psrr at every corner: 77.2, 62.1, 70.8, 61.4, 60.5, 69.1 dB (tt, ss, ff, sf, fs,
       ff_passives_high). The loop gain is 53.6 dB at tt (a0_db), so the op-amp's open-loop
       gain is near 75 dB, under the 90 dB that the plan budgets (C6).
     - handled for the psrr row; open budget line for A_ol
   * - DR11
     - serious
     - The pnp's XTI mismatch was missing. Q1 is two units and Q2 sixteen, each a separate
       instance.
     - drift_matching as in DR6. ``make yield`` splits the terms over 10,000 draws: alone,
       the pnp IS and XTI term gives a mean drift of 10.0 ppm/C and the op-amp offset 15.9,
       against 7.6 with no mismatch.
     - handled
   * - DR12
     - minor
     - The current table counted the legs and divider twice. The second stage's source is
       mirrored from the PTAT bias and counted once.
     - wake iq_ua at tt: 35.1 uA against 40. Loop at ff: pm_deg 62.5.
     - handled
   * - DR13
     - minor
     - The loop time constant at ss was budgeted too short.
     - loop ugf_khz at ss: 614 kHz (727 at tt), above the 160 kHz that a 1 us time constant
       needs. wake at ss: 6.11 us.
     - handled
   * - DR14
     - minor
     - The design point was off the pnp model card. R2, R_B and the divider follow the card.
     - drift bench at tt: the kept code is 15, next to the middle of 0 to 31.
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
       startup_skew_minus): 1.1875 to 1.2207 V over the six corners. Since C1 the kick
       stops X1 at the second stage's threshold through a diode rather than at ground.
     - handled
   * - R2
     - A power-down of 1 us could leave the one-shot's capacitor charged, so BOOST would not
       fire at the next enable. An nfet empties the capacitor in a few nanoseconds while EN is
       low, so 1 us off is enough.
     - wake bench: on, off for 1 us, on again (row wake_short_off): 4.47, 6.02, 3.33, 4.21,
       5.06, 5.50 us, and boost2_us 2.68, 3.90, 1.99, 2.90, 3.46, 2.88 us at tt, ss, ff, sf,
       fs, ff_passives_high.
     - handled
   * - R3
     - The trim switches and the input pair load node B, and the lag of B behind A takes the
       phase margin below 55 deg (48.6 deg at tt in the first circuit). Lead capacitors from
       VBG to B and to A make each leg a compensated divider.
     - loop bench with the transistor trim switches in place (row phase_margin): 62.5 to
       74.9 deg. The planted fault no_lead_capacitor, which removed the capacitor at B, was
       caught at 17.3 deg (ff) while the core was a schematic; once the core is extracted a
       patch on its netlist changes nothing, so the planted circuit fault is now
       balance_cap_on_inn in the op-amp (C1).
     - handled

Review of the first transistor circuit
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 10

   * - ID
     - Severity
     - Failing case and fix
     - Bench and run
     - State
   * - C1
     - serious
     - VREF overshot to 1.68 to 2.28 V at enable and to 1.35 to 1.44 V on the supply ramp.
       Four causes were found in the node voltages (doc/failures.md): the bias start-up's PB
       undershoot drove the output source, B lagged A while the pnps were off, the boost's
       release stepped the first stage, and on a slow ramp the source outran the starved
       first stage. Fixes: the source's gate is PB through 1 MOhm; 2.1 pF at A balances the
       leg nodes; the boost no longer switches the op-amp, and the fast-charge path lifts A
       and B to a replica V_EB; a cascode gated by A keeps the source off until the input
       pair has headroom; the kick stops X1 at the second stage's threshold; the tail is
       6 uA. Nine attempts are recorded.
     - rows wake_peak and ramp_peak (project, at most 1.26 V): 1.1997 to 1.2082 V over the
       six corners, equal to the final values; wake_enable and wake_supply still met (6.11
       and 7.40 us, the worst). The planted fault balance_cap_on_inn (the capacitor on B)
       is caught by wake_peak.
     - handled
   * - C2
     - serious
     - The pnp's beta is widest at sf and fs, which the plan did not cover. The lock adds sf
       and fs at 2.4 V, -40 C.
     - drift row at sf and fs: 25.9 and 18.3 ppm/C (worst supply), against 40. The base-
       current term is still sized at tt, so sf stays the worst corner.
     - handled
   * - C3
     - serious
     - The locked drift, value and trim_step rows gave no temperature, and signoff ran the
       drift deck at -40 and 85 C. The lock now gives them ``temp = 27``; the stand-in rows
       and their ``tool:`` pending rows are gone.
     - drift, value and trim_step rows, met at all six corners at 27 C.
     - handled
   * - C4
     - minor
     - i_leg_ua and i_bias_ua divided a voltage by a typical resistance. The benches print
       what they measure: v_r2a_mv (the drop across R2a, on the core's ports) and v_rs_mv
       (across the bias cell's resistor, in sopar_start, which stays a schematic).
     - drift, loop, psrr and startup benches: v_r2a_mv 550.4 mV at tt, 428.0 at ss, 657.0 at
       ff; v_rs_mv 80.1, 62.2, 95.5 mV. Both move with the resistor corner.
     - handled
   * - C5
     - minor
     - VREF is the tap of a divider, about 17 kOhm; its output resistance and the load it may
       drive are for the datasheet.
     - benches/zout.sp, ``signoff sim benches/datasheet.toml zout --corner C --samples 0`` at
       the five corners, extracted core: 15.0 (ff) to 18.5 kOhm (ss), so at most 65 nA of DC
       load or at least 18.5 MOhm to VSS for 0.1%. Stated in doc/datasheet.md.
     - handled
   * - C6
     - minor
     - Open-loop gain and supply current off the plan's budget; no row misses.
     - loop a0_db 52.4 to 54.3 dB (A_ol near 75 dB against the plan's 90); wake iq_ua 35.1 uA
       at tt, 47.0 at ff. The current rose by 1.7 uA with the 6 uA tail (C1). Both are
       stated in doc/datasheet.md.
     - open (budget lines; the rows are met)

Review of the next steps
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 10

   * - ID
     - Failing case and fix
     - Bench and run
     - State
   * - P1
     - A sense source or probe inside the drawn core vanishes from its extraction. No bench
       probes inside sopar_core except E2, which is labelled on metal.
     - ``signoff run signoff/sopar_core.toml``: LVS matches; every bench of sopar.toml runs
       on the extraction.
     - handled
   * - P2
     - A layout fault in the models configuration cannot be caught by LVS. The fault
       r2b_unit_in_r2a (one R2b unit drawn into R2a's string) is in signoff/sopar_core.toml
       with ``build = "make layout"`` and ``fails = "lvs"``.
     - ``signoff run signoff/sopar_core.toml``: faults 1 of 1 caught.
     - handled
   * - P3
     - A core row driven from a bench source moves with the corner. Row ptat_r1 measures
       V(B) - V(E2) in the closed loop, with E2 labelled.
     - 54.14 to 54.28 mV over the five corners, extracted, in a band of 53.86 to 54.95 mV;
       the schematic gives 54.14 to 54.28 mV too.
     - handled
   * - P4
     - The exponential beta(T) misses the card's power law by about 0.2 mV. The model fits
       both laws to the pnp unit's simulated beta and uses the better one.
     - model bench at tt: beta misses the power law by at most 0.28% and the exponential law
       by 3.27%; model_agreement 0.038 mV with the power law, 0.254 mV with the exponential.
     - handled
   * - P5
     - No trim code turns every nfet_g5v0d10v5 off, so a ``.noise`` figure must show each
       device's share.
     - noise bench at tt, code 31 (every segment switch open): eight fully-on
       nfet_g5v0d10v5 give a negative thermal part, the largest -1.2e-5% of the 10 Hz to
       100 kHz power; none gives nan. The poly resistors give 17% of that band.
     - handled
