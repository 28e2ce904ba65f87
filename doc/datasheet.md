# SOPAR 1.200 V bandgap reference

SOPAR is a 1.200 V curvature-compensated bandgap reference for the battery domain of a
low-power radio SoC on SKY130. It runs from 2.4 to 3.6 V on g5v0d10v5 devices (the trim's
segment switches, which never see more than 1.5 V, are native nfet_03v3_nvt devices) and
draws 37.5 µA at the typical corner. It is trimmed once at 27 °C by a 5-bit code on pins, holds its
value within 8 ppm/°C from −40 to 85 °C at the typical corner after that trim, and is powered
down by EN between radio bursts. After EN rises, VREF settles to within 0.1% in under 10 µs
while it drives a 3 pF load (the reference input of the radio ADC). With EN held high, it
recovers from a supply dip below its operating range within 7.8 µs of the supply's return,
without overshoot.

The core is a voltage-mode cell with substrate pnp devices in a 1:8 emitter ratio (two and
sixteen units). A two-stage Miller op-amp with a PMOS input pair holds the two leg nodes A and
B equal. Its input pair and long nfet mirror stacks are sized for a random offset of
0.32 mV, and a dummy of the pair's device at A gives both legs the same supply coupling. The base currents of both pnps flow through a shared base resistor R_B, which adds a
β(T) term that lifts the cold end, and a piecewise branch driven from the PTAT bias lifts the
hot end. The trim changes R2b alone, so one code sets both the value and the slope. The trim's
switches are driven from a rail VG (a bias copy into two pnp junctions), so their
on-resistance does not follow the supply. VREF is
the tap of a resistive divider on the op-amp output VBG. At each rising edge of EN a one-shot
(BOOST) lets two followers lift A and B to a replica V_EB, so both legs conduct at once. A
supply monitor, a replica of the op-amp's input pair, holds the loop in its zero state while
the supply leaves the first stage no headroom, and the one-shot fires again when the supply or
the bias cell returns, or when VBG collapses while EN is high.

The core (pnp array, ratio resistors and lead capacitors) is drawn and simulated from its
extraction. The op-amp, the chopper clock, the piecewise branch, the bias and start-up block
and the trim switches are SPICE netlists.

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

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.4 to 3.6 V | supply of every block |
| VSS | ground | 0 V | ground and substrate, which holds the pnp collectors |
| EN | input | CMOS, VDD domain | high enables the reference and low powers it down (each rising edge fires BOOST); it stays low for at least 100 ns, since shorter power-downs were seen to overshoot |
| TRIM4..TRIM0 | input | CMOS, VDD domain | static trim code, TRIM4 the most significant bit (a higher code gives a higher output); changed with EN low, or VREF read only once it has settled again (see Operating conditions) |
| CHOP | input | CMOS, VDD domain | static mode strap: low for the plain op-amp, high for the chopped first stage and its clock. It is fixed before the trim, since a part is trimmed in the mode in which it runs, and is never changed in use |
| VREF | output | 1.200 V | reference output, resistive (about 17 kΩ, see below), to VSS while EN is low |

Every input drives a CMOS gate and has no pull resistor, so no input may be left floating. The
testbenches drive EN, CHOP and the trim pins from VDD or VSS through 1 kΩ. With CHOP low the
chopper clock is stopped and static, the chopped stage draws no current, and every figure of
this datasheet applies; the chopped mode's figures are in its own section below.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 2.4 | 3.0 | 3.6 | V |
| Temperature | −40 | 27 | 85 | °C |
| Load capacitance at VREF | | 3 | | pF |
| DC load current drawn from VREF, for 0.1% error | | | 65 | nA |
| Trim temperature (once) | | 27 | | °C |
| Trim supply (once) | | 3.0 | | V |

The trim code is chosen once at 27 °C and 3.0 V as the code whose output is nearest 1.200 V,
and is then held on TRIM4..TRIM0. The code is changed with EN low, or VREF is read only once it
has settled again: a change between codes 15 and 16 with EN high was seen to drive VREF far
above its value for several microseconds. One step moves VREF by 0.267% at tt (trim_step). Over the
200 fixed-seed mismatch samples of `make matching` of 2026-12-26 (tt, 3.0 V, extracted core)
the largest step is 0.293%, in sample 192 from code 15 to 16, where the 16-unit segment meets
the sum of the lower ones. Two earlier circuits, whose other devices reorder the draws, gave
0.294% and 0.306% there, the second 0.006% over the 0.3% of trim_step,
which the specification judges at the corners without mismatch (0.2692% worst), so the
midscale step stands in `signoff/pending`. The table gives the ends of the
range at 27 °C and 3.0 V, and the room of the project row trim_room, which is the distance
from 1.200 V to the nearer end at the worst of 2.4, 3.0 and 3.6 V
(`signoff sim signoff/sopar.toml drift --corner C --samples 0 --at temp=27` of 2026-12-25 at
each corner C, extracted core).

| Corner | Kept code | Code 0 | Code 31 | Room (trim_room, ≥ 1.8%) |
|---|---|---|---|---|
| tt | 15 | −3.96% | +4.19% | 3.95% |
| ss | 15 | −3.94% | +4.19% | 3.94% |
| ff | 15 | −3.96% | +4.19% | 3.96% |
| sf | 13 | −3.53% | +4.69% | 3.52% |
| fs | 16 | −4.10% | +4.02% | 4.01% |
| ff_passives_high | 15 | −3.84% | +4.33% | 3.84% |

The range is narrower than the specification's ±4.5% and is not widened. Over 31 steps,
±4.5% needs a nominal step of 0.29%, while mismatch already raises the largest step from
0.267% to 0.293 to 0.306%, so a wider range would miss the 0.3% of trim_step by more. A larger step would also
mean a new core layout. The range has to cover the spread that mismatch adds to each corner's
untrimmed output. In the model's 10,000 draws at tt (`make yield` of 2026-12-25, model) the
output at code 16 before trim has a σ of 0.363% and lies from −1.08% to +1.60% from
1.200 V, the kept codes run from 10 to 20, no draw keeps code 0 or 31, and every draw's own
ends lie at least 2.65% from 1.200 V. Over the 200 transistor samples of `make matching` the
kept codes run from 11 to 18 and the room is at least 3.00%. trim_room asks for 4 σ of the
model's spread and one step, rounded up to 1.8%, at every corner and supply.

