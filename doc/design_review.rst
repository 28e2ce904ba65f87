Design review
=============

The plan was reviewed before any circuit existed, by reading the specification, the plan and
the kit's model cards (DR1 to DR14). A second review of the plan, also by reading only, gave
three cases (R1 to R3), which were then simulated. The first whole circuit was reviewed by
reading its netlists and its waveforms at the five corners (C1 to C6), and the plan for the
drawn core and the model was read against the sign-off command and the kit (P1 to P5).

Unless a line names another run, figures are from ``signoff run signoff/sopar.toml`` of
2026-12-26 (in ``make test``), whose tables are in ``build/signoff/sopar/spec``. In that run the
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
       binary segments at its B end, and since S2 the switches' gates run from a rail that
       does not follow the supply.
     - psrr at every corner and codes 0, 16 and 31 (62.2 dB at sf, the worst). value at
       2.4 V: 1.1995 V at ss. The
       extreme codes 0 and 31 at ss, 2.4 V, -40 C (``make crossings``, doc/crossings.md):
       1.1537 and 1.2510 V, the same reach as at tt.
     - handled
   * - DR2
     - serious
     - Steps over 0.3% at some codes. Segments in R2b give nearly uniform steps, and each
       switch's R_on is the same share of its segment.
     - drift bench, step_pct over all 32 codes at each supply: 0.2666% at tt, 0.2692% at sf
       3.6 V (the worst).
     - handled
   * - DR3
     - serious
     - A fast-charge release by a device threshold never lets go at ss. BOOST is a one-shot
       timed by a res_high_po and MIM RC, re-armed only while EN is low.
     - wake bench, which prints boost_us: 2.69, 3.92, 1.99, 2.90, 3.47 and 2.89 us at tt, ss,
       ff, sf, fs and ff_passives_high.
     - handled
   * - DR4
     - serious
     - A pull-up on VBG fights the second stage. No device pulls VBG up: at first BOOST
       raised the second stage's source and tail; since C1 it lets two followers lift the leg
       nodes A and B to a replica V_EB instead, which stop sourcing below the working value.
     - wake settle_us 4.76, 7.32, 3.89, 5.11, 5.98, 6.54 us (tt, ss, ff, sf, fs,
       ff_passives_high); loop pm_deg 58.4 deg at ff, the worst (code 3). The boosted state of the
       op-amp and its row phase_margin_boost went with the boost.
     - handled
   * - DR5
     - serious
     - A bias branch stacking a pfet diode, an nfet diode and a pnp needs 3 V at ss. The
       bias is a weak-inversion dV_GS/R cell with no such stack.
     - startup bench, the measured drop across the bias cell's resistor, v_rs_mv: 62.2 mV at
       ss, 2.4 V, -40 C (80.1 at tt), with the output at 1.2010 V there.
     - handled
   * - DR6
     - serious
     - The offset budget left out the sqrt(2) of the pair. Input devices are 3600 um2 each and
       the mirror load is kept in strong inversion.
     - drift_matching, 50 samples at tt, 3.0 V: worst 37.6 ppm/C against 60 with the core
       extracted, after the op-amp was resized for S1 (58.0 before, and 63.0 for a netlist
       that only reordered the draws). The op-amp's offset is 0.318 mV (``make offset``),
       above the 0.25 mV of the margin plan (S1).
     - handled; offset budget open
   * - DR7
     - serious
     - Resistor heads break ratios over temperature and corners. Every resistor in a ratio is
       a combination of one unit geometry.
     - drift row at every corner, worst 26.9 ppm/C at sf, 2.4 V; at the crossings with the
       resistors against the transistors 8.9 and 14.3 ppm/C (doc/crossings.md). At codes 0
       and 31 the drift is 130 to 137 ppm/C, the slope error of an untrimmed code, which no
       row judges.
     - handled
   * - DR8
     - serious
     - trim_step and value at 2.4 and 3.6 V were taken at 3.0 V. The drift bench picks the
       code at 27 C and 3.0 V, then sweeps all codes again at the row's supply.
     - drift bench at tt: vref_v 1.19939, 1.19942, 1.19946 V and step_pct 0.26652, 0.26654,
       0.26655% at 2.4, 3.0 and 3.6 V, which differ as they must.
     - handled
   * - DR9
     - minor
     - At ss the 2.4 V crossing is the end of the ramp. The reference instant is computed as
       10 us x 2.4 / vdd.
     - ramp bench at ss: settle_us 5.55 us, with no crossing measure.
     - handled
   * - DR10
     - serious
     - PSRR sizing left out the feedback factor and the unsuppressed paths. The plan cascodes
       the PB mirrors. The first circuit has plain long-channel mirrors, and the second
       stage's source is mirrored from the PTAT bias.
     - psrr at every corner, worst of codes 0, 16 and 31: 80.4, 71.3, 66.6, 62.2, 80.3,
       66.0 dB (tt, ss, ff, sf, fs, ff_passives_high); the 80 dB of psrr_dc_margin is open
       (S2). The loop gain is 52.8 dB at tt (a0_db), so the op-amp's open-loop gain is near
       75 dB, under the 90 dB that the plan budgets (C6).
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
     - wake iq_ua at tt: 35.6 uA against 40. Loop at ff: pm_deg 58.4.
     - handled
   * - DR13
     - minor
     - The loop time constant at ss was budgeted too short.
     - loop at ss: crossover 435 kHz at code 16 (525 at tt), above the 160 kHz that a 1 us
       time constant needs. wake at ss: 7.32 us.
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
       startup_skew_minus): 1.1867 to 1.2196 V over the six corners. Since C1 the kick
       stops X1 at the second stage's threshold through a diode rather than at ground.
     - handled
   * - R2
     - A power-down of 1 us could leave the one-shot's capacitor charged, so BOOST would not
       fire at the next enable. An nfet empties the capacitor in a few nanoseconds while EN is
       low, so 1 us off is enough.
     - wake bench: on, off for 1 us, on again (row wake_short_off): 5.39, 7.42, 3.96, 5.45,
       6.13, 6.75 us, and boost2_us 2.70, 3.91, 1.98, 2.90, 3.48, 2.88 us at tt, ss, ff, sf,
       fs, ff_passives_high.
     - handled
   * - R3
     - The trim switches and the input pair load node B, and the lag of B behind A takes the
       phase margin below 55 deg (48.6 deg at tt in the first circuit). Lead capacitors from
       VBG to B and to A make each leg a compensated divider.
     - loop bench with the transistor trim switches in place, all 32 codes (row
       phase_margin): 58.4 to 72.4 deg, every lead capacitor in the core (M6). The planted fault no_lead_capacitor, which removed the capacitor at B, was
       caught at 17.3 deg (ff) while the core was a schematic; once the core is extracted a
       patch on its netlist changes nothing, so the planted circuit faults are in the op-amp
       (C1, S3).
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
     - rows wake_peak and ramp_peak (project, at most 1.26 V): 1.1988 to 1.2079 V over the
       six corners, at most 1.6 mV above the final values; wake_enable and wake_supply still
       met (8.54 us at ss and 6.55 us at ff_passives_high, the worst). The leg balance was
       sized again with the op-amp of S1 and S3 (A 1.6 pF, B 0.8 pF, lead 0.24 pF to B), the
       zero-state kick is three times stronger and X2 is emptied at power-down, so that the
       crossings hold too; the planted fault balance_cap_on_inn (the capacitor on B) no
       longer lifts wake_peak over its limit (1.242 V) and is caught by psrr_min instead
       (S8).
     - handled
   * - C2
     - serious
     - The pnp's beta is widest at sf and fs, which the plan did not cover. The lock adds sf
       and fs at 2.4 V, -40 C.
     - drift row at sf and fs: 26.9 and 18.8 ppm/C (worst supply), against 40. The base-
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
     - drift, loop, psrr and startup benches: v_r2a_mv 549.8 mV at tt, 427.2 at ss, 656.3 at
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
     - loop a0_db 52.1 to 53.0 dB (A_ol near 75 dB against the plan's 90); wake iq_ua 35.6 uA
       at tt, 47.7 at ff. The current rose by 1.7 uA with the 6 uA tail (C1) and by 0.5 uA
       with the trim's gate rail (S2). Both are stated in doc/datasheet.md.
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

Review of the signed-off circuit
--------------------------------

The circuit that signed off was reviewed by reading its netlists, datasheet and waveforms and
by short decks on a scratch copy (S1 to S8).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 10

   * - ID
     - Severity
     - Failing case and fix
     - Bench and run
     - State
   * - S1
     - serious
     - drift_matching was met by 2 ppm/°C (58.0 against 60), held by the op-amp's random
       offset (0.49 mV, 0.40 of it from the nfet mirror). The pair keeps 3600 µm² a device
       at W/L 36, so its gm rises and the mirror's share falls, and the mirror is four 30/10
       devices a side; the Miller capacitor grows to 1.15 pF (1.25 pF since M6).
       The budget of 0.25 mV is not reached: the pair alone gives 0.28 mV, and a larger pair
       couples more supply ripple into the legs than S3's balance holds (three attempts in
       doc/failures.md). The model now takes the op-amp's whole offset from its own Monte
       Carlo and draws the bias mirrors and the branch devices too.
     - drift_matching 37.6 ppm/°C (sample 25; each change to the list of devices reorders
       the draws). ``make offset``: 0.337 mV σ over 100 samples, none failing (0.426 mV for
       the old op-amp in the same deck). ``make matching`` (200 samples, 2026-12-26):
       median 13.1 ppm/°C, none over 40, worst 37.6 (before the offset work: 18.1, 16, two,
       82.5). ``make yield``: the worst of 50 draws at most 60 ppm/°C in
       99.0% of 200 sets, median 39.5 ppm/°C (the aim of 35 is missed).
     - open (offset above its budget; matching handled)
   * - S2
     - serious
     - DC supply rejection at 2.4 V was set by the trim switches' gates on VDD (54.7 dB at
       fs, code 0). The switches are native nfets driven from a rail VG (a PB copy into two
       pnp junctions) that does not follow the supply, and the psrr bench runs codes 0, 16
       and 31, each with a working window of its own.
     - psrr bench: codes 0 and 16 within 2 dB of code 31 at every corner. psrr_dc_margin
       (80 dB) is met at tt (80.4) and fs (80.3) and missed at ss (71.3), ff (66.6), sf
       (62.2) and ff_passives_high (66.0), and at the crossings ff_low_supply (63.1) and
       ss_passives_low (66.6), where the bias current's own 1.2 %/V reaches VREF
       through the piecewise branch and the op-amp's tail and second stage. Three attempts in
       doc/failures.md.
     - open (pending)
   * - S3
     - serious
     - Rejection fell from about 20 Hz: the pair's gate-to-body capacitance injects equal
       supply currents into legs of unequal impedance. A dummy of the pair's device at A
       gives both legs the same ripple at every corner; a MIM capacitor in its place did not
       track the corners, and the pair's body on TAIL broke the start-up.
     - row psrr_10k (at least 40 dB at 10 kHz, worst of three codes): 43.9 dB at ss, the
       worst, 49.3 at ff. Planted fault ripple_dummy_on_inn (the dummy on B): 16 to 21 dB,
       caught.
     - handled
   * - S4
     - serious
     - A supply dip with EN held high left VREF near zero for several µs (16.6 µs at ss) and
       overshot to 1.3 to 2.2 V after the 1.4 V and 2.0 V dips, because the fast charge fired
       only at EN's edge and the loop wound up against a supply that could not carry it. A
       supply monitor in sopar_start (a replica of the input pair at its density, gated by a
       pnp's V_EB) raises DIP, which holds VBG in the zero state and empties the timer; the
       bias start-up reads a copy of the cell's current (BK) as well as NBIAS, which keeps
       charge through a dip to 0 V; a rising edge of ZS (VBG low after BOOST has ended) fires
       one more fast charge. Six attempts are in doc/failures.md.
     - dip bench (twelve dips, 0 to 2.0 V, 3 and 30 µs, 1 and 0.1 µs returns, instants from
       the schedule): dip_settle 8.09 µs worst (ff_passives_high), dip_peak at the settled
       value at every corner (1.2078 V at sf), dip_spike 1.2430 V (fs, the feedthrough of the
       0.1 µs return). Planted fault dip_monitor_gate_on_vss, caught by dip_peak.
     - handled
   * - S5
     - minor
     - The wake-up spent its first microsecond in the bias start-up, and the slow tail at ss
       (M1) came from the kick, whose clamp diode the size of xm5 let xm5 mirror nearly the
       source's current, and from the loop's linear settling into the Miller
       capacitor. A stronger bias seed (xsk w=1 l=4) and a clamp diode four times xm5 win the
       time back; a fast charge timed by the core's state as a level gave a false DC balance
       and was replaced by the edge of ZS. Three attempts are in doc/failures.md.
     - wake_enable 4.76, 7.32, 3.89, 5.11, 5.98 and 6.54 µs (tt, ss, ff, sf, fs,
       ff_passives_high; 8.54 µs at ss before). wake_enable_stretch (3 µs) is missed at
       every corner and wake_supply_stretch is met at fs only (2.65 µs); both stay in
       signoff/pending as stretch rows.
     - handled (stretch rows missed)
   * - S6
     - minor
     - The output noise is the pnps' base-current flicker through R_B and was not explained.
       The noise bench prints the shares of Q1, Q2, QK, the replicas and R_B, found by their
       nets in the extracted core, and the pnps' flicker share; the datasheet names the path
       and the trade between R_B and noise.
     - noise bench at tt, code 31: 82.1 µV rms from 0.1 to 10 Hz; Q1 44.4%, Q2 54.6%, the
       pnp flicker generators 98.9%, R_B's own thermal noise 8e-5%, QK 3e-6%. The same bench
       with R_B halved (core schematic, scratch copy) gives 82.8 µV against 82.1.
     - handled
   * - S7
     - minor
     - The trim range is −3.9 % to +4.2 % against about ±4.5 %. It is not widened: ±4.5 % over
       31 steps needs a nominal step of 0.29 %, and mismatch already raises the largest step
       to 0.293 to 0.306 % (M3). The datasheet states what the range covers instead, and a project row
       bounds the room to its nearer end at every corner.
     - row trim_room (at least 1.8 %, 4 σ of the model's untrimmed spread and one step): 3.52
       % at sf to 4.01 % at fs. ``make yield``: the untrimmed output at code 16 has a σ of
       0.363 % over 10,000 draws, the kept codes run from 10 to 20 and no draw keeps code 0
       or 31.
     - handled (range not widened)
   * - S8
     - serious
     - Near the loop's crossover VREF carried two to three times the supply ripple (down to
       −9.3 dB). The rail VG and the dummy at A remove most of it, and the Miller capacitor
       of 1.25 pF keeps what is left below the supply's ripple.
     - row psrr_min (at least 0 dB from 1 Hz to 10 MHz, three codes): 5.21 dB at sf
       (0.63 MHz), the worst, 9.38 dB at ff_passives_high. Planted fault balance_cap_on_inn
       (xca on B): −1.45 dB at sf, caught.
     - handled

Review after the margins
------------------------

The circuit after the offset and supply-rejection work was reviewed by reading its netlists
and failure notes and by running ``.ci/run``, the wake-up at five corners, the psrr bench over
40 mismatch samples and a second draw of 200 matching samples (M1 to M5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 10

   * - ID
     - Failing case and fix
     - Bench and run
     - State
   * - M1
     - The wake-up at ss went from 6.11 to 8.54 µs after the op-amp was resized. Handled
       with S5: the kick's clamp diode is four times xm5 and the bias seed is stronger.
     - wake_enable 7.32 µs at ss, 6.54 µs at ff_passives_high, the slowest two.
     - handled
   * - M2
     - 80 dB of DC rejection at every corner is out of reach in this architecture: the bias
       current moves 1.2 %/V and ideal cascodes on every path gave 75 dB at tt. The row stays
       printed as unmet with its best figures, and its three records are in
       doc/failures.md; an ``out_of_reach`` entry in the locked limits is outside the
       project.
     - psrr_dc_margin 62.2 dB at sf, 80.4 dB at tt; the specification's 50 dB holds at every
       corner.
     - open (pending)
   * - M3
     - Over 200 mismatch samples the largest trim step nears 0.3 %, so a wider trim range
       would break trim_step. The range is kept (S7), and the datasheet gives the largest
       step of the 200 samples beside the nominal one. With the draws of the circuit before
       one sample exceeded 0.3 %, at the midscale step where the 16-unit segment meets the
       lower ones; the locked row judges the corners without mismatch and is met.
     - ``make matching``: largest step 0.293 % (sample 192, code 15 to 16); 0.294 % and
       0.306 % in the draws of two earlier circuits; 0.267 % nominal, 0.2692 % at
       sf, the worst corner.
     - open (pending, trim_step_mismatch)
   * - M4
     - Halving R_B did not change the noise, so S6 named the wrong path. The datasheet states
       that the pnps' base-current flicker acts through each junction and that R_B can be
       chosen for the curvature alone.
     - noise bench at tt, code 31: 82.1 µV rms from 0.1 to 10 Hz.
     - handled
   * - M5
     - Paragraphs of what was tried before stood beside the devices of sopar_opamp,
       sopar_trim and sopar_start. Each group of devices now has a label or one sentence with
       the action and its reason, and the history is in doc/failures.md.
     - reading the three netlists.
     - handled
   * - M6
     - The loop bench, cut at the op-amp's port with its lead capacitors inside, ran code 16
       only; with them outside, every code: 54.1° at ff, code 3. They joined the core's;
       Miller 1.25 pF, three-unit nulling resistor.
     - loop: 58.4° at ff.
     - handled

Review of the plan for the chopped mode
---------------------------------------

The plan's chopped mode was reviewed against the circuit as built, by reading and by short
scratch runs (Q1 to Q5). Q4, the cost of clocked transients, shaped the benches: one enable
transient, one supply ramp and one residual bench a corner, with the DC figures left to the
static phases (not built yet, in ``signoff/pending``). Figures are from ``signoff run
signoff/sopar.toml`` of 2026-12-26, with the chopped benches at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 10

   * - ID
     - Failing case and fix
     - Bench and run
     - State
   * - Q1
     - Chopping the large pair would put its 5.24 pF a device between A and B as 12 to
       48 kΩ. CHOP switches the large pair's tail off and uses a small pair of its own,
       80 µm² a device (about 0.12 pF), so its switched gate charge is about 1.8 MΩ at the
       fastest clock (2.28 MHz at ff), over ten times the legs' 49 kΩ. No row on VREF's
       difference between the modes was added: the chopped mode's static value differs from
       the plain mode's by the plain op-amp's own offset (chop_static_v 1.2058 V against
       1.2026 V at tt), and the shunt itself would show in the clocked residual.
     - chop_residual_vref (clocked average less the mean of the static phases) within
       ±0.6 mV at every corner and −40, 27 and 85 °C; chop_clock 1.34 to 2.28 MHz.
     - handled
   * - Q2
     - An output chopper at the Miller node would switch between X1 and X2. The chopped
       stage is a folded cascode: its output chopper sits at the cascode sources and a second
       one at the top sources' mid nodes, all low-impedance nodes of equal voltage, and the
       sinks' mirror takes its gate from the diode-side cascode drain, so both cascodes' drains
       sit near X1 (with the mirror at the top, the residual reached 161 µV at the input;
       doc/failures.md). The ripple loop's output chopper sits at the input of a Miller stage
       that holds it at its diode's voltage.
     - chop_residual_in within ±50 µV and chop_residual_vref within ±0.6 mV, every corner and
       −40, 27 and 85 °C; planted fault ripple_loop_phases_swapped (the ripple loop's output
       chopper with its phases swapped): chop_ripple 50 to 79 mV over the six corners, caught.
     - handled
   * - Q3
     - A static phase hides the running loop. There is no notch filter in the signal path:
       the offset is chopped out and the ripple loop cancels it at the folding nodes, so the
       loop has no sampled delay. Stability in the chopped mode is judged by a small step with
       the clock running (10 nA into leg B, about 4 mV at VREF), and the static-phase margin
       is printed.
     - chop_step at most 13 % at every corner; chop_static_phase_margin (clock stopped in
       phase 1).
     - handled
   * - Q5
     - A part trimmed in one mode and run in the other moves by the plain op-amp's offset
       times the loop's gain. CHOP is a strap like the trim pins, fixed before the trim, and
       the pin table and README say that a part is trimmed in the mode in which it runs.
     - pin table of the datasheet; the chopped mode's own trim and value (chop_value) are not
       built yet and stand in ``signoff/pending``.
     - handled
   * - Q6
     - At 3.6 V, 85 °C the chopped ramp settled in 10.7 to 13.1 µs, since the ripple loop's
       release kicked its integrator. The correction now refers to the integrator's level,
       reset while held.
     - chop_wake_supply_hot (7.92 µs worst); ``make chop-crossings``.
     - handled

