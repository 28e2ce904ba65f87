# SOPAR

SOPAR is a 1.200 V curvature-compensated bandgap reference on SKY130, at transistor level, for
the battery domain of a low-power radio SoC. It runs from 2.4 to 3.6 V on g5v0d10v5 devices, is
trimmed once at 27 °C by a 5-bit code on pins, and is powered down between radio bursts. After
enable it settles to within 0.1% in under 10 µs while driving a 3 pF load.

The core is a voltage-mode cell with substrate pnp devices (1:8, as two and sixteen units). The
base currents flow through a shared base resistor R_B, which adds an exponential β(T) term, and a
piecewise branch driven from a PTAT node lifts the hot end. A two-stage Miller op-amp with a PMOS
input pair closes the loop. The trim changes R2b alone, so one code sets both value and slope.
The core (pnp array, ratio resistors and lead capacitors) is drawn in Magic and simulated from
its extraction; the other blocks are hand-written netlists.

At enable, a one-shot BOOST (the fast-charge path) lets two nfet followers lift the leg nodes A
and B to a replica pnp's V_EB, so both legs conduct at once instead of charging through R2a and
R2b. VREF rises to its value without overshoot at every corner: its highest value after enable
and on a 10 µs supply ramp is its final value (rows wake_peak and ramp_peak). BOOST fires once
at each rising edge of EN; its timing capacitor is emptied by an nfet while EN is low, so a
power-down of 1 µs re-arms it (row wake_short_off), and so did one of 100 ns, the shortest
simulated (`make datasheet-runs`).
With EN tied to VDD on a slow supply ramp, the timer is held until the bias cell runs.

## Block diagram

```
                VDD
                 |
   EN ---->[ sopar_start ]--PB (PTAT bias)-------------+------------------+
              | bias cell and its start-up              |                  |
              | BOOST one-shot: fast charge of A, B     v                  v
              | pull-downs while EN is low        [ sopar_opamp ]    [ sopar_pwl ]
              |                            INP=A -->+        |             | I_PW
              |                            INN=B -->-   OUT  +--> VBG      v
              +---- A, B (fast charge) ----------------------+-----> NB (base node)
                                                             |
      +------------------------------------------------------+--------------------+
      | sopar_core (drawn)   R2a    R2b (fixed, T5..T1 segments)    Rd1             |
      |              A --+    VBG --+--[segments]-- B --R1-- E2 +   +-- VREF (3 pF) |
      |            Q1 (x2)                          Q2 (x16)        Rd2             |
      |            bases --- NB --- R_B --- VSS                                     |
      +--------------------------------- T5..T1, B ---------------------------------+
                                           ^
                            [ sopar_trim ] <--- TRIM4..TRIM0 (segment switches)
```

| Cell | Ports | Contents |
|---|---|---|
| sopar | VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF | top netlist, instances only |
| sopar_core | VBG A B NB T5 T4 T3 T2 T1 VREF VSS | drawn: pnp array, R_B, unit res_high_po ratios with the R2b segments, output divider, lead capacitors |
| sopar_opamp | INP INN OUT PB ENB VDD VSS | two-stage Miller op-amp, PMOS input pair, filtered source gate and headroom cascode, balance capacitor at A, zero-state kick |
| sopar_pwl | PB NB ENB VDD VSS | knee transistor on the PTAT node, its current mirrored into NB |
| sopar_start | EN VBG A B PB ENB VDD VSS | EN buffer, PTAT bias cell with start-up, BOOST one-shot and the fast charge of A and B, pull-downs |
| sopar_trim | TRIM4..TRIM0 T5 T4 T3 T2 T1 B VDD VSS | pin buffers and the segment switches |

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

Run: `signoff run signoff/sopar.toml` (in `make test`) of 2026-12-25, signoff 1.6c, which ends
SIGNOFF PASS, as does `signoff/sopar_core.toml`; `.ci/run` on a fresh clone took 4 min 51 s
on 8 cores. The core is simulated from its extracted layout
(capacitance extracted, no wire resistance) and the other four leaves from their netlists with
estimated wire loads; signoff's tables call every figure "on the schematic" because not every
leaf is drawn. Corners: tt 3.0 V, 27 °C; ss 2.4 V, −40 °C, resistors and capacitors high; ff
3.6 V, 85 °C, low; sf and fs 2.4 V, −40 °C; ff_passives_high (a crossing kept in sign-off) ff,
3.6 V, 85 °C, resistors and capacitors high. The drift, value and trim_step rows trim at 27 °C
and are given at the worst of 2.4, 3.0 and 3.6 V. Rows marked *project* are the project's own.