Only the 3 pF load was simulated. Another capacitance at VREF loads VBG through Rd1 and so
enters the loop, and is not characterized.

## Electrical characteristics

Run: `signoff run signoff/sopar.toml` of 2026-12-26 (in `make test`, signoff 1.6c), unless a
row names another. In that run sopar_core is simulated from its extracted layout (capacitance
extracted, no wire resistance) and the other four leaves from their netlists with estimated
wire loads, which is written *extracted core* below. signoff's own tables call these figures
"on the schematic", because not every leaf is drawn. The row ptat_r1 comes from
`signoff sim signoff/sopar_core.toml core --corner C --samples 0` of 2026-12-25 at each corner
C, also with the core extracted. model_agreement and model_drift come from
`signoff sim signoff/sopar.toml model --corner tt --samples 0` of 2026-12-25 (in `make yield`),
and noise_working_point from `signoff sim signoff/sopar.toml noise --corner tt --samples 0` of
the same day (in `make plots`).

| Corner | Transistors | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 3.0 V | 27 °C | typical |
| ss | ss | 2.4 V | −40 °C | high |
| ff | ff | 3.6 V | 85 °C | low |
| sf, fs | sf, fs | 2.4 V | −40 °C | typical |
| ffph (ff_passives_high) | ff | 3.6 V | 85 °C | high |

The drift, value and trim_step rows trim at 27 °C and 3.0 V, sweep −40 to 85 °C themselves,
and give the worst of 2.4, 3.0 and 3.6 V at each corner. Rows marked *project* are the
project's own, and *stretch* rows gate nothing.

| Row | Limit | tt | ss | ff | sf | fs | ffph | Source |
|---|---|---|---|---|---|---|---|---|
| function_typical (drift at tt, 3.0 V) | ≤ 40 ppm/°C | 7.72 | | | | | | extracted core |
| drift | ≤ 40 ppm/°C | 7.76 | 8.51 | 9.06 | 26.6 | 18.8 | 9.32 | extracted core |
| drift_matching (worst of 50 samples) | ≤ 60 ppm/°C | 37.6 | | | | | | extracted core |
| value | 1.194 to 1.206 V | 1.1994 to 1.1995 | 1.1995 to 1.1997 | 1.1994 to 1.1995 | 1.1986 to 1.1987 | 1.2007 to 1.2008 | 1.2009 to 1.2011 | extracted core |
| trim_step | ≤ 0.3% | 0.2666 | 0.2662 | 0.2668 | 0.2692 | 0.2652 | 0.2670 | extracted core |
| trim_room (project, nearer end of the range) | ≥ 1.8% | 3.95 | 3.94 | 3.96 | 3.52 | 4.01 | 3.84 | extracted core |
| wake_enable | ≤ 10 µs | 4.76 | 7.32 | 3.89 | 5.11 | 5.98 | 6.54 | extracted core |
| wake_supply | ≤ 10 µs | 3.92 | 4.78 | 5.21 | 3.60 | 2.65 | 6.50 | extracted core |
| startup (100 µs after a 1 ms ramp) | 1.14 to 1.26 V | 1.2026 | 1.2010 | 1.2028 | 1.2071 | 1.1988 | 1.2044 | extracted core |
| current_on | ≤ 40 µA | 37.5 | | | | | | extracted core |
| current_off | ≤ 100 nA | 0.51 | 0.33 | 4.63 | 0.33 | 0.34 | 4.63 | extracted core |
| psrr (DC, worst of codes 0, 16, 31) | ≥ 50 dB | 80.4 | 71.3 | 66.6 | 62.2 | 80.4 | 66.0 | extracted core |
| phase_margin | ≥ 55° | 65.1 | 72.4 | 58.4 | 70.2 | 67.8 | 67.5 | extracted core |
| model_agreement | ≤ 0.5 mV | 0.041 | | | | | | model against extracted core |
| drift_typical_stretch (stretch) | ≤ 12 ppm/°C | 7.72 | | | | | | extracted core |
| wake_enable_stretch (stretch) | ≤ 3 µs | 4.76 | 7.32 | 3.89 | 5.11 | 5.98 | 6.54 | extracted core |
| wake_supply_stretch (stretch) | ≤ 3 µs | 3.92 | 4.78 | 5.21 | 3.60 | 2.65 | 6.50 | extracted core |
| wake_peak (project) | ≤ 1.26 V | 1.2026 | 1.2010 | 1.2028 | 1.2075 | 1.1988 | 1.2044 | extracted core |
| ramp_peak (project) | ≤ 1.26 V | 1.2026 | 1.2010 | 1.2045 | 1.2074 | 1.1988 | 1.2044 | extracted core |
| wake_short_off (project, 1 µs off) | ≤ 10 µs | 4.30 | 5.93 | 3.30 | 4.12 | 4.68 | 5.80 | extracted core |
| dip_settle (project, worst of 12 dips) | ≤ 10 µs | 5.49 | 6.65 | 5.13 | 5.15 | 5.36 | 7.78 | extracted core |
| dip_peak (project, outside the return windows) | ≤ 1.26 V | 1.2026 | 1.2010 | 1.2039 | 1.2075 | 1.1988 | 1.2044 | extracted core |
| dip_spike (project, return windows) | ≤ 1.3 V | 1.2258 | 1.0443 | 1.2190 | 0.8027 | 1.2425 | 1.2243 | extracted core |
| dip_final (project, lowest settled value after a dip) | 1.14 to 1.26 V | 1.2026 | 1.2010 | 1.2028 | 1.2071 | 1.1988 | 1.2044 | extracted core |
| startup_skew_plus (project, +1 mV) | 1.14 to 1.26 V | 1.1904 | 1.1888 | 1.1906 | 1.1946 | 1.1867 | 1.1922 | extracted core |
| startup_skew_minus (project, −1 mV) | 1.14 to 1.26 V | 1.2148 | 1.2132 | 1.2150 | 1.2196 | 1.2109 | 1.2166 | extracted core |
| psrr_working_point (project, code 16) | 1.14 to 1.26 V | 1.2026 | 1.2010 | 1.2028 | 1.2071 | 1.1988 | 1.2044 | extracted core |
| psrr_code0_working_point (project) | 1.12 to 1.185 V | 1.1525 | 1.1620 | 1.1433 | 1.1675 | 1.1599 | 1.1448 | extracted core |
| psrr_code31_working_point (project) | 1.225 to 1.285 V | 1.2502 | 1.2382 | 1.2596 | 1.2448 | 1.2358 | 1.2612 | extracted core |
| psrr_dc_margin (project) | ≥ 80 dB | 80.4 | 71.3 | 66.6 | 62.2 | 80.4 | 66.0 | extracted core, missed |
| psrr_10k (project, worst code) | ≥ 40 dB | 46.4 | 43.8 | 49.2 | 45.9 | 44.8 | 46.9 | extracted core |
| psrr_min (project, 1 Hz to 10 MHz, worst code) | ≥ 0 dB | 8.48 | 7.27 | 8.32 | 5.21 | 7.90 | 9.38 | extracted core |
| loop_working_point (project, code 16) | 1.14 to 1.26 V | 1.2026 | 1.2010 | 1.2028 | 1.2071 | 1.1988 | 1.2044 | extracted core |
| loop_codes_working_point (project, lowest of the 32 codes) | ≥ 1.12 V | 1.1525 | 1.1620 | 1.1433 | 1.1675 | 1.1599 | 1.1448 | extracted core |
| loop_codes_working_point_high (project, highest of the 32 codes) | ≤ 1.285 V | 1.2502 | 1.2382 | 1.2596 | 1.2448 | 1.2358 | 1.2612 | extracted core |
| phase_margin_ff (project, phase_margin at ff) | ≥ 55° | | | 58.4 | | | | extracted core |
| model_drift (project) | ≤ 12 ppm/°C | 7.72 | | | | | | model |
| noise_working_point (project, code 31) | 1.14 to 1.26 V | 1.2502 | | | | | | extracted core |
| ptat_r1 (project, `sopar_core.toml`) | 53.86 to 54.95 mV | 54.16 | 54.21 | 54.10 | 54.06 | 54.21 | | extracted core |

