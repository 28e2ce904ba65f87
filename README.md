# SOPAR

SOPAR is a 1.200 V curvature-compensated bandgap reference on SKY130, at transistor level, for
the battery domain of a low-power radio SoC. It runs from 2.4 to 3.6 V on g5v0d10v5 devices, is
trimmed once at 27 °C by a 5-bit code on pins, and is powered down between radio bursts. After
enable it settles to within 0.1% in under 10 µs while driving a 3 pF load. The trim's segment
switches are the one exception to the device family: they are native nfets (nfet_03v3_nvt)
whose terminals never exceed 1.5 V, because no g5v0d10v5 switch can be turned on at −40 °C from
a gate rail below a 2.4 V supply.

The core is a voltage-mode cell with substrate pnp devices (1:8, as two and sixteen units). The
base currents flow through a shared base resistor R_B, which adds an exponential β(T) term, and a
piecewise branch driven from a PTAT node lifts the hot end. A two-stage Miller op-amp with a PMOS
input pair closes the loop. Its pair and long nfet mirror stacks are sized for a random offset
of 0.31 mV, and a dummy of the pair's device at A gives both legs the same supply coupling, so
the rejection holds above the loop's bandwidth. The trim changes R2b alone, so one code sets
both value and slope; its switches take their gate drive from a rail derived from the bias, so
their on-resistance does not follow the supply.
A strap pin, CHOP, selects a second mode for the op-amp's offset and flicker noise: the large
pair is switched off, a small PMOS pair drives the second stage through a folded cascode with
choppers at its inputs and at low-impedance nodes of equal voltage, and a ripple loop senses
the chopped stage's offset where it is still DC and cancels it, so without mismatch VREF
carries a ripple of 0.12 to 0.27 mV at the clock's 1.3 to 2.3 MHz. With CHOP low the clock is
stopped and the chopped stage draws no current.
The core (pnp array, ratio resistors and lead capacitors) is drawn in Magic and simulated from
its extraction; the other blocks are SPICE netlists.

