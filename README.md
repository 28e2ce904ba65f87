# SOPAR

SOPAR is a 1.200 V curvature-compensated bandgap reference on SKY130, at transistor level, for
the battery domain of a low-power radio SoC. It runs from 2.4 to 3.6 V on g5v0d10v5 devices, is
trimmed once at 27 °C by a 5-bit code on pins, and is powered down between radio bursts. After
enable it settles to within 0.1% in under 10 µs while driving a 3 pF load.

The core is a voltage-mode cell with substrate pnp devices (1:8, as two and sixteen units). The
base currents flow through a shared base resistor R_B, which adds an exponential β(T) term, and a
piecewise branch driven from a PTAT node lifts the hot end. A two-stage Miller op-amp with a PMOS
input pair closes the loop, and a one-shot BOOST speeds the wake-up through the op-amp's own
output device. The trim changes R2b alone, so one code sets both value and slope.

BOOST fires once at each rising edge of EN. Its timing capacitor is emptied by an nfet while
EN is low, so a power-down of 1 µs re-arms it: after 1 µs off, the wake bench's second boost
lasts as long as the first (2.62 µs at tt), and 1 µs is the shortest off time that has been
simulated (row wake_short_off). With EN tied to VDD on a slow supply ramp, the timer is held until
the bias cell runs, so BOOST never ends before the bias exists.

## Block diagram

```
                VDD
                 |
   EN ---->[ sopar_start ]--PB (PTAT bias)-------------+------------------+
              | bias cell and its start-up              |                  |
              | BOOST one-shot to the op-amp            v                  v
              | pull-downs while EN is low        [ sopar_opamp ]    [ sopar_pwl ]
              |                            INP=A -->+        |             | I_PW
              |                            INN=B -->-   OUT  +--> VBG      v
              +----------------------------------------------+-----> NB (base node)
                                                             |
      +------------------------------------------------------+--------------------+
      | sopar_core      R2a        R2b (S4..S0 segments)  Rd1                      |
      |              A --+    VBG --+--[segments]-- B --R1--+   +-- VREF (3 pF)     |
      |            Q1 (x2)                          Q2 (x16)    Rd2                 |
      |            bases --- NB --- R_B --- VSS                                     |
      +--------------------------------- S4..S0 ------------------------------------+
                                           ^
                            [ sopar_trim ] <--- TRIM4..TRIM0
```

| Cell | Ports | Contents |
|---|---|---|
| sopar | VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF | top netlist, instances only |
| sopar_core | VBG A B NB S4 S3 S2 S1 S0 VREF VSS | pnp array, R_B, unit res_high_po ratios, R2b trim segments and switches, output divider, lead capacitors |
| sopar_opamp | INP INN OUT PB BOOST ENB VDD VSS | two-stage Miller op-amp, PMOS input pair, boosted source and tail, zero-state kick |
| sopar_pwl | PB NB ENB VDD VSS | knee transistor on the PTAT node, its current mirrored into NB |
| sopar_start | EN VBG PB BOOST ENB VDD VSS | EN buffer, PTAT bias cell with start-up, BOOST one-shot, pull-downs |
| sopar_trim | TRIM4..TRIM0 S4..S0 VDD VSS | pin buffers for the segment switches |

TRIM4 is the most significant bit, and a higher code gives a higher output.

## Results

Every figure below is from the schematic (hand-written netlists with estimated wire loads; the
core is not drawn yet), made by `signoff run signoff/sopar.toml` at 2026-12-24 with signoff 1.6c.
The worst corner is given. Corners: tt is 3.0 V, 27 °C; ss is 2.4 V, −40 °C, resistors and
capacitors high; ff is 3.6 V, 85 °C, resistors and capacitors low. Rows marked *project* are the
project's own rows beside the specification's.

