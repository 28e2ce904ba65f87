# Design failures

Each failure met while building the transistor-level circuit, with its cause and its fix. Up to
the section on the start-up transient, figures are from the schematic with estimated wire loads
and no layout; from there on the core is simulated from its extracted layout and the other
leaves from their netlists. Runs are `signoff sim signoff/sopar.toml BENCH --corner C` unless a
line says otherwise.

## Start-up node left floating: power-down current of 533 nA
- Seen: wake bench at tt, ioff_na = 533 against a limit of 100.
- Cause: the start-up node of the bias cell (SU) floated while EN was low, so the start-up
  device conducted partly through the whole power-down.
- Fix: SU is pulled to a rail while EN is low. ioff_na fell to 0.30 at tt.

## PB undershoot and slow bias at enable
- Seen: wake bench at tt, VREF settling held up after the boost ended while PB recovered
  from an undershoot at enable.
- Cause: the bias start-up device (xsk, w=1 l=2) pulled PB well past its working level, and
  the bias mirrors were 4/8 pfets whose gate capacitance slowed the cell's recovery.
- Fix: xsk became a weak w=0.42 l=20 device that only seeds the cell, and every PB mirror
  unit became a 2/4 pfet (a quarter of the gate area for the same 0.5 uA).

## Boost overshoot: wake settling of 12.9 us
- Seen: wake bench at tt, settle_us = 12.9 against a limit of 10.
- Cause: the boost multiplied the second stage's source by four (24 units plus 72) and the
  tail by three, with a 1 pF Miller capacitor; VBG overshot at the boost's release and the
  loop took several time constants to come back within 0.1%.
- Fix: the source is 48 units plus 24 while boosted (1.5 times), the tail 4 uA plus 2 uA,
  and the Miller capacitor 0.7 pF. settle_us fell to 4.1 at tt.

## Low loop gain from the core load
- Seen: loop bench at tt, a0_db near 53 dB, under the 90 dB of the plan's DR10 budget.
- Cause: the core legs and the divider (about 6 uA, a few hundred kOhm) load the second
  stage's output directly, so its gain is set by that load and not by its own output
  resistance.
- State: open. The psrr row is met at every corner (60.9 dB at ss, worst), so no row misses;
  the 90 dB budget line of the plan is not met and stays a note in the review table.

## Lag of B behind A: phase margin of 48.6 deg
- Seen: loop bench at tt, pm_deg = 48.6 against a limit of 55.
- Cause: the input pair and the trim switches put about 5.5 pF on B against about 35 kOhm;
  the feedback is B - A, which magnifies that lag at the crossover.
- Fix: lead capacitors from VBG to B and to A, so each leg is a compensated divider.
  pm_deg rose to 69.4 at tt (63.1 at ff, worst). Removing the one at B brought the margin to
  22 deg at tt; that was the planted circuit fault until the core was drawn, after which a
  patch on the core's netlist no longer changes what is simulated.

## Doublet of the X2 mirror
- Seen: wake bench, a slow tail in the settling after the loop had crossed its final value.
- Cause: the mirror load of two 30/20 nfets in series put a low pole at X2, which, with its
  zero, forms a slow pole-zero pair in the closed loop.
- Fix: two 15/10 nfets in series, a quarter of the gate area, which moves the pair up
  while gm_n/gm_p stays low.

## Start-up skew runs replaced the corner's threshold shift: false 1.67 V at ff
- Seen: startup bench at ff, vref_skewp_v = 1.67 V, while the nominal run gave 1.206 V.
- Cause: the skew runs set the input pair's delvto with `alter`, which replaced the process
  corner's own threshold shift of those devices instead of adding to it, so the skewed runs
  simulated a different process.
- Fix: the skew is added to the corner's delvto. The skewed runs now give 1.1942 and
  1.2187 V at ff.

## Supply ramp at ss trapped by the boost overshoot: ramp settling of 10.34 us
- Seen: ramp bench at ss, settle_us = 10.34 against a limit of 10.
- Cause: after the boost, B lagged A and the zero-state kick (xmk3, an nfet of w=0.42 l=20,
  weakened from w=2 l=1 so that it would never fight the first stage) could not hold the
  second-stage nfet off, so VBG sagged back toward the zero state before
  the legs carried their current.
- Fix: a stronger kick (w=1 l=4) pulls the first stage's output down harder than its full
  tail can lift it while OUT is below an nfet threshold; once OUT is up it is off.
  ramp settle_us at ss fell to 3.0; the startup skew runs at every corner stay within the
  trim window.

## VREF overshoot at enable and on the supply ramp (C1)
- Seen: wake bench, VREF peaks after EN rises at 1.68 V (tt), 2.24 V (ss), 1.92 V (ff),
  2.28 V (sf) and 2.24 V (fs), and 1.37 to 1.77 V after the 1 us power-down. On the 10 us
  supply ramp it reaches 1.35 to 1.44 V and then swings down to 0.12 to 0.40 V before it
  settles. Every settling row was met. Figures with the extracted core, the design as it
  stood at the start of this record; the five parameter trials recorded earlier (lead
  capacitors, a shorter boost source, a longer start-up device, a capacitor on PB) are not
  counted below.