| Row | Limit | tt | ss | ff | sf | fs | ff_passives_high | State |
|---|---|---|---|---|---|---|---|---|
| function_typical | ≤ 40 ppm/°C | 7.58 | | | | | | met |
| drift | ≤ 40 ppm/°C | 7.68 | 8.38 | 8.32 | 25.9 | 18.3 | 14.3 | met |
| drift_matching (50 samples) | ≤ 60 ppm/°C | 58.0 | | | | | | met |
| value | 1.194 to 1.206 V | 1.2001 to 1.2003 | 1.2002 to 1.2004 | 1.2001 to 1.2004 | 1.1994 to 1.1996 | 1.2013 to 1.2016 | 1.1986 to 1.1987 | met |
| trim_step | ≤ 0.3% | 0.2668 | 0.2665 | 0.2669 | 0.2693 | 0.2656 | 0.2678 | met |
| wake_enable | ≤ 10 µs | 4.50 | 6.11 | 3.40 | 4.27 | 5.09 | 5.64 | met |
| wake_supply | ≤ 10 µs | 4.67 | 4.35 | 5.14 | 2.55 | 3.70 | 7.40 | met |
| startup | 1.14 to 1.26 V | 1.2033 | 1.2019 | 1.2035 | 1.2082 | 1.1997 | 1.2052 | met |
| current_on | ≤ 40 µA | 35.1 | | | | | | met |
| current_off | ≤ 100 nA | 0.26 | 0.16 | 2.71 | 0.16 | 0.17 | 2.71 | met |
| psrr | ≥ 50 dB | 77.2 | 62.1 | 70.8 | 61.4 | 60.5 | 69.1 | met |
| phase_margin | ≥ 55° | 68.5 | 74.9 | 62.5 | 72.7 | 70.3 | 71.0 | met |
| model_agreement | ≤ 0.5 mV | 0.038 | | | | | | met (model against the transistors) |
| drift_typical_stretch | ≤ 12 ppm/°C | 7.58 | | | | | | met (stretch) |
| wake_enable_stretch | ≤ 3 µs | 4.50 | 6.11 | 3.40 | 4.27 | 5.09 | 5.64 | missed (stretch) |
| wake_supply_stretch | ≤ 3 µs | 4.67 | 4.35 | 5.14 | 2.55 | 3.70 | 7.40 | met at sf only (stretch) |
| wake_peak (project) | ≤ 1.26 V | 1.2033 | 1.2019 | 1.2035 | 1.2082 | 1.1997 | 1.2052 | met |
| ramp_peak (project) | ≤ 1.26 V | 1.2033 | 1.2019 | 1.2035 | 1.2082 | 1.1997 | 1.2052 | met |
| wake_short_off (project) | ≤ 10 µs | 4.47 | 6.02 | 3.33 | 4.21 | 5.06 | 5.50 | met |
| startup_skew_plus (project) | 1.14 to 1.26 V | 1.1910 | 1.1896 | 1.1912 | 1.1956 | 1.1875 | 1.1929 | met |
| startup_skew_minus (project) | 1.14 to 1.26 V | 1.2155 | 1.2141 | 1.2158 | 1.2207 | 1.2119 | 1.2175 | met |
| psrr_working_point, loop_working_point (project) | 1.14 to 1.26 V | 1.2033 | 1.2019 | 1.2035 | 1.2082 | 1.1997 | 1.2052 | met |
| model_drift (project) | ≤ 12 ppm/°C | 7.57 (model) | | | | | | met |
| noise_working_point (project, code 31) | 1.14 to 1.26 V | 1.2509 | | | | | | met |
| ptat_r1, drawn core (project, `sopar_core.toml`) | 53.86 to 54.95 mV | 54.14 to 54.28 over the five corners, extracted | | | | | | met |

Drift, wake_enable, wake_supply, psrr and phase_margin, which the specification asks for with
the core extracted, are met at every corner with the extracted core. The wake and ramp peaks
equal the final values: VREF approaches its value from below. The mismatch row is met with a
small margin (58.0 against 60 ppm/°C; 50.3 with the core's schematic). A netlist that only
reorders the fixed-seed mismatch draws read 63.0, so the margin is open (`doc/failures.md`).

The Python model (`model/`) takes its parameters from block simulations that its own bench
makes at the run's corner, and follows the transistors within 0.038 mV from −40 to 85 °C at tt
(0.254 mV with the reference paper's exponential β law instead of the kit's power law). Over
10,000 mismatch draws at tt (`make yield`), every draw trims to within 0.5% of 1.200 V, 96.1%
drift at most 40 ppm/°C, and the worst of 50 draws passes the matching row's 60 ppm/°C in
90.5% of sets; the model's mean and σ of the drift (18.5 and 9.9 ppm/°C) lie below both
50-sample transistor sets (22.9 and 11.9 extracted, 20.6 and 10.0 with the core's schematic).
The noise at VREF, an estimate from `.noise` at tt, is 84 µV rms from 0.1 to 10 Hz, nearly
all pnp flicker noise. The datasheet (`doc/datasheet.md`) gives these figures with their runs.

The `*_working_point` rows hold the psrr and loop benches to an operating point with VREF
inside the trim window, because an operating point in the core's zero state would ignore the
supply and the loop and could pass either row.

The crossings of the specification's ranges (fast and hot at 2.4 V, passives against
transistors, codes 0 and 31 at ss) are run outside CI by `make crossings` and recorded in
`doc/crossings.md`; every row is met there, and the one crossing that once failed is now the
ff_passives_high corner above.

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
    make datasheet-runs  # output resistance and the 100 ns power-down at the five corners, for the datasheet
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
| `cells/` | one hand-written SPICE subcircuit a block, and the top netlist |
| `benches/` | ngspice decks (drift, wake, ramp, startup, psrr, loop, noise, core, code, zout, wake_short), `measure.py`, which reads the settling, peak, current, drift and loop figures and the noise shares from their data, `crossings.toml`, and `datasheet.toml` with the two benches that only the datasheet uses |
| `model/` | `sopar_model.py`, the Python model of the core, `bench.py`, the model bench that simulates its parameters and compares it with the whole circuit, and `yield.py`, the trim yield |
| `layout/` | `sopar_core.tcl`, the Magic script that draws the core, and `plot.py`, which draws its picture |
| `signoff/` | `sopar.toml` and `sopar_core.toml`, the copies of the locked limits, and the pending list |
| `tests/` | tests of `measure.py` and of the model, and the planted faults (`tests/faults/`) |
| `doc/` | `datasheet.md`, the reference manual for integration, with its curves (`*.png`, generated by `plots.py` in `make plots`), review table, design failures, crossings, layout picture |