| Row | Limit | Figure | Corner | State |
|---|---|---|---|---|
| function_typical | ≤ 40 ppm/°C | 6.85 ppm/°C | tt, 3.0 V | met |
| drift | ≤ 40 ppm/°C | 9.12 ppm/°C at tt; ss and ff see drift_corner_27 | tt, 3.6 V | open (pending, signoff cannot run it at ss and ff) |
| drift_matching | ≤ 60 ppm/°C | 49.6 ppm/°C, worst of 50 samples | tt, 3.0 V | met |
| value | 1.194 to 1.206 V | 1.1991 V at tt; ss and ff see value_corner_27 | tt, 3.6 V | open (pending, as drift) |
| trim_step | ≤ 0.3% | 0.2675% at tt; ss and ff see trim_step_corner_27 | tt, 3.6 V | open (pending, as drift) |
| wake_enable | ≤ 10 µs | 5.91 µs | ss | met |
| wake_supply | ≤ 10 µs | 5.23 µs | ff | met |
| startup | 1.14 to 1.26 V | 1.2035 to 1.2064 V | ss, ff | met |
| current_on | ≤ 40 µA | 33.4 µA | tt | met |
| current_off | ≤ 100 nA | 2.73 nA | ff | met |
| psrr | ≥ 50 dB | 60.9 dB | ss | met |
| phase_margin | ≥ 55° | 63.1° | ff | met |
| model_agreement | ≤ 0.5 mV | none | | open (pending, the model is not built) |
| drift_typical_stretch | ≤ 12 ppm/°C | 6.85 ppm/°C | tt, 3.0 V | met (stretch) |
| wake_enable_stretch | ≤ 3 µs | 5.91 µs | ss | missed (stretch, pending) |
| wake_supply_stretch | ≤ 3 µs | 5.23 µs | ff | missed (stretch, pending) |
| startup_skew_plus (project) | 1.14 to 1.26 V | 1.1913 V | ss | met |
| startup_skew_minus (project) | 1.14 to 1.26 V | 1.2187 V | ff | met |
| wake_short_off (project) | ≤ 10 µs | 5.84 µs | ss | met |
| phase_margin_boost (project) | ≥ 55° | 59.7° | ff | met |
| drift_corner_27 (project) | ≤ 40 ppm/°C | 10.7 ppm/°C | ff, 3.6 V | met |
| value_corner_27 (project) | 1.194 to 1.206 V | 1.1991 to 1.1999 V | ss, ff | met |
| trim_step_corner_27 (project) | ≤ 0.3% | 0.2678% | ff, 3.6 V | met |
| psrr_working_point (project) | 1.14 to 1.26 V | 1.2035 to 1.2064 V | ss, ff | met |
| loop_working_point (project) | 1.14 to 1.26 V | 1.2035 to 1.2064 V | ss, ff | met |
| loop_boost_working_point (project) | 1.14 to 1.26 V | 1.2039 to 1.2072 V | ss, ff | met |

The specification asks for drift, wake-up, PSRR and phase margin with the core extracted. The
core is not drawn yet, so those rows are met on the schematic only, and the drawn core stays on
the pending list. The locked drift, value and trim_step rows carry no temperature, so signoff
runs the drift bench at the corner's own −40 or 85 °C and rejects a deck that trims at 27 °C as
those rows ask. At ss and ff the project's `*_corner_27` rows hold the same limits at 27 °C
instead, and the locked rows stay open with a `tool:` reason.

The `*_working_point` rows hold the psrr and loop benches to an operating point with VREF
inside the trim window, because an operating point in the core's zero state would ignore the
supply and the loop and could pass either row.

VREF overshoots after enable before it settles: the wake bench peaks at 1.69 V (tt), 2.24 V
(ss) and 1.93 V (ff), and the supply ramp at 1.37 to 1.44 V. No row bounds the peak. A load
that must not see more than its reference range needs this taken into account, and the
overshoot is open in `doc/failures.md` and on the pending list.

Everything not yet met or not yet built is in `signoff/pending`, which CI prints. Design failures
met on the way are in `doc/failures.md`, and the review findings with the runs that show them
handled are in `doc/design_review.rst`.

## Use

    make          # typical corner of every bench, printed as one table
    make test     # signoff run signoff/sopar.toml, whole, then the tests of benches/measure.py

CI runs `.ci/run`, which installs what it uses and then runs `make test`.

The project needs `signoff`, the sign-off command installed on the machine, with ngspice and
the sky130A kit under `$PDK_ROOT`. signoff's last line is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top netlist |
| `benches/` | ngspice decks (drift, wake, ramp, startup, psrr, loop) and `measure.py`, which reads the settling, current and loop figures from their data |
| `signoff/` | `sopar.toml`, the copy of the locked limits, and the pending list |
| `tests/` | tests of `measure.py` and the planted fault (`tests/faults/`) |
| `doc/` | review table and design failures |