- Causes, read from the node voltages of debug copies of the wake and ramp decks (VBG, PB,
  A, B, X1, KS, NBIAS, SU and the timer node saved) at each corner, and from a deck that
  steps VBG with the loop open and an AC impedance deck at A and B:
  1. At enable the bias start-up pulls PB 0.1 to 0.3 V past its working value for about
     1 us. The second stage's 72-unit source sees that undershoot and charges VBG at
     15 V/us at ff, several times its working current, before the first stage has control.
  2. While the pnps are off, A and B charge only through R2a and R2b. B carries 6.1 pF (the
     pair's gate, the on trim switches, the 1 pF lead capacitor) against 3.5 pF at A, so B
     lags A by up to 115 mV on the way up and the loop reads VBG as too low while it is
     already past its value. The capacitors from VBG to A and B are sized for the working
     state, where R1 makes B's node impedance three times A's, so no fixed pair of them
     balances both states.
  3. The boost's release steps the tail from 6 to 4 uA and the source from 36 to 24 uA;
     the first stage's balance moves and VREF overshoots a second time (1.34 V at ff).
  4. The zero-state kick pulls X1 to ground until VBG passes an nfet threshold. On a slow
     supply ramp the first stage and its mirror then need about 0.3 us to lift X1 back to
     the second stage's threshold, while the source, which needs less headroom than the
     input pair, keeps charging VBG.
- Attempts at the causes, each run at tt, ss, ff, sf and fs with the wake and ramp benches
  (peak of VREF after the first enable; peak on the ramp; wake settle_us):
  1. The source switched off by a series pfet until the bias start-up ends (SU low):
     2.42/2.25/2.29/2.27/2.28 V; ramp 1.51/1.62/1.21/1.50/1.76 V; 4.6/6.5/3.2/4.6/5.3 us.
     Worse: the source charges its drain while off and dumps it onto VBG when switched in.
     Not kept.
  2. The source's gate taken from PB through 1 MOhm against its own gate capacitance to
     VDD (PBF), so it never sees the bias cell's start-up undershoot:
     2.13/2.28/1.56/2.29/2.29 V; ramp 1.21/1.27/1.25/1.30/1.31 V; 4.5/6.2/3.2/4.5/5.1 us.
     The ff peak falls; the others do not, which pointed to cause 2. Kept.
  3. With 2, a 2.9 pF MIM capacitor from A to ground, so both leg nodes charge with the
     same R2*C while the pnps are off: 1.21/1.20/1.26/1.21/1.20 V; ramp
     1.21/1.22/1.25/1.25/1.23 V; 6.4/9.2/4.3/8.4/7.2 us. The first peak is gone, but the
     boost's release gives 1.35 V at ff after the 1 us power-down, and at ss the kick and
     the second stage trade VBG back and forth for 3 us (9.2 us, close to the 10 us row).
     The capacitor was kept at 2.1 pF (32 um square, the balance computed from the
     measured 3.5 and 6.1 pF); a 2.9 pF one over-balances at ss.
  4. With 2 and 3, the boost removed from the op-amp (tail and source no longer switched):
     1.21/1.20/1.27/1.23/1.28 V; ramp 1.25/1.26/1.27/1.25/1.29 V; 3.8/5.7/3.2/4.9/4.7 us.
     Settling improves at every corner, so the boost had been slowing the wake-up. Kept.
  5. A fast-charge path in sopar_start in place of the boost: while BOOST is high, two nfet
     followers lift A and B to a replica pnp's V_EB at an eighth of the working current
     density, so both legs conduct at once: 1.21/1.20/1.21/1.21/1.20 V, equal to the final
     values; ramp 1.24/1.26/1.27/1.25/1.29 V; 4.6/6.1/3.5/4.2/5.0 us. The wake peak is met
     at every corner; the ramp peak is not (cause 4). Kept.
  6. For cause 4, the source held off until the first stage conducts: a series switch
     driven by a mirror of M2's current (ramp 1.33/1.50/1.21/1.42/1.52 V, and the wake
     peaks return), PBF held at VDD until M2 or a replica of the input stack conducts (ramp
     up to 1.51 V, and a comparator level that let its inverter draw 61 uA at ff), a kick
     limited to a mirrored 0.5 uA (ramp peaks unchanged, ramp settling 18.5 us at ss), and
     X1 pulled up until the replica conducts (the replica's output level turned the pull-up
     on in the working state, 1.08 V at tt). None kept.
  7. A cascode on the source whose gate is A, the pair's own input, so the source conducts
     only once VDD gives the input pair its headroom: ramp 1.25/1.20/1.30/1.34/1.20 V. ss
     and fs are clean; at sf and ff the kick's hold on X1 still costs too long. Kept.
  8. The kick clamped through a diode the size of the second-stage nfet, so X1 stops at
     that nfet's threshold rather than at ground: ramp 1.25/1.20/1.30/1.21/1.20 V. Kept.
  9. The tail from 4 to 6 uA, so the first stage and its mirror take X1 back from the kick
     in time at ff: peaks equal to the final values at every corner, wake and ramp alike,
     settle 4.5/6.1/3.4/4.3/5.1 us, phase margin 62.5 deg at ff (worst), enabled current
     35.1 uA at tt. Kept; this is the circuit signed off.
- Removing any one part of the fix from the final circuit brings the peak back (same
  benches): no capacitor at A gives 1.45 V (ss), 1.51 V (sf) and 2.18 V on the ramp (fs);
  the source gate on PB directly gives 1.38 V (tt) and 1.64 V (ff); no fast-charge followers
  give 1.28 V (ff) and a ramp settling of 12.6 us (fs). The planted fault
  balance_cap_on_inn moves the capacitor from A to B and gives 1.35 to 2.27 V while the wake
  settling rows still pass (3.3 to 5.4 us).
- Final, `signoff run signoff/sopar.toml` of 2026-12-25, core extracted: wake_peak and
  ramp_peak 1.1997 to 1.2082 V over the six corners (the final values), wake_enable 3.40 to
  6.11 us, wake_supply 2.55 to 7.40 us. The 3 us stretch rows stay missed.

## Bias start-up held on at ff with the resistors high
- Seen: crossing ff_passives_high (ff, 3.6 V, 85 C, res and cap high), `make crossings`
  before the start-up work: BOOST never fell, the ramp settled in 11.0 us against 10, and
  psrr was 36.0 dB against 50.
- Cause: the bias start-up inverter is ratioed. Its pull-up xsup (w=0.42 l=20) outpulled
  xsun, which was the size of xmn1 and so sinks about the bias current at NBIAS's working
  value; NBIAS there is only 0.63 V, so SU sat at 1.0 V. SU then held the timer empty through
  xrsu, so BOOST stayed high, and xsk kept pulling PB, which cost the supply rejection.
- Fix: xsun is four times xmn1. At ff_passives_high, now a corner of the sign-off
  configuration: wake 5.64 us, ramp 7.40 us, psrr 69.1 dB.

## Mismatch drift close to its limit
- Seen: `signoff run signoff/sopar.toml` of 2026-12-25, drift_matching worst sample 58.0
  ppm/C against 60 (sample 21), with the core extracted. The same circuit with the core's
  schematic (`signoff sim signoff/sopar.toml drift --corner tt --schematic`) gives 50.3
  (sample 17); the first circuit gave 49.6 on the schematic. Mean and standard deviation of
  the 50 samples: 22.9 and 11.9 ppm/C extracted, 20.6 and 10.0 on the schematic.
