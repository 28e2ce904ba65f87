# Design failures

Each failure met while building the first transistor-level circuit, with its cause and its fix.
All figures are from the schematic (estimated wire loads, no layout), run with
`signoff sim signoff/sopar.toml BENCH --corner C` unless a line says otherwise.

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
  pm_deg rose to 69.4 at tt (63.1 at ff, worst). The planted fault no_lead_capacitor removes
  the one at B and brings the margin to 22 deg at tt.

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

## Open: VREF overshoot at enable and on the supply ramp
- Seen: wake bench (`signoff run`, schematic), VREF peaks after EN rises at 1.69 V (tt),
  2.24 V (ss) and 1.93 V (ff), 0.5 to 1.6 us after the edge, before it settles within 0.1%
  in 3.9 to 5.9 us. After the 1 us power-down the peaks are 1.37, 1.65 and 1.60 V. The ramp
  bench peaks at 1.37 to 1.44 V. No row of the specification bounds the peak, and every
  settling row is met.
- Cause: two effects, read from the node voltages of the wake bench at ss and ff. At enable
  the bias start-up pulls PB below its final value (2.19 V against 2.46 V at ff) while
  NBIAS, which carries the gates of the whole bias cell, charges slowly, so the second
  stage's source briefly gives several times its current. Then the leg nodes lag VBG: E2
  carries sixteen pnp units and B the trim switches, so B stays below A (by 135 mV at ss)
  while VBG is already above its final value, and the loop keeps driving VBG up.
- Tried, each at tt, ss and ff on the wake bench (peak of the first enable, settle_us):
  - lead capacitor at B of 2 pF instead of 1 pF: 1.59/1.74/1.85 V, 6.7/8.9/5.0 us;
  - an added 1 pF lead capacitor from VBG to E2: 1.63/1.92/1.86 V, 5.4/7.1/4.0 us;
  - boost part of the source halved (12 units): 1.61/2.26/1.85 V, 4.5/6.2/3.3 us;
  - bias start-up device three times longer (three in series): 1.43/2.04/1.58 V,
    5.5/8.4/4.9 us;
  - 1 pF from PB to VDD: 1.64/2.20/1.87 V, 4.8/6.8/3.7 us.
  None removes the overshoot, and most slow the settling, so none was kept. The overshoot
  stays open and on the pending list.