Every binding row is met at every corner in that run. psrr_dc_margin, a project row with
30 dB over the specification's 50 dB at DC, is missed at ss, ff, sf and ff_passives_high and
stands in `signoff/pending` (see Supply rejection). The stretch row wake_enable_stretch is
missed at every corner, and wake_supply_stretch is met at fs (2.65 µs) only. Over 200 fixed-seed mismatch samples at tt
(`make matching` of 2026-12-26 on this circuit, extracted core) the drift after trim has a
median of 13.1 ppm/°C and none over 40 ppm/°C (the worst is 37.6, sample 25), and each set
of 50 has its worst at 37.6, 35.5, 30.0 and 33.1 ppm/°C.

The settling rows run from EN's 50% point (or, for wake_supply, from the instant a 10 µs ramp
crosses 2.4 V) to the last exit from a band of 0.1% around the final value. Currents are
averages over the settled transient. The startup_skew rows repeat the startup row with the
op-amp's input pair skewed by ±1 mV on top of the corner, and the two working_point rows hold
the DC and AC benches to an operating point inside the trim window, each trim code of the
psrr bench with a window of its own, and every code of the loop benches between the bottom of
code 0's and the top of code 31's. ptat_r1 is V(B) − V(E2),
the PTAT drop across R1, at 27 °C at the mid code in the closed loop.

The loop bench opens the loop at the op-amp's output and runs all 32 trim codes, with every
path from the output back to A and B (the core's legs and lead capacitors, the start-up
block) on the feedback side. The margin is lowest at code 3 at every corner: 58.4° at ff with
the crossover at 649 kHz, 65.1° at 571 kHz at tt, and 69.3° at 525 kHz at code 16 at tt.
Every code with TRIM0 set crosses over higher than the even code below it and has 1 to 3°
less margin: at ff the odd codes read 58.4 to 60.8° and the even ones 60.3 to 63.7°. Over the codes and corners the loop gain is at least 51.8 dB at DC and the gain
margin at least 31.7 dB; the op-amp's open-loop gain is near 75 dB.

## Supply rejection

The psrr bench drives VDD with the pins following it, as VDD-domain inputs do, at codes 0, 16
and 31, and sweeps from 1 Hz to 10 MHz. At DC the trim switches no longer set the rejection:
their gates run from the rail VG, which does not follow the supply, and codes 0 and 16 read
within 2 dB of code 31, where every switch is open. What remains follows the bias current,
which moves by 1.2 %/V with the supply and reaches VREF through the piecewise branch (at ff)
and through the op-amp's tail and second stage (at ss and sf). Above the loop's bandwidth the
input pair's gate-to-body capacitance couples the supply into both legs, and a dummy of the
pair's device at A makes the two legs' ripples equal at every corner. Near the crossover
(0.43 to 0.67 MHz over the codes and corners) the rejection stays positive, so VREF never carries more ripple than VDD.

| Supply rejection, worst of codes 0, 16, 31 | tt | ss | ff | sf | fs | ffph | Unit |
|---|---|---|---|---|---|---|---|
| DC | 80.4 | 71.3 | 66.6 | 62.2 | 80.4 | 66.0 | dB |
| 10 kHz | 46.4 | 43.8 | 49.2 | 45.9 | 44.8 | 46.9 | dB |
| Lowest, 1 Hz to 10 MHz | 8.48 | 7.27 | 8.32 | 5.21 | 7.90 | 9.38 | dB |
| Frequency of the lowest | 0.71 | 0.63 | 0.89 | 0.63 | 0.71 | 0.63 | MHz |

From the same run as the table above. Ripple near 0.6 to 0.9 MHz, where a buck converter may
switch, reaches VREF attenuated by only 5 to 9 dB, so it must be filtered ahead of VDD where it
matters.

## Output resistance and load

VREF is the tap of the divider Rd1:Rd2 (2:68 unit resistors) on the op-amp output VBG. The
loop holds VBG, so the output resistance is that of Rd1 in parallel with Rd2, about 17 kΩ,
and every DC current drawn from VREF moves it by about 17 mV per µA (1.4% of the value).
This includes leakage, a resistive load and the mean current of a switched-capacitor input.
The resistance is flat to at least 10 kHz, and with the 3 pF load its pole lies near 3 MHz.