- Tried: sixteen replica units in the fast-charge path instead of four (a thirty-second of
  the working density), so that the followers source less near the working value (0.1 to
  0.8 uA instead of 0.2 to 0.8) and the wake-up is 0.4 to 0.5 us shorter at every corner,
  with the peaks still at the final values. `make test` then gave drift_matching 63.0 ppm/C
  (sample 10) and SIGNOFF FAIL. The replica carries no current in the drift bench (BOOST is
  low at DC), so the working circuit is the same; the twelve added pnp instances change the
  order of the fixed-seed mismatch draws, and another set of 50 samples has a worse one.
  Not kept.
- Cause, as far as traced: the worst of 50 samples sits about three standard deviations
  above the mean, in the long tail of a skewed distribution, and the limit is there too;
  which sample set a netlist gets decides whether it reads 50, 58 or 63 ppm/C. The extracted netlist names each resistor unit as the kit's
  fixed-width res_high_po_1p41 device where the schematic uses res_high_po with w=1.41, and
  orders the devices differently; which of the two moves the figure has not been traced.
- Read since: the kit's res_high_po_1p41 is a wrapper that instantiates res_high_po with
  w=1.41, with the same mismatch, so the two sample sets differ only in the order of the draws.
- Model (`make yield`, 10,000 draws at tt, each trimmed at 27 C): mean 18.5 and standard
  deviation 9.9 ppm/C, against 22.9 and 11.9 for the 50 extracted samples and 20.6 and 10.0
  for the 50 schematic ones. The worst of 50 draws exceeds 60 ppm/C in 9.5% of sets (median
  47.8). Alone, the op-amp offset (0.49 mV, most of it from the nfet mirror referred to the
  input) gives a mean of 15.9 ppm/C; the pnp IS and XTI term 10.0, the knee voltage 9.5 and
  the piecewise mirrors 9.4, against 7.6 with no mismatch.
- State: met with the signed-off netlist. The model puts the chance that another order of
  the draws misses at about one in ten, and it draws fewer devices than the circuit has, so
  the chance is more likely higher. The margin must come from the op-amp's mirror, whose nfet
  stacks refer about 0.40 mV of the 0.49 mV to the input. Kept in signoff/pending as
  drift_matching_margin until the op-amp was resized (next sections); with the smaller
  offset the row reads 40.6 ppm/C, and the entry was removed.

## Model agreement
- Seen: model bench (`signoff sim signoff/sopar.toml model --corner tt`), first run:
  error_mv 0.639 against 0.5, the model 0.6 mV low at every temperature, with V_NB 0.6 mV
  low.
- Cause: the bench measured R_B on a second core whose VBG was tied to NB, so the divider's
  70 units sat in parallel with R_B's 4 and read 5% low.
- Fix: VBG and the legs of that core have their own source. error_mv 0.103.
- Seen next: 0.103 mV, with the model's branch current taken as half the knee transistor's
  collector current (from the knee's simulated V_EB) plus the current at -40 C. A branch
  whose mirror ratio was wrong would then not move the model at all (the knee's V_EB barely
  changes), so the model could not follow the circuit.
- Fix: the model takes the branch's simulated current and moves it only by mismatch of the
  knee and of the mirrors. error_mv 0.038 at tt; with the exponential beta law instead of the
  power law, 0.254.
- Also met: with ngspice's default reltol of 1e-3, a whole-circuit temperature sweep in 5 C
  steps landed 0.14 to 0.20 mV away from the same sweep in 1 C steps from -25 C upwards (an
  unconverged operating point); the model bench's decks run at reltol 1e-6. At the default of
  50 Newton steps one point of the op-amp's offset servo fell back to gmin stepping and gave
  VBG = -0.49 V at 81 C; the decks allow 500 steps, and the bench fails if the servo leaves
  VBG more than 1 mV from its target.

## Op-amp offset against the matching margin (S1)
- Seen: drift_matching 58.0 ppm/C against 60 (see above). The op-amp's random offset was
  0.49 mV at its input, 0.28 mV of it from the input pair (3600 um2 a device) and about
  0.40 mV from the nfet mirror (two 15/10 devices in series a side), referred to the input
  by gm_n/gm_p.
- Trade, from an offset deck of the op-amp alone (servo source on A, 210 kOhm load, 60
  fixed-seed samples at tt, 3.0 V, 27 C; the same deck gives 0.548 mV for the old op-amp)
  and the loop and wake benches at tt, ss and ff:
  1. Input pair 720/10 (7200 um2) and mirror four 30/10 a side: 0.229 mV. The phase margin
     fell to 40.3 deg at ff with the old compensation (65 to 82 deg with lead capacitors of
     0.6 and 0.25 pF), and VREF peaked at 1.47 V after enable at ff (1.37 V with lead
     capacitors): the mirror's X2 node took about 1 us to recover after the zero-state kick.
     The doubled gate-to-body capacitance also doubled the supply coupling into the legs that
     S3 must balance, and no balance held 40 dB at 10 kHz at every corner (36.0 to 51.6 dB).
     Not kept.
  2. Input pair 720/10 and a degenerated mirror (one nfet and 11 to 15 core units a side):
     0.26 to 0.28 mV. The units' drop put X2 0.30 to 0.34 V above X1 (xm5's gate), and the
     pair's output conductance turned that into 1.1 to 1.25 mV of systematic offset. Not
     kept.
  3. Input pair 720/10 alone: 0.364 mV, with the same supply-coupling problem as 1. Not kept.
  4. Kept: the pair keeps its 3600 um2 but at W/L 36 (360/10), nearer weak inversion, so its
     gm rises from 38 to about 50 uS and the mirror's share falls; the mirror is four 30/10
     devices a side, twice the length at the same overdrive. 0.3125 mV over 100 samples of
     the same deck, and 0.318 mV from `make offset` (0.426 mV there for the old op-amp). The
     X2 doublet moves to about 2 MHz, and the leg balance and a Miller capacitor of 1.15 pF
     (0.7 before) carry it: phase margin 68.4 deg at ff, the worst, and VREF at most 1.6 mV
     above its final value at enable, at the price of a slower wake-up (8.54 us at ss
     against 6.11).
- State: the pair alone gives 0.28 mV at 3600 um2, so 0.25 mV needs a larger pair, and with
  its body on VDD a larger pair means more supply coupling into the legs than the balance of
  S3 holds at every corner. The pair's body on its source removes that coupling but loads
  the tail with the pair's n-well at enable (see S3). The offset stays above 0.25 mV; its
  drift_matching reads 35.8 ppm/C (sample 29), and `make matching` finds none of 200
  samples over 60 ppm/C (worst 44.5).