At enable, a one-shot BOOST (the fast-charge path) lets two nfet followers lift the leg nodes A
and B to a replica pnp's V_EB, so both legs conduct at once instead of charging through R2a and
R2b. VREF rises to its value without overshoot at every corner after a power-down of at least
100 ns: its highest value after enable and on a 10 µs supply ramp is at most 1.7 mV above its
final value (ramp_peak at ff; rows wake_peak and ramp_peak). BOOST fires once at each rising
edge of EN; its timing capacitor is emptied by an nfet while EN is low, so a power-down of 1 µs
re-arms it (row wake_short_off), and so did one of 100 ns, the shortest time that EN may stay
low (`make datasheet-runs`): power-downs of 10 and 30 ns at ff_passives_high were seen to drive
VREF far above its value before it settled.
With EN tied to VDD on a slow supply ramp, the timer is held until the bias cell runs.
A supply dip below the operating range with EN held high is handled as a new wake-up: a
supply monitor (a replica of the op-amp's input pair) raises DIP, which holds VBG in the zero
state while the supply cannot carry the first stage, and the fast charge fires again when the
supply or the bias cell returns, or when VBG collapses. VREF then settles within 7.8 µs of the
supply's return without overshoot (rows dip_settle, dip_peak and dip_spike).

## Block diagram

```
                VDD
                 |
   EN ---->[ sopar_start ]--PB (PTAT bias)-------------+------------------+
              | bias cell and its start-up              |                  |
              | pull-downs while EN is low              |                  |
              | BOOST one-shot: fast charge of A, B     |                  |
              | supply monitor --DIP-->--------+        v                  v
              |                                |  [ sopar_opamp ]    [ sopar_pwl ]
 CHOP --->[ sopar_clock ]--P1 P1B P2 P2B------>|  plain: large pair      | I_PW
              relaxation oscillator, stopped   |  chopped: small pair,    |
              while CHOP or EN is low          |  choppers, ripple loop   |
                                     INP=A -->+|            OUT +--> VBG  v
              +---- A, B (fast charge) ------------------------+-----> NB (base node)
                                                               |
      +--------------------------------------------------------+------------------+
      | sopar_core (drawn)   R2a    R2b (fixed, T5..T1 segments)    Rd1             |
      |              A --+    VBG --+--[segments]-- B --R1-- E2 +   +-- VREF (3 pF) |
      |            Q1 (x2)                          Q2 (x16)        Rd2             |
      |            bases --- NB --- R_B --- VSS                                     |
      +--------------------------------- T5..T1, B ---------------------------------+
                                           ^
                     PB --> [ sopar_trim ] <--- TRIM4..TRIM0 (gate rail VG, segment switches)
```

| Cell | Ports | Contents |
|---|---|---|
| sopar | VDD VSS EN CHOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF | top netlist, instances only |
| sopar_core | VBG A B NB T5 T4 T3 T2 T1 VREF VSS | drawn: pnp array, R_B, unit res_high_po ratios with the R2b segments, output divider, lead capacitors |
| sopar_opamp | INP INN OUT PB ENB DIP CHOP HOLD P1 P1B P2 P2B VDD VSS | two-stage Miller op-amp. Plain mode (CHOP low): PMOS input pair with four-device nfet mirror stacks, filtered source gate and headroom cascode, supply-ripple dummy and balance capacitors at A and B, zero-state kick, hold of VBG while DIP is high. Chopped mode (CHOP high): the large pair's tail is switched off and a small PMOS pair drives X1 through a folded cascode, with choppers at its inputs, at the cascode sources and at the top sources' mid nodes; a ripple loop senses the offset left at the folding nodes and cancels it, held at no correction while HOLD (DIP) is high and for about 5 µs after enable |
| sopar_clock | ENB CHOP PB P1 P1B P2 P2B VDD VSS | chopper clock: two PB-fed ramps, one a phase, against a PB copy into a resistor, a phase latch and non-overlapping phases with their complements; static and drawing no current while CHOP or EN is low |
| sopar_pwl | PB NB ENB VDD VSS | knee transistor on the PTAT node, its current mirrored into NB |
| sopar_start | EN VBG A B PB ENB DIP VDD VSS | EN buffer, PTAT bias cell with a start-up that reads NBIAS and a copy of the cell's current, supply monitor (DIP), BOOST one-shot re-armed by EN, the bias start-up, DIP and a collapse of VBG, the fast charge of A and B, pull-downs |
| sopar_trim | TRIM4..TRIM0 T5 T4 T3 T2 T1 B PB VDD VSS | gate rail VG (a PB copy into two pnp junctions), pin buffers on VG, native segment switches |

CHOP is a strap like the trim pins: it is set before the trim, because a part is trimmed in the
mode in which it runs (the plain op-amp's offset, 0.34 mV σ, times the loop's gain of about 11
from the input to VREF would move a part trimmed in one mode by about 0.3 % σ in the other), and
it is never changed in use.

TRIM4 is the most significant bit, and a higher code gives a higher output. SOPAR has no
digital logic (the trim pins drive static switches), so it has no synthesis, logic bench or
OpenROAD flow.

## Layout

![The drawn core](doc/layout.png)

The core is drawn by one Magic script, `layout/sopar_core.tcl`, from the kit's device
generators: a 5 × 8 array of pnp_05v5_W3p40L3p40 units with Q1's two units on the centroid, Q2's
sixteen around them and a ring of dummies, and one row of 165 identical res_high_po units
(w = 1.41 µm, l = 36 µm) with R1 on its centre and R2a, R2b with its segments, R_B and the
divider mirrored about it, so that each ratio shares the row's centre, with dummy units at both
ends. The two lead capacitors sit beside the array. Wiring is straight metal placed by the script, and every port and E2 are
labelled on metal. `make layout` writes `build/layout/sopar_core.gds`; `make layout-png` redraws
the picture above with `layout/plot.py` (generated, not hand-drawn). The core measures
28 920 µm². `signoff run signoff/sopar_core.toml` checks its DRC (no errors), LVS (matched),
extraction, the PTAT drop across R1 in the closed loop, and the planted layout fault.

## Results

Run: `signoff run signoff/sopar.toml` (in `make test`) of 2026-12-26, signoff 1.6c, which ends
SIGNOFF OPEN with psrr_dc_margin as its one open row (in `signoff/pending`);
`signoff/sopar_core.toml` ends SIGNOFF PASS. `.ci/run` on a fresh clone took 23 min 4 s on 8
cores, with 306 tests passing and the five planted faults of sopar.toml caught. The core is
simulated from its extracted layout (capacitance extracted, no wire resistance) and the other
four leaves from their netlists with estimated wire loads; signoff's
tables call every figure "on the schematic" because not every leaf is drawn. Corners: tt 3.0 V,
27 °C; ss 2.4 V, −40 °C, resistors and capacitors high; ff 3.6 V, 85 °C, low; sf and fs 2.4 V,
−40 °C; ff_passives_high (a crossing kept in sign-off) ff, 3.6 V, 85 °C, resistors and
capacitors high. The drift, value and trim_step rows trim at 27 °C and are given at the worst
of 2.4, 3.0 and 3.6 V. The psrr rows are the worst of codes 0, 16 and 31. Rows marked
*project* are the project's own.

| Row | Limit | tt | ss | ff | sf | fs | ff_passives_high | State |
|---|---|---|---|---|---|---|---|---|
| function_typical | ≤ 40 ppm/°C | 7.72 | | | | | | met |
| drift | ≤ 40 ppm/°C | 7.76 | 8.51 | 9.06 | 26.6 | 18.8 | 9.32 | met |
| drift_matching (50 samples) | ≤ 60 ppm/°C | 35.8 | | | | | | met |
| value | 1.194 to 1.206 V | 1.1994 to 1.1995 | 1.1995 to 1.1997 | 1.1994 to 1.1995 | 1.1986 to 1.1987 | 1.2007 to 1.2008 | 1.2009 to 1.2011 | met |
| trim_step | ≤ 0.3% | 0.2666 | 0.2662 | 0.2668 | 0.2692 | 0.2652 | 0.2670 | met |
| wake_enable | ≤ 10 µs | 4.76 | 7.32 | 3.89 | 5.11 | 5.98 | 6.54 | met |
| wake_supply | ≤ 10 µs | 3.92 | 4.78 | 5.21 | 3.60 | 2.65 | 6.50 | met |
| startup | 1.14 to 1.26 V | 1.2026 | 1.2010 | 1.2028 | 1.2071 | 1.1988 | 1.2044 | met |
| current_on | ≤ 40 µA | 37.5 | | | | | | met |
| current_off | ≤ 100 nA | 0.51 | 0.33 | 4.63 | 0.33 | 0.34 | 4.63 | met |
| psrr | ≥ 50 dB | 80.4 | 71.3 | 66.6 | 62.2 | 80.4 | 66.0 | met |
| phase_margin | ≥ 55° | 65.1 | 72.4 | 58.4 | 70.2 | 67.8 | 67.5 | met |
| model_agreement | ≤ 0.5 mV | 0.041 | | | | | | met (model against the transistors) |
| drift_typical_stretch | ≤ 12 ppm/°C | 7.72 | | | | | | met (stretch) |
| wake_enable_stretch | ≤ 3 µs | 4.76 | 7.32 | 3.89 | 5.11 | 5.98 | 6.54 | missed (stretch) |
| wake_supply_stretch | ≤ 3 µs | 3.92 | 4.78 | 5.21 | 3.60 | 2.65 | 6.50 | met at fs only (stretch) |
| wake_peak (project) | ≤ 1.26 V | 1.2026 | 1.2010 | 1.2028 | 1.2075 | 1.1988 | 1.2044 | met |
| ramp_peak (project) | ≤ 1.26 V | 1.2026 | 1.2010 | 1.2045 | 1.2074 | 1.1988 | 1.2044 | met |
| wake_short_off (project) | ≤ 10 µs | 4.30 | 5.93 | 3.30 | 4.12 | 4.68 | 5.80 | met |
| dip_settle (project, 12 dips, EN tied to VDD) | ≤ 10 µs | 5.49 | 6.65 | 5.13 | 5.15 | 5.36 | 7.78 | met |
| dip_peak (project, outside the return windows) | ≤ 1.26 V | 1.2026 | 1.2010 | 1.2039 | 1.2075 | 1.1988 | 1.2044 | met |
| dip_spike (project, return edge and 0.5 µs) | ≤ 1.3 V | 1.2258 | 1.0443 | 1.2190 | 0.8027 | 1.2425 | 1.2243 | met |
| dip_final (project, lowest settled value after a dip) | 1.14 to 1.26 V | 1.2026 | 1.2010 | 1.2028 | 1.2071 | 1.1988 | 1.2044 | met |
| startup_skew_plus (project) | 1.14 to 1.26 V | 1.1904 | 1.1888 | 1.1906 | 1.1946 | 1.1867 | 1.1922 | met |
| startup_skew_minus (project) | 1.14 to 1.26 V | 1.2148 | 1.2132 | 1.2150 | 1.2196 | 1.2109 | 1.2166 | met |
| trim_room (project, nearer end of the trim range) | ≥ 1.8% | 3.95 | 3.94 | 3.96 | 3.52 | 4.01 | 3.84 | met |
| psrr_working_point, loop_working_point (project, code 16) | 1.14 to 1.26 V | 1.2026 | 1.2010 | 1.2028 | 1.2071 | 1.1988 | 1.2044 | met |
| loop_codes_working_point (project, lowest of the 32 codes) | ≥ 1.12 V | 1.1525 | 1.1620 | 1.1433 | 1.1675 | 1.1599 | 1.1448 | met |
| loop_codes_working_point_high (project, highest of the 32 codes) | ≤ 1.285 V | 1.2502 | 1.2382 | 1.2596 | 1.2448 | 1.2358 | 1.2612 | met |
| phase_margin_ff (project, phase_margin at ff) | ≥ 55° | | | 58.4 | | | | met |
| psrr_code0_working_point (project) | 1.12 to 1.185 V | 1.1525 | 1.1620 | 1.1433 | 1.1675 | 1.1599 | 1.1448 | met |
| psrr_code31_working_point (project) | 1.225 to 1.285 V | 1.2502 | 1.2382 | 1.2596 | 1.2448 | 1.2358 | 1.2612 | met |
| psrr_dc_margin (project) | ≥ 80 dB | 80.4 | 71.3 | 66.6 | 62.2 | 80.4 | 66.0 | missed at ss, ff, sf, ff_passives_high (pending) |
| psrr_10k (project) | ≥ 40 dB | 46.4 | 43.8 | 49.2 | 45.9 | 44.8 | 46.9 | met |
| psrr_min (project, 1 Hz to 10 MHz) | ≥ 0 dB | 8.48 | 7.27 | 8.32 | 5.21 | 7.90 | 9.38 | met |
| model_drift (project) | ≤ 12 ppm/°C | 7.72 (model) | | | | | | met |
| noise_working_point (project, code 31) | 1.14 to 1.26 V | 1.2502 | | | | | | met |
| ptat_r1, drawn core (project, `sopar_core.toml`) | 53.86 to 54.95 mV | 54.06 to 54.21 over the five corners, extracted | | | | | | met |

Chopped mode (CHOP high), the project's own rows, same run:

| Row | Limit | tt | ss | ff | sf | fs | ff_passives_high | State |
|---|---|---|---|---|---|---|---|---|
| chop_clock | 1.2 to 3.0 MHz | 1.81 | 1.43 | 2.28 | 1.85 | 1.79 | 1.34 | met |
| chop_wake (from EN) | ≤ 10 µs | 5.71 | 7.43 | 4.55 | 6.06 | 5.79 | 7.38 | met |
| chop_wake_supply (10 µs ramp, kept code) | ≤ 10 µs | 5.62 | 6.95 | 6.14 | 5.60 | 4.53 | 8.16 | met |
| chop_wake_supply_hot (the ramp at 3.6 V, 85 °C) | ≤ 10 µs | 6.96 | 7.92 | | | 7.02 | | met |
| chop_final_supply_hot, chop_peak_supply_hot (the same runs) | 1.14 to 1.26 V, ≤ 1.26 V | 1.2029, 1.2030 | 1.2028, 1.2030 | | | 1.2046, 1.2048 | | met |
| chop_ripple (VREF, peak to peak) | ≤ 0.6 mV | 0.266 | 0.219 | 0.213 | 0.118 | 0.257 | 0.227 | met |
| chop_ripple_aim (stretch) | ≤ 0.15 mV | 0.266 | 0.219 | 0.213 | 0.118 | 0.257 | 0.227 | met at sf only |
| chop_peak, chop_peak_supply | ≤ 1.26 V | 1.206 | 1.204 | 1.207 | 1.211 | 1.201 | 1.208 | met |
| chop_final (settled VREF after enable) | 1.14 to 1.26 V | 1.2058 | 1.2036 | 1.2068 | 1.2108 | 1.2012 | 1.2080 | met |
| chop_final_supply (settled VREF after the ramp, kept code) | 1.14 to 1.26 V | 1.2026 | 1.2011 | 1.2031 | 1.2033 | 1.2012 | 1.2043 | met |
| chop_clocked_working_point (−40, 27, 85 °C) | 1.14 to 1.26 V | 1.2012 to 1.2120 over the six corners | | | | | | met |
| chop_current | ≤ 40 µA | 39.5 | | | | | | met |
| chop_step (overshoot, clock running) | ≤ 13 % | 0.81 | 0.32 | 0.70 | 0.31 | 0.49 | 0.22 | met |
| chop_residual_in (−40, 27, 85 °C) | ±50 µV | −1.1 to +3.2 over the six corners | | | | | | met |
| chop_residual_vref (−40, 27, 85 °C) | ±0.6 mV | −0.033 to +0.028 over the six corners | | | | | | met |
| chop_static_phase_margin (clock stopped, lowest of the 32 codes) | ≥ 55° | 98.5 | 101.8 | 94.3 | 100.9 | 98.3 | 100.5 | met |
| chop_loop_working_point (code 16), chop_loop_codes_working_point (lowest of the 32 codes) | 1.14 to 1.26 V, ≥ 1.12 V | 1.2051, 1.1548 | 1.2031, 1.1639 | 1.2059, 1.1462 | 1.2103, 1.1705 | 1.2006, 1.1616 | 1.2073, 1.1475 | met |
| chop_loop_codes_working_point_high (highest of the 32 codes) | ≤ 1.285 V | 1.2529 | 1.2404 | 1.2629 | 1.2482 | 1.2378 | 1.2644 | met |

Drift, wake_enable, wake_supply, psrr and phase_margin, which the specification asks for with
the core extracted, are met at every corner with the extracted core. The loop benches run all
32 trim codes, and the phase margin is lowest at code 3 at every corner (58.4° at ff; 69.3° at
code 16 at tt). The mismatch row reads 37.6 ppm/°C (sample 25). Every change to the list of
devices reorders the fixed-seed draws: it read 35.8 before the nulling resistor gained a unit,
32.3 before the ripple loop lost one switch, and 40.0 before the chopped mode. Over 200
fixed-seed samples (`make matching` of 2026-12-26 on this circuit) the median is 13.1 ppm/°C
and none exceeds 40 (worst 37.6, sample 25). Over the same samples the largest trim step is
0.293% (sample 192, code 15 to 16); it was 0.294% and 0.306% in two earlier draws, the second
just over the 0.3% that trim_step holds at the corners, so the midscale step stands in
`signoff/pending`. The
figures of `make offset` and `make yield` in this section are from the earlier circuit and
were not run again on this one. The op-amp's own offset is 0.337 mV σ over 100 samples with none failing
to converge (`make offset`; 0.426 mV before it was resized), above the 0.25 mV that the margin
plan budgets, and stays open in
`signoff/pending` with the trade behind it in `doc/failures.md`.

The DC supply rejection with margin (psrr_dc_margin, 80 dB) is met at tt and fs only. The trim
switches no longer set it: codes 0 and 16 read within 2 dB of code 31, where every switch is
open. What remains moves with the bias current itself (1.2 %/V), through the piecewise branch
at ff and the op-amp's tail and second stage at ss and sf; three attempts are recorded in
`doc/failures.md`. The locked psrr row (50 dB) is met with 12 dB to spare.

The Python model (`model/`) takes its parameters from block simulations that its own bench
makes at the run's corner, and follows the transistors within 0.040 mV from −40 to 85 °C at tt.
Over 10,000 mismatch draws at tt (`make yield`), which now draw the op-amp's whole offset and
its slope from `make offset` and every device of the piecewise branch, every draw trims to
within 0.5% of 1.200 V, 98.9% drift at most 40 ppm/°C, and the worst of 50 draws stays at
most 60 ppm/°C in 99.0% of 200 sets, with a median of 39.5 ppm/°C (the aim of 35 is not
reached). No draw needs code 0 or 31; the trim range and what it covers are in the datasheet. The noise at VREF, an estimate from `.noise` at tt with code 31, is 82 µV rms from 0.1 to
10 Hz, 99% of it pnp flicker noise (Q1 44%, Q2 55%), which the kit puts in the base current
and R_B turns into a voltage at the bases. The datasheet (`doc/datasheet.md`) gives these
figures with their runs.

The `*_working_point` rows hold the psrr and loop benches to an operating point with VREF
inside the trim window, because an operating point in the core's zero state would ignore the
supply and the loop and could pass either row.

The crossings of the specification's ranges (fast and hot at 2.4 V, passives against
transistors, codes 0 and 31 at ss) are run outside CI by `make crossings` and recorded in
`doc/crossings.md`, with the one crossing that once failed kept as the ff_passives_high corner
above. On the circuit before the chopped mode was added (`make crossings` of 2026-12-25, not
run again since) every row that binds there is met, and psrr_dc_margin is missed at both
crossings (63.1 and 66.6 dB), as at ss and ff. The chopped
mode's wake-up benches run at every corner crossed with 2.4 and 3.6 V and −40 and 85 °C
(`make chop-crossings` of 2026-12-26 on this circuit): VREF settles within 7.65 µs of EN and
8.20 µs of the ramp's 2.4 V crossing in all 48 runs, but at 2.4 V and 85 °C the chopped enable
overshoots to 1.26 to 1.46 V at tt, ss, ff and fs, which stands in `signoff/pending`.