The figures below come from `benches/zout.sp`, the whole circuit at the mid code with the
3 pF load and a test current source at VREF. It finds the output resistance from a 1 Hz AC
current and from a DC sweep of ±200 nA, derives the largest DC load for 0.1% error and the
smallest resistor to VSS for the same error, and then connects that resistor and reads the
error again. Run: `signoff sim benches/datasheet.toml zout --corner C --samples 0` (in
`make datasheet-runs`) of
2026-12-25 at each corner C, extracted core.

| Figure | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| Output resistance at 1 Hz | 16.91 | 18.56 | 15.03 | 16.46 | 16.45 | kΩ |
| Output resistance at 10 kHz | 16.91 | 18.57 | 15.03 | 16.46 | 16.45 | kΩ |
| Largest DC load current for 0.1% | 71.1 | 64.7 | 80.0 | 73.3 | 72.9 | nA |
| Smallest load resistor to VSS for 0.1% | 16.9 | 18.5 | 15.0 | 16.4 | 16.4 | MΩ |
| VREF error with that resistor | 0.100 | 0.100 | 0.100 | 0.100 | 0.100 | % |

The resistance follows the resistor corner (highest at ss). A load must therefore draw at
most 65 nA of DC current, or be no smaller than 18.5 MΩ to VSS, to keep VREF within 0.1%
over all corners. A heavier load needs a buffer.

## Supply current and power-down

| Figure | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| Enabled current (current_on) | 37.5 | 26.2 | 50.3 | 28.6 | 29.1 | µA |
| Power-down current (current_off) | 0.51 | 0.33 | 4.63 | 0.33 | 0.34 | nA |

The chopped mode's devices, idle with CHOP low, add about 0.2 nA of leakage to the power-down
current at tt and 2.3 nA at ff (0.29 and 2.38 nA before them).

The specification bounds the enabled current at tt alone (40 µA). The other corners come from
the wake benches of the same sign-off run, which print the current at every corner. The trim's
gate rail VG adds 0.5 µA, and the supply monitor and the bias cell's running sense (BK) add
about 1.9 µA. At ff the enabled current is 50.3 µA, because the op-amp's output source is
mirrored from the PTAT bias and grows with the load of the legs and divider at hot and
low-resistance corners.

While EN is low, VBG is pulled to VSS, so VREF falls to VSS through Rd2. BOOST's timing
capacitor is emptied in a few nanoseconds while EN is low, so a short power-down re-arms the
fast charge. The row wake_short_off uses a power-down of 1 µs from the settled state. A
power-down of 100 ns was also simulated (`benches/wake_short.sp`, run as
`signoff sim benches/datasheet.toml wake_short --corner C --samples 0` of 2026-12-25 at each
corner C, extracted core). BOOST fired again after it, and VREF settled within 0.1% in the
times below. 100 ns is the shortest time that EN may stay low: power-downs of 10 ns and 30 ns
at ff_passives_high were seen to drive VREF far above its value before it settled.

| Figure after a 100 ns power-down | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| BOOST length | 1.98 | 2.63 | 1.52 | 1.95 | 2.35 | µs |
| Settling from EN to within 0.1% | 4.07 | 5.33 | 2.97 | 3.62 | 4.14 | µs |
| Highest VREF over both enables | 1.2026 | 1.2010 | 1.2029 | 1.2079 | 1.1988 | V |

## Start-up