## DC supply rejection at low supply (S2)
- Seen: psrr bench at codes 0, 16 and 31 (1 Hz to 10 MHz, pins following the supply): DC
  rejection 54.7 dB at fs and 56.9 at ss at code 0, because the segment switches' gates
  followed VDD and their R_on sits in leg B.
- Fix of the switch path: the trim inverters run from a rail VG (a PB unit into two stacked
  substrate pnp junctions, 1.0 V at 85 C to 1.5 V at -40 C) and the switches are native
  nfets, whose threshold suits a gate 0.43 to 0.72 V above the taps. Codes 0 and 16 now read
  at most 2 dB below code 31, where every switch is open. Tried before it, each with the
  six-corner psrr bench: VG as VBG plus one V_EB with g5v0d10v5 switches (R_on rose about
  17 times at fs, where the switch sat at its threshold, and code 0 moved from 1.1610 to
  1.1739 V); VG from an nfet diode on a pnp (the source left saturation at 2.4 V, -40 C and
  VG followed VDD at -21 dB); native switches with the inverters on VBG (the wake-up grew to
  9.4 to 11.8 us, since VBG starts from zero at each enable); VG precharged while EN is low
  (VREF peaked at 1.36 V); switches of half the width (no faster).
- Still seen: code 31 limits the DC rejection at 62.2 dB (sf), 66.0 (ff_passives_high),
  66.6 (ff) and 71.3 dB (ss), against 80. At ff the piecewise branch's current into NB moves
  13.5 nA per volt of supply (0.4 mV/V at NB through R_B); at ss and sf the op-amp's input
  offset moves 9 and 38 uV per volt (previous op-amp), with its tail and second-stage sources at 0.20 to 0.27
  V of headroom. Every PB-derived source moves with the supply, because the bias current
  itself moves 1.2 %/V (bias cell alone at ff, 3.5 to 3.7 V).
- Attempts on those paths, on scratch copies of the psrr deck at code 31:
  1. Longer devices (l=8 in place of l=4 for the bias cell's pfets, the branch's PB copies
     and the second stage's source; l=4 for the bias cell's nfets): the bias current still
     moved 1.24 %/V. These 5 V devices' output conductance does not fall with length. The
     branch's l=8 copies gained 4.5 dB at ff (71.8 dB); the source at l=8 slowed the
     wake-up at fs to 17.8 us. Not kept.
  2. Cascodes with ideal gate sources, as a diagnosis: on the bias cell's two mirrors and
     the branch's PB copies, ff rose from 66.7 to 84.3 dB and ss and sf stayed at 71 and 63;
     a cascode on the tail alone raised ss to 107 and sf to 95 dB but lowered ff to 64.8
     and tt to 73.4 dB; all three together gave tt 75.0, ss 92.4, ff 75.7 and sf 89.2 dB.
     The paths partly cancel each other today, so no one of them fixes every corner, and
     cascodes biased within 2.4 V would also have to keep the bias cell's start-up. Not
     built.
  3. Input pair's body on its source: tt 88.4 and fs 87.0 dB, sf 60.7 and ff 67.8 dB, and
     the start-up failures described under S3. Not kept.
- State: open in signoff/pending as psrr_dc_margin, best figures above; the locked psrr row
  (50 dB) is met at every corner (62.2 dB at sf).

## Supply rejection above 20 Hz (S3)
- Seen: 23 dB at 10 kHz at tt (code 16), falling 20 dB a decade from about 20 Hz. The input
  pair's gate-to-body capacitance (body on VDD, weak inversion) puts equal supply currents
  into A and B, whose impedances differ (about 14 against 35 kOhm), and the loop answers
  the difference at VBG. The switch gates on VDD added a second path into leg B (removed
  by the rail VG, above).
- Attempts:
  1. A MIM capacitor from VDD to A, sized so that the two leg ripples are equal: 55.6 dB at
     tt with 3.3 pF, but the worst corner and code stayed at 35.8 to 38.4 dB for 2.9 to
     3.3 pF, because the pair's capacitance follows the transistor corner and the MIM the
     capacitor corner. Not kept.
  2. The pair's body on its source (TAIL): at least 57.8 dB at 10 kHz at every corner and
     code, and 10 to 15 dB more DC rejection at tt and fs. At enable VREF peaked at 1.37 to
     2.0 V, and after the leg capacitors were balanced again (A 7.2 pF, lead 0.5 pF) the
     supply ramp still peaked at 1.28 V (tt) and 1.31 V (ff): the pair's n-well, about 3.5
     pF on TAIL, takes the 6 uA tail about 1 us to charge, and the second stage lifts VBG
     meanwhile. A stronger zero-state kick and the cascode's gate on B fixed fs but not tt
     and ff. Not kept.
  3. Kept: a dummy of the pair's own device (600/10, its channel on TAIL and no current) at A
     only, so that both legs see the same kind of coupling in the same ratio at every
     corner: 43.9 dB at 10 kHz at ss, the worst corner and code, 49.4 dB at ff. Its gate
     capacitance is part of A's balance at enable, which was sized again (see the crossings
     entry below).

## Amplification of supply ripple near the crossover (S8)
- Seen: the rejection from 1 Hz to 10 MHz fell to -6.8 to -9.3 dB at 0.6 to 1 MHz at codes 0
  and 16, and -0.8 to -2.0 dB at code 31: near the loop's crossover VREF carried two to three
  times the supply's ripple.
- Cause: the same leg coupling as S3 and the switch gates on VDD, seen just above the loop's
  crossover, where the loop no longer corrects it.
- Fix: the rail VG and the dummy at A remove most of it. With a 0.76 pF Miller capacitor the
  lowest rejection was still -1.27 dB at sf; a 1 pF capacitor at VBG did not help (-1.52 dB);
  a Miller capacitor of 1.15 pF, which brings the loop's crossover from 0.61 to 0.46 MHz at tt
  (0.37 to 0.55 MHz over the corners), gave at least 1.49 dB, and with the leg balance of
  the next entry at least 4.54 dB (sf, 0.63 MHz), the row psrr_min.

## Crossings after the op-amp was resized
- Seen: `make crossings` with the op-amp of the three entries above: at ss_passives_low the
  supply ramp took 13.0 us and VREF peaked at 1.286 V after the 1 us power-down; at
  ff_low_supply VREF peaked at 1.268 V after enable. The locked corners were all met.