Everything not yet met or not yet built is in `signoff/pending`, which CI prints. Design failures
met on the way are in `doc/failures.md`, and the review findings with the runs that show them
handled are in `doc/design_review.rst`.

## Use

Set up (Python packages that the measurement script and its tests import), then run the
sign-off of both configurations and the tests:

    python3 -m pip install numpy pytest
    make test     # make layout, signoff run on each configuration in signoff/, then pytest

Other targets:

    make            # typical corner of every bench, printed as one table
    make layout     # the drawn core into build/layout/sopar_core.gds
    make layout-png # doc/layout.png from the built GDS, with KLayout's Python module ($PYTHON_EXE)
    make crossings  # every bench at the crossings and the extreme codes, into build/crossings/
    make chop-crossings  # the chopped wake-up benches at every corner, at 2.4 and 3.6 V and -40 and 85 C
    make datasheet-runs  # output resistance, the 100 ns power-down and the supply monitor's threshold at the five corners, for the datasheet
    make offset     # the op-amp's own offset over 100 mismatch samples at tt, into build/offset/summary.txt
    make matching   # the drift bench over 200 mismatch samples at tt and 3.0 V, into build/matching/summary.txt
    make yield      # the model's trim yield over 10,000 mismatch draws (after make offset), against the 50 transistor samples
    make plots      # the datasheet's curves, doc/*.png, from signoff sim runs in build/plots/ and make yield