At enable the bias cell starts first, seeded by its start-up device until both NBIAS and BK (a
copy of the cell's current into a resistor) show it running, and BOOST then lifts A and B to a
replica V_EB for about 1.5 to 2.5 µs. The wake-up from EN takes 3.9 µs (ff) to 7.3 µs (ss),
and 4.8 µs at tt (row wake_enable). Most of the time at ss is the loop's own settling of the
last 0.3 V, with an error of a few mV across the input pair into the 1.25 pF Miller
capacitor. The 3 µs stretch rows are missed at every corner (doc/failures.md).

After a power-down of at least 100 ns VREF approaches its value from below. Its highest value
after enable, after the short power-down and on a 10 µs supply ramp is at most 1.7 mV above its
final value at every corner (ramp_peak at ff, 1.2045 V against a settled 1.2028 V; rows
wake_peak and ramp_peak, 1.2075 V at sf the highest), so an ADC that samples VREF during the
wake-up sees it at most 0.14% above its final value. At the crossing of fast
transistors, 85 °C and 2.4 V with low passives, which is run outside CI, it peaks at 1.2022 V
(doc/crossings.md). In the first microseconds after EN rises, while the legs start, VREF can
swing below its value before it rises to it (see the wake-up curve). With EN tied to VDD on a
slow supply ramp the BOOST timer is held until the bias cell runs, and the startup rows show
VREF inside the trim window 100 µs after a 1 ms ramp, with the input pair skewed either way.

## Supply dips with EN held high

A supply dip below the operating range while EN stays high is a brown-out, and the start-up
block handles it as a new wake-up. A supply monitor, a replica of the op-amp's input pair at
its current density, fed by a tail unit and gated by a pnp's V_EB, raises DIP once VDD no
longer covers A, the pair's V_SG and the tail's saturation (table below). While DIP is high the op-amp holds VBG in the zero state
and BOOST's timer is empty, so the loop cannot wind up against a supply that cannot carry it.
When the supply returns, the fast charge fires as at enable. A deeper dip also stops the bias
cell, and its start-up reads BK rather than NBIAS, which keeps charge through a dip to 0 V.
A collapse of VBG that the monitor does not see (a fast supply fall at tt) fires one more
fast charge at the next rising edge of ZS, VBG below an nfet threshold.

| Supply monitor, supply falling and rising over 200 µs | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| VDD at which DIP rises | 1.80 | 2.05 | 1.59 | 2.10 | 1.93 | V |
| VDD at which DIP falls again | 1.82 | 2.06 | 1.61 | 2.12 | 1.94 | V |

Run: `signoff sim benches/datasheet.toml dip_threshold --corner C --samples 0` (in
`make datasheet-runs`) of 2026-12-25 at each corner C, extracted core. The threshold follows
the first stage's own headroom, so it sits highest at the slow pfet corners, cold, and DIP
falls again by 2.12 V at sf, 0.28 V below the operating range. The two thresholds lie 15 to
20 mV apart in this run. The threshold was not run over mismatch or at the crossings.

The dip bench (`benches/dip.sp`) ties EN to VDD through 1 kΩ at the mid code with the 3 pF
load. After a 10 µs ramp to the corner's supply it applies twelve dips, each followed by 20 µs
at the corner's supply: to 0, 0.8, 1.4 and 2.0 V, held 3 µs and 30 µs with 1 µs edges, and
held 30 µs with a 1 µs fall and a 0.1 µs return. `measure.py dip` takes every instant from the
schedule, checks the recorded supply against it, and measures each dip's settling from the end
of its return edge to the last exit from 0.1% of the value before the next dip. The return
edge and the 0.5 µs after it are judged apart, as the supply edge's feedthrough (dip_spike),
and the value that VREF settles to after each dip must lie in the trim window (dip_final).

| Figure, worst of the twelve dips | tt | ss | ff | sf | fs | ffph | Unit |
|---|---|---|---|---|---|---|---|
| Settling from the supply's return (dip_settle) | 5.49 | 6.65 | 5.13 | 5.15 | 5.36 | 7.78 | µs |
| Highest VREF outside the return windows (dip_peak) | 1.2026 | 1.2010 | 1.2039 | 1.2075 | 1.1988 | 1.2044 | V |
| Highest VREF in the return windows (dip_spike) | 1.2258 | 1.0443 | 1.2190 | 0.8027 | 1.2425 | 1.2243 | V |

From the sign-off run named under Electrical characteristics, extracted core. The highest
values outside the return windows are the settled values, so the recovery does not overshoot.
The largest feedthrough, 44 mV above the value, follows the 0.1 µs return from 2.0 V at fs.
A return from 2.0 V at ff_passives_high (3.6 V, 85 °C), where the core keeps running through
the dip, first pulls VREF down to about 0.77 V for a few µs (see the curve); its cause was not
traced. Supply steps inside the operating range also move VREF: with EN high, a fall of 0.6 V
in 1 µs and a step of 0.2 V in 0.1 µs, both within 2.4 to 3.6 V, were seen to pull VREF far
outside 0.1% for several microseconds, so VDD must be filtered where VREF is in use through
such steps. Other depths, other holds and edges faster than 0.1 µs were not simulated. At the
crossings ff_low_supply and ss_passives_low the worst settling is 4.16 and 4.17 µs (`make
crossings`).

## Chopped mode

With CHOP high, the op-amp's large input pair is switched off and a small PMOS pair (80 µm²
a device) drives the Miller node through a folded cascode. The pair's inputs are chopped
between A and B, and two output choppers sit at the cascode sources and at the mid nodes of
the top current sources, so the pair's, the sinks' and the top sources' offsets reach the
output as a square wave at the clock frequency, which the Miller capacitor turns into a
triangle. A ripple loop reads the pair's and sinks' offset at the folding nodes, where it is
still DC, with a chopped sense stage and a Miller integrator, and cancels it with a correction
pair. The correction refers to the integrator's own input level, so while the loop is held
(about 5 µs after enable, and whenever DIP is high) its integrator is reset to no correction
and its release moves nothing. The clock (sopar_clock) steers a PB copy into one ramp
capacitor a phase against a PB copy into a resistor, so its frequency follows the resistor
and capacitor, not the bias current. The
chopped mode adds 2.0 µA at tt (39.5 against 37.5 µA), the clock's 1.38 µA included; the large pair's 6 µA is off.

| Row (chopped mode) | Limit | tt | ss | ff | sf | fs | ffph |
|---|---|---|---|---|---|---|---|
| chop_clock (project) | 1.2 to 3.0 MHz | 1.81 | 1.43 | 2.28 | 1.85 | 1.79 | 1.34 |
| chop_wake, from EN (project) | ≤ 10 µs | 5.71 | 7.43 | 4.55 | 6.06 | 5.79 | 7.38 |
| chop_wake_supply, 10 µs ramp at the kept code (project) | ≤ 10 µs | 5.62 | 6.95 | 6.14 | 5.60 | 4.53 | 8.16 |
| chop_wake_supply_hot, the same ramp at 3.6 V and 85 °C (project) | ≤ 10 µs | 6.96 | 7.92 | | | 7.02 | |
| chop_final_supply_hot, settled VREF of that ramp (project) | 1.14 to 1.26 V | 1.2029 | 1.2028 | | | 1.2046 | |
| chop_peak_supply_hot, highest VREF of that ramp (project) | ≤ 1.26 V | 1.203 | 1.203 | | | 1.205 | |
| chop_ripple, peak to peak at VREF (project) | ≤ 0.6 mV | 0.266 | 0.219 | 0.213 | 0.118 | 0.257 | 0.227 |
| chop_peak, chop_peak_supply (project) | ≤ 1.26 V | 1.206 | 1.204 | 1.207 | 1.211 | 1.201 | 1.208 |
| chop_current (project) | ≤ 40 µA | 39.5 | | | | | |

The clocked output's average differs from the mean of the chopper's two static phases (the
clock held and the ripple loop held at no correction) by −1.1 to +3.2 µV at the op-amp's input
and −0.033 to +0.028 mV at VREF over the six corners at −40, 27 and 85 °C (rows chop_residual_in,
±50 µV, and chop_residual_vref, ±0.6 mV). A 10 nA step into leg B with the clock running,
about 4 mV at VREF, overshoots by at most 0.81 % (chop_step, ≤ 13 %). With the clock stopped in
phase 1 the loop's highest crossover over the 32 codes is 0.48 to 0.80 MHz over the corners,
and its phase margin is at least 94.3° (ff, code 3). These figures
are from the schematic runs of `signoff run signoff/sopar.toml` with the core extracted. The
supply ramp of chop_wake_supply starts at the code kept in the plain mode (nearest 1.200 V at
27 °C and 3.0 V) and is simulated with 1 ns steps; the enable bench uses 10 ns steps, which
gave chop_wake within 0.27 µs of 1 ns steps at every corner and crossing (scratch runs).