- Causes, from the node voltages of scratch wake and ramp decks at both crossings:
  1. At 2.4 V and -40 C the pair at W/L 36 held X1 up against the zero-state kick (w=1), so
     on the ramp VBG crawled up from 0.3 V for 10 us with the kick on.
  2. During the 1 us power-down X1 is emptied but X2, the gate of the long mirror stacks,
     stays near 1 V; at the re-enable the mirror pulls X1 down, the second stage is off and
     the source lifts VBG past its value.
  3. At ff, 2.4 V, 85 C with low passives B leads A on the way up by 30 to 40 mV (the
     dummy's gate capacitance at A), and the first stage lifts X1 too late.
- Fix: the kick device xmk3 is w=3 (w=2 fixed the ramp too, with less margin), an nfet
  empties X2 while EN is low, and the leg capacitors were sized again over all eight corners
  with scratch wake and ramp decks: A 1.6 pF to VSS, B 0.8 pF, lead 0.24 pF to B and
  0.07 pF to A. At ff_low_supply the peak is 1.257 V, the thinnest margin of any row;
  larger A capacitance lowers it further but slows the wake-up at ss past 9 us.
- State: `make crossings` meets every row that binds there (current_on binds at tt alone),
  and psrr_dc_margin is missed there as at ss and ff.

## Supply dips with EN held high (S4)
- Seen: the dip bench (twelve dips to 0, 0.8, 1.4 and 2.0 V, EN tied to the supply) on the
  circuit of the previous entries: dip_settle 16.58 us at ss (0 V for 30 us, 0.1 us return),
  13.65 us at ss, 11.44 us at fs and 10.12 us at sf (0 V for 30 us); after the 1.4 V dips VREF
  peaked at 1.30 to 2.24 V at every corner but ff_passives_high, and after the 2.0 V dips at
  1.65 to 1.78 V at ss and sf.
- Causes, from the node voltages of a one-dip scratch deck:
  1. The fast charge fired only at EN's rising edge. With EN tied to the supply the timer kept
     its charge through a dip, so the core came back through the slow zero-state escape.
  2. Below the first stage's headroom (2.0 V at ss and sf, 1.4 V elsewhere) the loop wound X1
     down to 0.12 V (1.05 V in the working state) while the second stage's source still lifted
     VBG. At the return the source lifted VBG at its full current before the first stage took
     X1 back: VBG reached 1.87 V at ss.
  3. After a dip to 0 V, NBIAS kept 0.6 to 0.7 V through the drain junctions of the collapsed
     well, so the bias start-up read the cell as running and PB took 2.5 to 6 us to restart.
  4. At tt a 1 us fall to 2.0 V collapses the core without starving the first stage (the fall
     drags A down more than B), and after a 3 us hold the zero-state escape was still under
     way when the supply returned: 1.48 V.
- Attempts, each run with the dip bench at the six corners:
  1. The timer held empty while VBG is below an nfet threshold (ZS, a level): the 1.4 V peaks
     gone at tt, ss and sf, but 1.71 V at ff, 1.56 V at fs, 1.68 V at ff_passives_high,
     1.80 to 1.85 V after the 2.0 V dips at ss and sf, and 11.6 and 12.3 us at ss. Not kept.
  2. A low clamp on X1, a follower from a diode stack at xm5's threshold: VBG reached 1.38 V
     at ss after the 2.0 V dip (from 1.87 V). The clamp must sit about 150 mV below X1's working level to
     inject no offset, and X1 then still had 0.3 V to climb. Not kept.
  3. A starvation hold in the op-amp read from X2, the mirror's diode side: every peak was
     caught, but it read B above A on the way up as starvation and collapsed VBG twice during
     the wake-up (12.4 us at ss). Not kept.
  4. A replica of the input pair at its current density, from a tail unit and gated by a pnp's
     V_EB, that turns xm5 fully on and the kick off while the supply is too low: every peak at
     its settled value outside the return windows; 10.96 and 11.87 us at ss for the 0 V dips.
     Kept, moved into the start-up block as the monitor DIP.
  5. The bias start-up reading BK, a PB copy into 1.9 MOhm, instead of NBIAS: 7.90 us at ss.
     The drift sweep over 50 samples then found false DC points (drift_matching read
     11563 ppm/C, sample 35): BK sat at 0.75 V at -40 C, on the start-up inverter's threshold,
     and with the timer held by ZS the followers stayed on, which gives the boosted core a
     false balance near VBG = 0.8 V with B above A. BK now carries twice the current, SU is
     NAND(NBIAS, BK), so the normal wake-up is timed as before, and ZS re-arms the timer only
     at its rising edge after BOOST has ended, through a capacitor, never as a level.
  6. The monitor powering the core down through ENB instead of DIP: every wake-up slowed (tt
     9.9 us), because the monitor read starvation for 0.2 us while the bias started, and at the
     release the source, its gate already biased, lifted VREF to 1.29 V at fs. Replaced by DIP
     to the op-amp, with the monitor held quiet while the bias start-up runs.
- Final, `signoff run signoff/sopar.toml` of 2026-12-25, core extracted: dip_settle 5.05 to
  8.09 us (ff_passives_high, 0.8 V for 30 us with a 0.1 us return), dip_peak at the settled
  value at every corner (1.2078 V at sf the highest), dip_spike 1.2430 V (fs, the 0.1 us return
  from 2.0 V). The planted fault dip_monitor_gate_on_vss (the replica's gate on VSS) brings
  the peaks after the 1.4 V dips back, and dip_peak catches it.

## Wake-up time (S5)
- Seen: wake_enable 8.54 us at ss, 6.11 us before the op-amp was resized for its offset; at
  ss VREF read 0.03, 0.86, 1.11 and 1.198 V at 2, 4, 6 and 8 us after EN. The 3 us stretch
  rows were missed at every corner but one.
- Causes, from the ss wake-up with the start-up and op-amp nodes saved:
  1. The bias start-up takes 1.0 to 1.6 us. Its seed device xsk (w=0.42 l=20) was made weak
     against PB's undershoot at enable, which PBF now keeps from the output source.
  2. The kick's clamp diode was the size of xm5, so xm5 mirrored the whole kick current, close
     to the source's 24 uA at ss, and VBG crawled while the kick was on.
  3. The boosted climb passes a region near VBG = 0.6 to 0.9 V where B runs above A, and VBG
     falls back once (about 1 us).
  4. The last 0.3 V is the loop's linear settling: about 5 mV across the input pair, 0.3 uA
     into the 1.15 pF Miller capacitor, 0.25 V/us.
- Attempts (wake_enable at tt, ss, ff, sf, fs and ff_passives_high, in us):
  1. The fast charge timed by the core's state, its timer held while VBG is in the zero
     state: 7.30/12.43/6.37/8.46/7.88/9.58 with the X2 hold of the dip entry, and
     7.29/9.11/5.86/6.76/7.80/8.79 with the replica; it also made the DC false point of the
     dip entry. Not kept; the core's state now re-arms the timer only at an edge.
  2. The kick's clamp diode four times xm5 (w=54), so xm5 mirrors a quarter of the kick's
     current: 5.89/7.79/4.41/6.01/6.41/7.28 against 5.94/8.41/4.51/6.45/7.31/7.33. Kept.
  3. A stronger seed device xsk, with 2: w=1 l=10 gave 5.22/7.37/4.32/5.17/5.85/6.42, w=2 l=4
     4.63/7.08/3.51/5.07/5.67/6.32, and w=4 l=2 a peak of 1.519 V at ff_passives_high. Kept at
     w=1 l=4, a step short of w=2 l=4: 4.66/7.19/3.84/4.96/5.75/6.40.
- State: wake_enable is 7.19 us at ss (8.54 before), and the stretch rows stay missed at every
  corner but wake_supply_stretch at fs (2.54 us). What is left at ss is mostly cause 4, which a
  smaller Miller capacitor would shorten at the cost of psrr_min (0.76 pF gave -1.27 dB at sf,
  see S8); not tried again here.

## Chopped mode: the first stage and its ripple loop
- Seen, with a stand-in clock (ideal pulses through 1 kOhm) at tt, ss and ff, in a block-level
  scratch deck:
  1. A first ripple loop that sensed F1 - F2 with a plain 5-transistor stage and chopped its
     output at the integrator node: with the chopped pair skewed by 4 mV (about 3 sigma) the
     ripple stayed at 1.1 to 3.5 mV. The integrator node sat 30 mV from the stage's diode
     node, and the output chopper's node capacitance, switched between them at 2 MHz, leaked
     the integrator: the loop's gain was about 70 instead of several hundred. Fix: a Miller
     stage (xg, xci) holds the chopped output at the diode's level; the skewed ripple fell to
     0.20 to 0.26 mV, the same as without the skew.
  2. The ripple loop's integrator, referred to the filtered node DF, followed DF's slow
     settling (8 us); referred to VSS and held at D's level until its release it settles in
     about 5 us.
  3. Released at enable, the loop wound up while the main loop slewed (130 mV at its output)
     and shifted VREF by 4 mV for tens of us. Fix: the hold-off timer (TD), which ties the
     loop's nodes to D for about 5 us after enable (tt), so it starts from no correction once
     the main loop has settled.
  4. Residual of the clocked output against the static phases: 104 uV at the input and
     -1.4 mV at VREF at ff, 161 uV and -2.1 mV at ff_passives_high. It did not depend on the
     switches (ideal switches gave the same) but on the clock frequency (20, 107 and 225 uV
     at 1, 2 and 4 MHz): the cascodes' drains sat at H (the top mirror's diode, VDD - 1.4 V)
     and at X1 (1.0 V), so F1 and F2 moved by about 1.5 mV at each swap. Fix: the mirror
     moved to the folding sinks, whose gate is the diode-side cascode's drain H, so H sits
     near X1 and the top devices are plain sources; the residual fell to -28 to +1 uV at the
     input and at most 0.36 mV at VREF (chop_residual, every corner, -40, 27 and 85 C), and to
     -2.4 to +2.8 uV and -0.034 to +0.044 mV on the final circuit (CI run).
  5. A floating TAIL of the large pair in the chopped mode charged during the supply ramp and
     leaked into X1 for tens of us (chop_wake_supply 10.3 to 16.4 us). Fix: xcxt holds TAIL at
     VSS in the chopped mode; 5.6 to 7.7 us at five corners.
- Known from a run that was not repeated on the final circuit: with the top sources skewed by
  1 sigma (4 mV), the ripple was 1.1 to 1.3 mV at tt and ff. The ripple loop senses only the
  F-side offset, so it does not remove the top sources' mismatch; not addressed.

## Chopper clock
- Seen: a first relaxation oscillator with a single ramp, a one-shot and a transmission-gate
  toggle drew 3.4 uA at tt and double-toggled: charge coupled into the latch's small storage
  nodes at each clock edge. A NAND master-slave fixed the toggle, but the frequency still
  moved with ngspice's step: 3.3, 2.4 and 2.2 MHz at ff for 10 ns, 4 ns and 1 ns steps.
- Fix: two ramps, one a phase, each with its own comparator and each emptied by the other
  phase's output, so every comparator holds its latch input until the phase has changed;
  1.36 uA at tt once its bias copies took their gate from a switched rail (PBK) instead of a
  switched source, which had let 0.33 uA flow with CHOP low. The chopped benches run with `.options trtol=1`, which gives the 1 ns step's
  figures at 10 ns steps (2.30 against 2.23 MHz at ff, 1.322 against 1.319 MHz at
  ff_passives_high) in about 50 s a run.

## Chopped wake-up at ff_passives_high
- Seen: chop_wake_supply 12.94 us at ff_passives_high, met at the other five corners (5.6 to
  7.7 us). VREF climbs with the supply until about 13 us as in the plain mode, but the ripple
  loop is released at about 6.3 us, during the climb, winds up, and VREF wanders by +-1.5 mV
  until about 19.6 us. With the loop held, the same ramp settles at about 13.5 us (6.9 us
  after the 2.4 V crossing).
- Attempts (chop_wake_supply and chop_wake at ff_passives_high):
  1. A longer hold-off (14 x 14 um instead of 10 x 10 um timing capacitor): 13.8 us, and
     chop_wake from EN grew to 11.1 us at ss. Not kept.
  2. A faster sense filter at F1 and F2 (6 x 6 um instead of 11 x 11 um): 12.88 us. Kept.
  3. A slower ripple loop (integrator 56 x 56 um instead of 40 x 40 um): 15.9 us, and chop_wake
     10.9 us at ff. Not kept.
  4. The RC filter between the integrator and the correction pair removed, which took phase
     from the ripple loop: 9.24 us, but chop_wake from EN 10.67 us at the same corner (the
     loop still rang at its release); with it, a hold-off of 12 x 12 um: 9.26 us and 7.13 us.
     Kept.
- State: met at every corner with the bench's 10 ns steps at code 16, which read the ramp
  early; the next section has the miss that 1 ns steps showed, its cause and its fix.

## Chopped wake-up at 3.6 V and 85 C
- Seen: the chopped supply ramp at the kept code (15 at tt, ss, ff_passives_high, 16 at fs)
  with 1 ns steps settled 11.03 us after the 2.4 V crossing at tt, 3.6 V, 85 C, 13.11 us at
  ss and 10.72 us at fs at the same supply and temperature, and 12.72 us at ff_passives_high
  (chop_ramp_old in scratch runs: the present deck on the op-amp before the fix). The bench
  had run code 16 with 10 ns steps, which read 9.26 us at ff_passives_high where 1 ns and
  0.5 ns agreed on 12.0 us, and had not been run at these crossings.
- Cause, from the ramp at tt, 3.6 V, 85 C with the op-amp's nodes saved (scratch deck, HOLD
  driven by a source):
  1. While the supply rises at 0.36 V/us, VBG sits 50 to 60 mV below its value in both
     modes, and the main loop recovers in about 3 us once the ramp ends at 10 us. With the
     ripple loop held throughout, the ramp settled 7.14 us after the crossing.
  2. Held until 12 or 14 us, when the main loop had settled, the release still moved VREF by
     up to 3.4 mV, and the ramp settled at 12.20 and 14.18 us. The hold tied O, Q and DF to D,
     but the integrator's input O rests at xg's own gate voltage, 7 mV below D there. At the
     release O and Q fell by 7.5 mV, D and its filtered copy DF rose by 8 mV, and the loop,
     whose correction reference DF followed D as D moved with the sensed signal, rang with a
     period of about 8 us.