CI runs `.ci/run`, which installs what it uses and then runs `make test`.

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, Magic
and the sky130A kit under `$PDK_ROOT`. signoff's last line is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top netlist |
| `benches/` | ngspice decks (drift, wake, ramp, dip, startup, psrr, loop, noise, core, code, zout, wake_short, dip_threshold, offset, and chop, chop_ramp, chop_residual and chop_loop for the chopped mode), `measure.py`, which reads the settling, peak, current, drift, dip, loop, supply-rejection and chopped-mode figures and the noise shares from their data, `samples.py`, which sums up the mismatch runs of `make offset` and `make matching`, `trim_code.inc`, the trim pins from one code source for the drift and chop_ramp decks, `crossings.toml`, `datasheet.toml` with the three benches that only the datasheet uses, and `offset.toml` with the offset bench |
| `model/` | `sopar_model.py`, the Python model of the core, `bench.py`, the model bench that simulates its parameters and compares it with the whole circuit, and `yield.py`, the trim yield |
| `layout/` | `sopar_core.tcl`, the Magic script that draws the core, and `plot.py`, which draws its picture |
| `signoff/` | `sopar.toml` and `sopar_core.toml`, the copies of the locked limits, and the pending list |
| `tests/` | tests of `measure.py`, `samples.py` and the model, and the planted faults (`tests/faults/`) |
| `doc/` | `datasheet.md`, the reference manual for integration, with its curves (`*.png`, generated by `plots.py` in `make plots`), review table, design failures, crossings, layout picture |