At every corner crossed with 2.4 and 3.6 V and −40 and 85 °C (`make chop-crossings` of
2026-12-26 on this circuit, schematic with the core extracted), VREF settles within 7.65 µs of
EN and within 8.20 µs of the ramp's 2.4 V crossing. At 2.4 V and 85 °C it overshoots after
enable to 1.279 V at tt, 1.263 V at ss, 1.332 V at ff and 1.464 V at fs, above 1.26 V from 0.4 to 0.8 µs
after EN, and then settles as usual; the plain mode does not (1.207 V at most there, scratch
runs of the wake bench at the five locked process corners). Where
the supply can sit near 2.4 V while hot, a load on VREF that must not see more than 1.26 V
should be connected only from 1 µs after enable, or the part run in the plain mode.

Not yet characterized: the chopped mode's drift, value after its own trim, mismatch and noise
(all in `signoff/pending`), and its supply dips with EN held high. The ripple figures above
hold without mismatch: in eight fixed-seed mismatch samples of the chop bench at tt with 1 ns
steps (`signoff sim` of 2026-12-26 on this circuit, a scratch deck, extracted core) the ripple
was 0.12 to 2.80 mV, up to several times the 0.6 mV of chop_ripple, and in samples 4 and 7
(2.3 and 2.8 mV) VREF never stayed within 0.1% to the end of the run. The ripple loop does not
read the top sources' mismatch. The stretch aim of 0.15 mV of ripple is met at sf only.

## Noise

The noise figures are an estimate from ngspice's `.noise` on the whole circuit at tt and
3.0 V, because ngspice has no noise in a transient. They are taken at code 31, where every
segment switch is open, because a fully-on nfet_g5v0d10v5 gives negative thermal noise in the
kit's models. At that code the trim buffers' pull-downs and the EN and BOOST pull-downs are
still fully on, and the bench prints every device's share so that they can be seen. Run:
`signoff sim signoff/sopar.toml noise --corner tt --samples 0` in `signoff run
signoff/sopar.toml` of 2026-12-25, extracted core. VREF is 1.2502 V at that code.

| Figure | Value | Unit |
|---|---|---|
| Density at 10 Hz | 12.1 | µV/√Hz |
| Density at 1 kHz | 1.28 | µV/√Hz |
| Integrated, 0.1 to 10 Hz | 82.1 | µV rms |
| Integrated, 10 Hz to 100 kHz | 174 | µV rms |

| Share of the output noise power | 0.1 to 10 Hz | 10 Hz to 100 kHz |
|---|---|---|
| pnp | 99.0% | 53.1% |
| of it, the pnps' flicker generators | 98.9% | 44.0% |
| Q1 (two units) | 44.4% | 24.6% |
| Q2 (sixteen units) | 54.6% | 28.6% |
| QK (knee) | 3 × 10⁻⁶% | 9 × 10⁻⁵% |
| replica pnps of the fast charge | under 10⁻²⁵% | under 10⁻²⁵% |
| R_B's own thermal noise | 8 × 10⁻⁵% | 0.21% |
| pfet | 0.2% | 14.3% |
| nfet | 0.8% | 10.2% |
| poly resistors | 0.01% | 22.3% |