- Attempts (chop_wake_supply at tt, 3.6 V, 85 C):
  1. A later release, HOLD held until 12 or 14 us (the direction of attempt 1 of the previous
     section): 12.20 and 14.18 us, since the release still kicked the loop. Not kept.
  2. The correction pair's reference taken from O through the same filter (OF), and the
     hold-off resetting the integrator (Q tied to O) and tying OF to O, so the held state is
     the loop's own zero: 6.89 us (held throughout: 7.14 us), and a release at 12 us moves
     VREF by at most 1.3 mV instead of 3.4 mV. No device or current added, one switch fewer.
     Kept.
- Runs on the fixed circuit:
  1. `make chop-crossings` of 2026-12-26 (48 runs, 14 min 44 s with JOBS=8): chop_wake 3.67
     to 7.39 us and chop_wake_supply 2.84 to 7.91 us at every corner crossed with 2.4 and
     3.6 V and -40 and 85 C. Before the fix, 10.72 to 13.11 us at four of them.
  2. Time step, chop_ramp at the four slowest crossings (ff_passives_high at 3.6 V, -40 and
     85 C; ss and tt at 3.6 V, 85 C): 0.5 ns and 2 ns move the settling by at most 0.03%
     from 1 ns. The chop bench keeps 10 ns steps: over the 25 conditions its chop_wake is
     within 0.27 us of 1 ns steps (5%, sf at 3.6 V, 85 C), 14 of them longer.
  3. Eight fixed-seed mismatch samples of the chop bench at tt with 1 ns steps, against the
     op-amp before the fix: chop_wake 5.67 to 7.87 us against 5.82 to 12.40 us in the six
     samples that settle, ripple 0.12 to 2.89 mV against 0.15 to 2.91 mV; samples 4 and 7
     carry 2.3 and 2.9 mV of ripple and leave the 0.1% band to the end in both. The ripple
     loop does not read the top sources' mismatch (first section on the chopped mode).
  4. `signoff run signoff/sopar.toml` of 2026-12-26: chop_wake_supply 4.25 to 7.87 us,
     chop_wake_supply_hot 6.89, 7.87 and 6.97 us at tt, ss and fs, chop_wake 4.52 to 7.17 us,
     every row met but psrr_dc_margin (pending), and the plain mode's figures as before but
     drift_matching, 35.8 ppm/C (sample 25) against 32.3, since the switch taken out reorders
     the fixed-seed draws.
- Found at the crossings and not mended: at 2.4 V and 85 C the chopped enable overshoots to
  1.28 to 1.49 V at tt, ss, ff and fs, above 1.26 V from 0.4 to 0.8 us after EN, on the
  op-amp before the fix as well; the plain mode stays at or below 1.207 V there. In
  `signoff/pending` (chop_peak_low_supply_hot).

## Phase margin with every code and the op-amp's lead capacitors in the loop
- Seen: the loop bench opened the loop at the op-amp's OUT port and ran code 16 alone, and read
  68.3 deg at ff, the worst corner. The op-amp held a lead capacitor pair of its own (11 x 11
  um from OUT to INN, 6 x 6 um from OUT to INP) beside the core's pair from VBG to B and A, and
  the port cut left it closed inside the amplifier. With that pair on the feedback side of the
  cut and all 32 codes, ff read 54.1 deg at code 3, every odd code at ff 54.1 to 56.4 deg, and
  tt 60.3 deg. In runs not repeated here, 16 fixed-seed mismatch samples at ff at their own
  kept codes gave 54.5 deg at worst, and a 2 uA step into VBG at ff rang, where the other
  corners did not.
- Cause: the op-amp's pair had been sized on the port cut, where it looked like lead. In the
  loop it raises the loop gain above the crossover (code 16 at tt: 460 to 559 kHz) and takes
  phase; lead into A, the non-inverting input, takes phase at any size. Codes with TRIM0 set
  cross over higher than their even neighbours and have 1 to 3.5 deg less margin, so code 16
  alone never showed the worst code.
- Fix of the bench: the op-amp's pair moved into the core's, merged by area (B 25 um, A 9.5 um,
  drawn), so the port cut has every path from the output to A and B on the feedback side, and
  the loop and chop_loop benches run every code.
- Trials, loop bench at codes 3, 7, 15 and 16 with the core extracted (worst deg at ff / tt):
  both shares of the op-amp's pair left out 53.0 / 60.1; A's share left out 54.9 / 61.0; B's
  share larger, 14 or 17 um, 54.7 and 53.7 at ff with the crossover up 7 to 16%; the Miller
  capacitor 26 um 58.9 / 65.4 with the crossover down 12% at ff; the nulling resistor at three
  units 55.9 / 62.4.