Below 10 Hz the noise is the flicker noise of the core's pnps. The kit's card places it in the
base current (KF 4.9 × 10⁻¹¹, AF 1.3), so it is the base-current flicker of Q1 and Q2; each Q1
unit gives 22%, and the sixteen Q2 units 3.4% each. The base currents return through R_B at
the shared base node NB, but R_B does not set this noise: the same bench with R_B halved (two
units instead of four, core schematic, scratch copy) gave 82.8 µV rms from 0.1 to 10 Hz
against 82.1 µV. That points to the flicker current acting through each pnp's own junction,
whose V_EB difference between the legs reaches VREF with the core's PTAT gain of about 11. R_B can therefore be chosen for the
curvature alone; lower noise needs more emitter area or a lower PTAT gain, and a chopped
op-amp would remove the op-amp's share but not the pnps'. QK and the replica pnps are off at
27 °C and in the working state, and the knee's share stays negligible. Above 10 Hz the input
pair and the nfet mirror of the op-amp and the thermal noise of R1 and R2 join in. Ten
generators give a negative part, the largest of them (the TRIM0 buffer's pull-down)
−1.4 × 10⁻⁵% of the power from 10 Hz to 100 kHz, and none gives nan, so
the figures are not lowered by them.

## Curves

The curves are drawn by `doc/plots.py` from the runs of `make plots` of 2026-12-25. Each run
is `signoff sim signoff/sopar.toml BENCH --corner C --samples 0`, with the core extracted and
the other leaves from their netlists. The drift runs add `--at temp=27 --at vdd=3.0`.

![VREF against temperature](vref_temperature.png)

VREF against temperature at the five corners, each at its own kept code and at 3.0 V, from
the drift bench (`temp.dat`, drift runs at tt, ss, ff, sf and fs). The sf and fs curves
show the base-current term moved by the pnp's β, which is lowest at sf and highest at fs.

![Trim transfer](trim.png)

VREF against trim code at 27 °C and 3.0 V at tt, from the drift bench (`trim_ref.dat`, drift
run at tt). The kept code is marked.

![Wake-up](wake.png)

VREF after EN rises following a long power-down at tt, ss and ff, from the wake bench
(`wake.dat`, wake runs at tt, ss and ff). The dashed line is the 10 µs limit.

![Supply dips](dip.png)

VREF after each of the twelve supply dips of the dip bench at ss and ff_passives_high, from the
end of the return edge, with EN tied to the supply (`dip.dat`, dip runs at ss and
ff_passives_high). The dashed line is the 10 µs limit.

![PSRR](psrr.png)

Supply rejection at VREF against frequency at tt, 1 Hz to 10 MHz, at codes 0, 16 and 31, from
the psrr bench (`psrr_code0.dat`, `psrr_code16.dat` and `psrr_code31.dat`, psrr run at tt).

![Loop gain](loop.png)

Magnitude and phase of the op-amp loop gain with the 3 pF load at code 16 and at code 3, where
the margin is least, at tt and ff, from the loop bench (`loop_code3.dat` and
`loop_code16.dat`, loop runs at tt and ff of `make plots` on 2026-12-26, extracted core). The
phase margin is 65.1° at 571 kHz and 69.3° at 525 kHz at tt, and 58.4° at 649 kHz and 63.4°
at 607 kHz at ff.

![Noise density](noise.png)

Output noise density at VREF at tt and code 31, from the noise bench (`noise_density.dat`,
noise run at tt). It is an estimate from `.noise`.

![Mismatch drift](mismatch.png)

Distribution of the drift after trim at tt and 3.0 V, from 10,000 draws of the model against
the 50 fixed-seed samples of the transistors with the core extracted
(`build/yield/model_drift.csv` and `samples_drift.csv`, from `make yield`).

![The drawn core](layout.png)

The drawn core (pnp array, resistor row and lead capacitors), 28 920 µm², from
`build/layout/sopar_core.gds` of `make layout`, drawn by `layout/plot.py` (`make layout-png`).

## Curvature compensation for the substrate pnp

The technique follows A 2.2-V 2.9-ppm/°C BiCMOS bandgap voltage reference with full
temperature-range curvature-compensation (section 2). There the cold end is corrected by the
base currents of the core transistors through resistors, whose β(T) gives an exponential
term, and the hot end by a transistor driven from the PTAT node. SOPAR keeps both terms, but
its substrate pnp_05v5_W3p40L3p40 differs from the paper's npn in three ways, and the terms
were refitted to the kit's model card.

**V_EB curvature.** The paper writes V_BE(T) = V_G0 − m·V_T − (η − α)·V_T·ln T (equation 1),
with η between 3 and 4 (3.45 typical). The kit's card for this pnp sets XTI = 5 and
EG = 1.125 V, so η is near 5. The leg currents are nearly PTAT (α near 1, a little less
because res_high_po has a positive temperature coefficient), so the curvature term is about
4·V_T·ln T, about 1.6 times the paper's 2.45·V_T·ln T, and both correction terms must be
larger. Fitted to the simulated pnp unit at 1 µA and 0.125 µA, η is 5.41 with an emission
coefficient of 1.009 (see Model and trim yield). With these card values the zero-TC VBG is
about 1.235 V, and the divider Rd1:Rd2 of
2:68 maps it to 1.200 V.

**β(T).** The paper takes β(T) = β∞·exp(−ΔE_G/kT) (equation 4), so its base-current term
varies as V_T·exp(ΔE_G/kT) (equation 5). The kit's card instead uses the power law
β(T) = β(T0)·(T/T0)^XTB with XTB = 1.692 and T0 = 30 °C (its TREF). The two laws have the
same slope at T0 when ΔE_G = XTB·k·T0, about 44 meV. Matched there, the exponential law lies
6% below the card's β at −40 °C and 2% below at 85 °C. In SOPAR the base currents of Q1 and Q2
return through the shared base node NB and R_B, so V_NB = R_B·(I_A + I_B)/(β(T) + 1) lifts
both emitters equally and drops out of ΔV_EB. With PTAT leg currents, V_NB varies about as
T^(1 − XTB), that is T^−0.7, which bends the cold end up. β is not trimmed, and in the kit's
models it is set by the n-well sheet parameter, so it moves from about 8 at sf to about 34 at
fs (about 19 at tt). The PTAT trim turns a change of V_NB into a slope error, so V_NB is held
near 8 mV at 27 °C, the base-current term corrects only part of the curvature, and the
piecewise branch carries most of it. The worst drift corners are therefore sf and fs. Fitted
to the pnp unit's simulated β at tt, the power law is within 0.28% over −40 to 85 °C and the
exponential law within 3.27%, and with the exponential law the model would miss the
transistors by 0.254 mV instead of 0.038 mV.

**Substrate collector.** The collector of pnp_05v5 is the p-substrate, tied to VSS. The
paper's core senses and feeds back the collector currents of its npn pair (section 2,
equations 9 and 10), which is not possible here. SOPAR is a voltage-mode cell instead: the
op-amp output VBG drives the emitters through R2a and R2b, and a two-stage Miller op-amp with
a PMOS input pair holds A equal to B (its input common mode is 0.45 to 0.85 V over the
corners). The op-amp's offset then reaches VBG multiplied by the gain of about 11, which is
the offset term of Features and limitations of CMOS voltage references (section 2.1), and
after the trim it becomes about 31 ppm/°C per mV. The input devices are therefore
3600 µm² each, and the offset is still the largest random term of the matching row. The
piecewise transistor QK is also a substrate pnp, so its collector current is taken as the
difference between a copy of the PTAT current that feeds it and a copy of the current at its
base node. Half of it is passed into NB above a knee near 45 °C.

## Model and trim yield

The Python model (`model/sopar_model.py`) solves the core's equations for one trim code and
one mismatch draw at every temperature. The op-amp holds V_A − V_B at its offset V_os, so

    I_B·R1 = V_EB1(I_A/2) − V_EB2(I_B/16) − V_os,    I_A·R2a = I_B·R2b − V_os
    V_NB   = R_B·(I_A/(β1 + 1) + I_B/(β2 + 1) + I_PW)
    VBG    = V_NB + V_EB1 + I_A·R2a,                   VREF = VBG·Rd2/(Rd1 + Rd2)

V_EB of one unit follows the Meijer form, V_EB = V_G0(1 − T/T0) + V_EB0·T/T0 +
n(T)·(kT/q)·[ln(I_C/I_0) − η·ln(T/T0)], with an emission coefficient n(T) linear in T. β
of each unit is a power law in T at two emitter currents, and ln β is interpolated in ln I_E
between them. R2b with its segment switches, R2a, R_B and the divider ratio are taken from
the simulated core and trim switches, and R1 from R2a by unit count (3.25 units against 33).
I_PW is the piecewise branch's simulated current, moved by a mismatch of the knee's drive (the
PTAT copy into R_K, with QK's emitter current loading R_K, so that the knee voltage is solved
rather than scaled) and of the branch's mirrors (as a share of their bias current, passed only
while positive). V_os(T) is the op-amp's systematic offset.

The model bench (`model/bench.py`, bench `model`) simulates every parameter at the run's
corner in its own run, through signoff's header and netlists: one pnp unit at 1 µA and
0.125 µA with its base current, the core's resistors and the trim switches at all 32 codes,
and the piecewise branch into NB held at 9.5 mV. It then solves the model without an offset,
simulates the op-amp with its inputs, output and load current at that working point to find
V_os(T), and solves again. It also runs the drift bench's own deck on the whole circuit,
trimmed at 27 °C, checks that the legs run (at least 0.1 V across R2a at every temperature),
and compares VREF from −40 to 85 °C in 1 °C steps. Its decks run at a relative
tolerance of 10⁻⁶, because the default left up to 0.2 mV of VREF unconverged.

| Figure at tt (model bench) | Value |
|---|---|
| Largest difference from the transistors, −40 to 85 °C (model_agreement) | 0.040 mV |
| The same with the exponential β law | 0.251 mV |
| Model's drift at the kept code (model_drift) | 7.72 ppm/°C |
| Transistors' drift in the same run | 7.72 ppm/°C |
| Kept code, transistors and model | 15 and 15 |
| η, n at 27 °C, V_G0 | 5.41, 1.0092, 1.117 V |
| Largest residual of the V_EB fit, both currents | 3.2 µV |
| β at 1 µA and 27 °C, and its power-law exponent | 14.25, 1.843 |
| Largest residual of β, power law and exponential law | 0.28% and 3.27% |
| V_os at 27 °C | 264 µV |
| V_NB at 27 °C | 9.30 mV |
| I_PW at 85 °C | 110 nA |

Run: `signoff sim signoff/sopar.toml model --corner tt --samples 0` of 2026-12-25 (in
`make yield`), whole circuit with the core extracted. The fitted η of 5.41 contains the kit's
XTI of 5 and the part of the leg currents' temperature law that the fit assigns to it. The
exponential β law misses the pnp's simulated β by up to 3.27% over −40 to 85 °C, which moves
V_NB by about 0.2 mV, so the model uses the power law. The planted fault knee_mirror_ratio
(the branch's diode copy without its m = 2) keeps model_agreement near 0.04 mV but raises the
model's drift far over 12 ppm/°C, and the model_drift row catches it (faults check of the same
sign-off run).

`make yield` runs the model over 10,000 mismatch draws at tt and 3.0 V (seed 1), each trimmed
at 27 °C to the code nearest 1.200 V. The spreads are the kit's per-unit mismatch: pnp IS
(with XTI, which the card scales with it) 0.22% and BF 2.5%, res_high_po 0.31% a unit (body
and head), and every device of the piecewise branch and the bias cell that feeds it (the
cell's pfet mirror and nfet pair, its resistor R_S, the PB copies into R_K and into D, the
G mirror, R_K and QK's IS), which gives 6.4% on the knee's drive and 6.4% on the branch's
mirrors. A MOS instance draws its threshold once, so a copy made with m = 2 has a single
unit's spread. The op-amp's whole offset is not computed from the model: it comes from the
op-amp's own Monte Carlo (`make offset`, 100 samples of the op-amp alone at the trimmed
circuit's working point, following it from −40 to 85 °C), which gives 0.337 mV σ at 27 °C and
a change from −40 to 85 °C of 21 µV σ, correlated −0.25 with the offset; the model draws both
together. Not drawn: the trim switches (R_on is under 1% of each segment) and the devices that
are off in the working state. Run: `make yield` of 2026-12-25 (in `make plots`), parameters
from its own model bench run.

| Op-amp offset, `make offset`, 100 samples at tt, 3.0 V | Value |
|---|---|
| σ at 27 °C | 0.337 mV |
| Mean at 27 °C (the systematic offset) | 0.297 mV |
| Worst sample | 1.067 mV (sample 30) |
| σ of the change from −40 to 85 °C | 21.1 µV |
| Samples that did not converge or gave no figure | 0 of 100 |

The same deck gave 0.426 mV σ for the op-amp before it was resized, and 0.318 mV σ (mean
0.284 mV) before the supply-dip hold and the larger kick diode were added. Those devices also
reorder the fixed-seed draws, and whether the difference comes from them or from the new
draws was not separated.

| Trim yield, model, 10,000 draws | Value |
|---|---|
| VREF within ±0.5% of 1.200 V at 27 °C | 100.00% |
| Drift at most 40 ppm/°C | 98.9% |
| Drift at most 12 ppm/°C (stretch) | 37.8% |
| Median drift of one draw | 14.1 ppm/°C |
| Worst of 50 draws at most 60 ppm/°C (drift_matching), 200 sets | 99.0% of sets |
| Worst of 50 draws: median, 10th and 90th percentile, highest | 39.5, 32.6, 49.7, 67.3 ppm/°C |

| Drift after trim, ppm/°C | Mean | σ | Worst |
|---|---|---|---|
| Model, 10,000 draws | 16.1 | 8.0 | 67.3 |
| Transistors, 50 samples, core extracted (circuit before the chopped mode) | 15.4 | 8.0 | 40.0 |
| Transistors, 50 samples, core schematic | 17.0 | 7.1 | 35.0 |
| Model, op-amp offset alone | 13.2 | 6.3 | 57.6 |
| Model, pnp IS and XTI alone | 10.0 | 3.3 | 38.1 |
| Model, piecewise branch alone | 11.2 | 4.1 | 28.5 |
| Model, knee drive and QK alone | 10.0 | 3.1 | 27.8 |
| Model, piecewise mirrors alone | 10.0 | 3.7 | 28.5 |
| Model, resistor ratios alone | 8.2 | 0.8 | 10.1 |
| Model, pnp β alone | 7.7 | 0.4 | 14.9 |

Over 200 transistor samples (`make matching` on this circuit; the model's figures are from
`make yield` on the circuit before the chopped mode) the median drift is 13.1 ppm/°C against the
model's 14.1, and none exceeds 60 ppm/°C (worst 37.6), against 1.0% of the model's sets of 50
that have one. The model's mean lies within 6% of both 50-sample sets and its σ at or above
them, so its yield is more likely low than high. The op-amp offset is still the largest single
term; the median worst of 50 draws, 39.5 ppm/°C, is above the 35 ppm/°C that the margin plan
aims at.