- Attempts on the whole circuit, each judged against the sign-off run before and the listed
  misses (wake_enable_stretch, wake_supply_stretch, chop_ripple_aim):
  1. A's share left out and the nulling resistor at four units (signoff run, every row met):
     58.5 deg at ff, but chop_ripple at sf, where chop_ripple_aim is met, rose from 0.111 to
     0.123 mV (+11%) and at ff_passives_high from 0.221 to 0.249 mV, and wake_supply at sf from
     3.27 to 3.73 us. Not kept.
  2. A's share kept and the nulling resistor at four units (loop bench 57.7 / 64.4; chop and
     ramp benches at sf and ff_passives_high): chop_ripple 0.129 mV at sf. Not kept.
  3. A's share kept, the nulling resistor at three units and the Miller capacitor 25 um (1.25
     pF, from 1.15): 58.4 deg at ff, 65.1 at tt, the crossover 6% lower. Kept.
- Runs on the kept circuit, 2026-12-26, core extracted: signoff run signoff/sopar.toml, every row
  met but psrr_dc_margin (as before); phase_margin 58.4 (ff) to 72.4 deg (ss), lowest at code 3
  everywhere; wake_enable 7.32 us at ss (7.21 before), wake_supply 6.50 us at ff_passives_high
  (6.36), at sf 3.60 us (3.27); chop_ripple 0.118 mV at sf (0.111) and at most 0.266 mV
  elsewhere (0.271); chop_step at most 0.81% (2.24). The loop at the crossings ff_low_supply,
  ss_passives_low and ff_passives_high reads 58.6, 62.7 and 67.5 deg. make matching: median
  13.1 ppm/C, worst 37.6, largest trim step 0.293%. make chop-crossings: chop_wake at most
  7.65 us and chop_wake_supply at most 8.20 us in the 48 runs (7.39 and 7.91 before).
- The model bench's whole-circuit sweep then missed model_agreement (5.8 mV): at 20 Newton
  steps a gmin step, six of its cold-started points fell back to a transient operating point
  and read low. It now takes 500, as its other sweeps do (0.041 mV). With the planted knee
  fault, the bench's op-amp offset sweep then gave no value: one point, started with a plain
  Newton attempt, fell back to a transient operating point 36 mV off the servo's target. Its
  points now start as the whole circuit's do, and the fault reads 28.5 ppm/C again.

## Sign-off run time with the chopped mode
- Seen: `.ci/run` took 23 min 30 s to 25 min 5 s once the chopped mode was in, against the
  15 min asked. Of sopar's 7 900 CPU-seconds the drift bench took 5 400 (69 runs of 60 to
  100 s) and the model bench 226 s (most of it the whole circuit's temperature sweep); the
  five planted faults then ran for 5.5 min, their six corners two at a time (signoff gives
  each fault its share of the cores).
- Cause: with the HSPICE compatibility that signoff sets for this kit, ngspice solves every
  point of a DC sweep from a cold start, not from the point before (a resistor and a diode
  took 8 Newton steps a point, as many as their first operating point; 2.6 without that
  compatibility). A cold start of this circuit fails its plain Newton attempt and goes
  through gmin stepping: about 500 steps a point, and the idle chopped stage and clock made
  each step about twice as dear. The compatibility cannot be left out: the kit's models
  need it.
- Attempts, measured on the drift deck at tt (80 s a run before):
  1. Solver options only: KLU, no plain Newton attempt before the gmin stepping and a gmin
     step of 3 (`.options klu noopiter gminfactor=3`): 40 s, every output of the 69 runs
     within 8 nV. Classic gmin stepping (`gminsteps=10`) ended at VREF = 1.71 V; KLU at the
     model bench's tolerance of 1e-6 ended its sweep from 13 C up 1.8 mV off; no plain Newton
     attempt alone, at that tolerance, 0.97 mV off. Not kept for the drift deck.
  2. Looking for the element that stops a point converging from the one before (on the
     wrong premise that ngspice tried that first): nodesets from the 27 C operating point
     (its operating point in 55 steps instead of 650, but not at -40 C), a 100 MOhm shunt at
     every node, a looser tolerance; the start cell alone solved each point without gmin
     stepping once its supply comparator's output SU was held by a source at its own 5.8 mV,
     and the op-amp alone once its zero-state kick (xmk3) or the mode pull-downs' gate (CHP)
     were tied, but the whole circuit did not. Nothing changed in the cells.
  3. Kept: an event-driven element in the drift deck (an A/D bridge on VDD that loads
     nothing), with which ngspice starts each point from the one before, at a tolerance of
     1e-5: 6 to 8 s a run, and all 126 drift, value, trim_step and trim_room figures of the
     69 runs within 0.003 ppm/C and 1 uV of the cold start (which agrees with the model
     bench's sweep at a tolerance of 1e-6 within 2 nV at tt). At the default tolerance the
     same start read 7.09 instead of 7.72 ppm/C at tt, and at 1e-6 some points went to a
     false state. At 3.0 V the deck no longer sweeps the codes twice; each of its tables now
     carries the supply it was swept at, and measure.py fails a table swept at another supply
     than the one it stands for (3.0 V for the code choice, the run's for the rest). The
     model bench keeps the cold start at its tolerance, with option 1 less KLU and an
     iteration limit (itl2) of 20 instead of 500: 114 s instead of 226, every number it
     writes within 2 nV.
  4. Not kept either: KLU in the clocked benches and the dip bench, 15 to 28% faster, but it
     moved the chopped figures within their numerical scatter (chop_wake at sf 5.88 to 6.33
     us, chop_step at ff 0.34 to 0.87 %), which would have left the documented figures behind
     for little time; and `signoff run -j 32`, which ran the faults' corners in one wave but
     did a third less work a second on this machine's 8 cores (34 drift runs: 239 s at -j 32,
     180 s at -j 8).
- State: `.ci/run` on a fresh clone took 13 min 9 s to 14 min 5 s in three runs: sopar's
  rows 402 to 430 s, its five faults 328 to 365 s (still two corners at a time, 100 to 126 s
  a corner for the dip and chop faults), every row as before. `make matching` (200 samples)
  took 2 min 30 s with JOBS=8, every sample with its drift (worst 42.0 ppm/C).
