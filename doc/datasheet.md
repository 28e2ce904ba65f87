# SOPAR 1.200 V bandgap reference

SOPAR is a 1.200 V curvature-compensated bandgap reference for the battery domain of a
low-power radio SoC on SKY130. It runs from 2.4 to 3.6 V on g5v0d10v5 devices and draws
35 µA at the typical corner. It is trimmed once at 27 °C by a 5-bit code on pins, holds its
value within 8 ppm/°C from −40 to 85 °C at the typical corner after that trim, and is powered
down by EN between radio bursts. After EN rises, VREF settles to within 0.1% in under 10 µs
while it drives a 3 pF load (the reference input of the radio ADC).

The core is a voltage-mode cell with substrate pnp devices in a 1:8 emitter ratio (two and
sixteen units). A two-stage Miller op-amp with a PMOS input pair holds the two leg nodes A and
B equal. The base currents of both pnps flow through a shared base resistor R_B, which adds a
β(T) term that lifts the cold end, and a piecewise branch driven from the PTAT bias lifts the
hot end. The trim changes R2b alone, so one code sets both the value and the slope. VREF is
the tap of a resistive divider on the op-amp output VBG. At each rising edge of EN a one-shot
(BOOST) lets two followers lift A and B to a replica V_EB, so both legs conduct at once.

The core (pnp array, ratio resistors and lead capacitors) is drawn and simulated from its
extraction. The op-amp, the piecewise branch, the bias and start-up block and the trim
switches are hand-written netlists.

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

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.4 to 3.6 V | supply of every block |
| VSS | ground | 0 V | ground and substrate, which holds the pnp collectors |
| EN | input | CMOS, VDD domain | high enables the reference and low powers it down (each rising edge fires BOOST) |
| TRIM4..TRIM0 | input | CMOS, VDD domain | static trim code, TRIM4 the most significant bit (a higher code gives a higher output) |
| VREF | output | 1.200 V | reference output, resistive (about 17 kΩ, see below), to VSS while EN is low |

Every input drives a CMOS gate and has no pull resistor, so no input may be left floating. The
testbenches drive EN and the trim pins from VDD or VSS through 1 kΩ.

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
and is then held on TRIM4..TRIM0. One step moves VREF by about 0.27%. Over the 32 codes VREF
spans 1.153 to 1.251 V at tt (1.151 to 1.257 V over the five process corners), and the kept
code at 3.0 V is 15 at tt, ss and ff, 13 at sf and 16 at fs (drift runs of `make plots`).
Only the 3 pF load was simulated. Another capacitance at VREF loads VBG through Rd1 and so
enters the loop, and is not characterized.

## Electrical characteristics

Run: `signoff run signoff/sopar.toml` of 2026-12-25 (in `make test`, signoff 1.6c), unless a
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
| function_typical (drift at tt, 3.0 V) | ≤ 40 ppm/°C | 7.58 | | | | | | extracted core |
| drift | ≤ 40 ppm/°C | 7.68 | 8.38 | 8.32 | 25.9 | 18.3 | 14.3 | extracted core |
| drift_matching (worst of 50 samples) | ≤ 60 ppm/°C | 58.0 | | | | | | extracted core |
| value | 1.194 to 1.206 V | 1.2001 to 1.2003 | 1.2002 to 1.2004 | 1.2001 to 1.2004 | 1.1994 to 1.1996 | 1.2013 to 1.2016 | 1.1986 to 1.1987 | extracted core |
| trim_step | ≤ 0.3% | 0.2668 | 0.2665 | 0.2669 | 0.2693 | 0.2656 | 0.2678 | extracted core |
| wake_enable | ≤ 10 µs | 4.50 | 6.11 | 3.40 | 4.27 | 5.09 | 5.64 | extracted core |
| wake_supply | ≤ 10 µs | 4.67 | 4.35 | 5.14 | 2.55 | 3.70 | 7.40 | extracted core |
| startup (100 µs after a 1 ms ramp) | 1.14 to 1.26 V | 1.2033 | 1.2019 | 1.2035 | 1.2082 | 1.1997 | 1.2052 | extracted core |
| current_on | ≤ 40 µA | 35.1 | | | | | | extracted core |
| current_off | ≤ 100 nA | 0.26 | 0.16 | 2.71 | 0.16 | 0.17 | 2.71 | extracted core |
| psrr (DC) | ≥ 50 dB | 77.2 | 62.1 | 70.8 | 61.4 | 60.5 | 69.1 | extracted core |
| phase_margin | ≥ 55° | 68.5 | 74.9 | 62.5 | 72.7 | 70.3 | 71.0 | extracted core |
| model_agreement | ≤ 0.5 mV | 0.038 | | | | | | model against extracted core |
| drift_typical_stretch (stretch) | ≤ 12 ppm/°C | 7.58 | | | | | | extracted core |
| wake_enable_stretch (stretch) | ≤ 3 µs | 4.50 | 6.11 | 3.40 | 4.27 | 5.09 | 5.64 | extracted core |
| wake_supply_stretch (stretch) | ≤ 3 µs | 4.67 | 4.35 | 5.14 | 2.55 | 3.70 | 7.40 | extracted core |
| wake_peak (project) | ≤ 1.26 V | 1.2033 | 1.2019 | 1.2035 | 1.2082 | 1.1997 | 1.2052 | extracted core |
| ramp_peak (project) | ≤ 1.26 V | 1.2033 | 1.2019 | 1.2035 | 1.2082 | 1.1997 | 1.2052 | extracted core |
| wake_short_off (project, 1 µs off) | ≤ 10 µs | 4.47 | 6.02 | 3.33 | 4.21 | 5.06 | 5.50 | extracted core |
| startup_skew_plus (project, +1 mV) | 1.14 to 1.26 V | 1.1910 | 1.1896 | 1.1912 | 1.1956 | 1.1875 | 1.1929 | extracted core |
| startup_skew_minus (project, −1 mV) | 1.14 to 1.26 V | 1.2155 | 1.2141 | 1.2158 | 1.2207 | 1.2119 | 1.2175 | extracted core |
| psrr_working_point (project) | 1.14 to 1.26 V | 1.2033 | 1.2019 | 1.2035 | 1.2082 | 1.1997 | 1.2052 | extracted core |
| loop_working_point (project) | 1.14 to 1.26 V | 1.2033 | 1.2019 | 1.2035 | 1.2082 | 1.1997 | 1.2052 | extracted core |
| model_drift (project) | ≤ 12 ppm/°C | 7.57 | | | | | | model |
| noise_working_point (project, code 31) | 1.14 to 1.26 V | 1.2509 | | | | | | extracted core |
| ptat_r1 (project, `sopar_core.toml`) | 53.86 to 54.95 mV | 54.21 | 54.28 | 54.15 | 54.14 | 54.28 | | extracted core |

Every binding row is met at every corner in that run. The stretch rows wake_enable_stretch
and wake_supply_stretch are missed (wake_supply_stretch is met at sf alone). The matching row
is met with a small margin: a netlist that only reorders the fixed-seed mismatch draws read
63.0 ppm/°C, and the same circuit with the core's schematic reads 50.3 ppm/°C.

The settling rows run from EN's 50% point (or, for wake_supply, from the instant a 10 µs ramp
crosses 2.4 V) to the last exit from a band of 0.1% around the final value. Currents are
averages over the settled transient. The startup_skew rows repeat the startup row with the
op-amp's input pair skewed by ±1 mV on top of the corner, and the two working_point rows hold
the DC and AC benches to an operating point inside the trim window. ptat_r1 is V(B) − V(E2),
the PTAT drop across R1, at 27 °C at the mid code in the closed loop.

At tt the loop gain is 53.6 dB at DC and crosses unity at 727 kHz with a gain margin of
19.6 dB, so the op-amp's open-loop gain is near 75 dB. Above about 20 Hz the supply
rejection falls by 20 dB a decade, from 77.2 dB at DC to 43.0 dB at 1 kHz and 23.0 dB at
10 kHz (`signoff sim signoff/sopar.toml psrr --corner tt --samples 0`, in `make plots`).
Supply ripple in the audio range and above therefore reaches VREF and must be filtered ahead
of VDD where it matters.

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
| Output resistance at 1 Hz | 16.89 | 18.52 | 15.02 | 16.43 | 16.42 | kΩ |
| Output resistance at 10 kHz | 16.89 | 18.53 | 15.02 | 16.43 | 16.42 | kΩ |
| Largest DC load current for 0.1% | 71.3 | 64.9 | 80.1 | 73.6 | 73.1 | nA |
| Smallest load resistor to VSS for 0.1% | 16.9 | 18.5 | 15.0 | 16.4 | 16.4 | MΩ |
| VREF error with that resistor | 0.100 | 0.100 | 0.100 | 0.100 | 0.100 | % |

The resistance follows the resistor corner (highest at ss). A load must therefore draw at
most 65 nA of DC current, or be no smaller than 18.5 MΩ to VSS, to keep VREF within 0.1%
over all corners. A heavier load needs a buffer.

## Supply current and power-down

| Figure | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| Enabled current (current_on) | 35.1 | 24.4 | 47.0 | 26.7 | 27.2 | µA |
| Power-down current (current_off) | 0.26 | 0.16 | 2.71 | 0.16 | 0.17 | nA |

The specification bounds the enabled current at tt alone (40 µA). The other corners come from
`signoff sim signoff/sopar.toml wake --corner C --samples 0` (ss and ff, in `make plots`) and
from the wake_short runs below (sf and fs), all of 2026-12-25 with the extracted core. At ff
the enabled current is 47.0 µA, because the op-amp's output source is mirrored from the PTAT
bias and grows with the load of the legs and divider at hot and low-resistance corners.

While EN is low, VBG is pulled to VSS, so VREF falls to VSS through Rd2. BOOST's timing
capacitor is emptied in a few nanoseconds while EN is low, so a short power-down re-arms the
fast charge. The row wake_short_off uses a power-down of 1 µs from the settled state. A
power-down of 100 ns was also simulated (`benches/wake_short.sp`, run as
`signoff sim benches/datasheet.toml wake_short --corner C --samples 0` of 2026-12-25 at each
corner C, extracted core). BOOST fired again after it, and VREF settled within 0.1% in the
times below. No power-down shorter than 100 ns was simulated.

| Figure after a 100 ns power-down | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| BOOST length | 2.64 | 3.80 | 1.95 | 2.82 | 3.38 | µs |
| Settling from EN to within 0.1% | 4.41 | 5.86 | 3.29 | 4.08 | 4.98 | µs |
| Highest VREF over both enables | 1.2033 | 1.2019 | 1.2035 | 1.2082 | 1.1997 | V |

## Start-up

VREF approaches its value from below. Its highest value after enable, after the short
power-down and on a 10 µs supply ramp equals its final value at every corner (rows wake_peak
and ramp_peak), so an ADC that samples VREF during the wake-up never sees it above its final
value. In the first 1.5 µs after EN rises, while the legs start, VREF rings between about
0.25 and 0.9 V before it rises to its value (see the wake-up curve). With EN tied to VDD on
a slow supply ramp the BOOST timer is held until the bias cell runs, and the startup rows
show VREF inside the trim window 100 µs after a 1 ms ramp, with the input pair skewed either
way.

## Noise

The noise figures are an estimate from ngspice's `.noise` on the whole circuit at tt and
3.0 V, because ngspice has no noise in a transient. They are taken at code 31, where every
segment switch is open, because a fully-on nfet_g5v0d10v5 gives negative thermal noise in the
kit's models. At that code the trim buffers' pull-downs and the EN and BOOST pull-downs are
still fully on, and the bench prints every device's share so that they can be seen. Run:
`signoff sim signoff/sopar.toml noise --corner tt --samples 0` of 2026-12-25 (in
`make plots`), extracted core. VREF is 1.2509 V at that code.

| Figure | Value | Unit |
|---|---|---|
| Density at 10 Hz | 12.6 | µV/√Hz |
| Density at 1 kHz | 1.38 | µV/√Hz |
| Integrated, 0.1 to 10 Hz | 84.4 | µV rms |
| Integrated, 10 Hz to 100 kHz | 198 | µV rms |

| Share of the output noise power | 0.1 to 10 Hz | 10 Hz to 100 kHz |
|---|---|---|
| pnp | 93.5% | 40.9% |
| nfet | 6.2% | 23.1% |
| pfet | 0.2% | 18.7% |
| poly resistors | 0.01% | 17.3% |

Below 10 Hz the noise is the flicker noise of the core's pnps, as the kit's card gives it, and
the two Q1 units give 21% each. Above it the input pair and the nfet mirror of the op-amp and
the thermal noise of R1 and R2 join in. Eight fully-on nfet_g5v0d10v5 devices give a negative
thermal part, the largest of them (the TRIM0 buffer's pull-down) −1.2 × 10⁻⁵% of the power from
10 Hz to 100 kHz, and none gives nan, so the figures are not lowered by them. A chopped op-amp
would remove the op-amp's share but not the pnps', so the low-frequency figure would stay.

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

![PSRR](psrr.png)

Supply rejection at VREF against frequency at tt, from the psrr bench (`psrr.dat`, psrr run
at tt).

![Loop gain](loop.png)

Magnitude and phase of the op-amp loop gain at tt, with the 3 pF load, from the loop bench
(`loop.dat`, loop run at tt). The phase margin is 68.5° at 727 kHz.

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
I_PW is the piecewise branch's simulated current, moved by a mismatch of the knee voltage (as
half the knee transistor's collector current) and of the branch's mirrors (as a share of
their bias current, passed only while positive). V_os(T) is the op-amp's systematic offset.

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
| Largest difference from the transistors, −40 to 85 °C (model_agreement) | 0.038 mV |
| The same with the exponential β law | 0.254 mV |
| Model's drift at the kept code (model_drift) | 7.57 ppm/°C |
| Transistors' drift in the same run | 7.58 ppm/°C |
| Kept code, transistors and model | 15 and 15 |
| η, n at 27 °C, V_G0 | 5.41, 1.0092, 1.117 V |
| Largest residual of the V_EB fit, both currents | 3.2 µV |
| β at 1 µA and 27 °C, and its power-law exponent | 14.25, 1.843 |
| Largest residual of β, power law and exponential law | 0.28% and 3.27% |
| V_os at 27 °C | 210 µV |
| V_NB at 27 °C | 9.31 mV |
| I_PW at 85 °C | 110 nA |

Run: `signoff sim signoff/sopar.toml model --corner tt --samples 0` of 2026-12-25 (in
`make yield`), whole circuit with the core extracted. The fitted η of 5.41 contains the kit's
XTI of 5 and the part of the leg currents' temperature law that the fit assigns to it. The
exponential β law misses the pnp's simulated β by up to 3.27% over −40 to 85 °C, which moves
V_NB by about 0.2 mV, so the model uses the power law. The planted fault knee_mirror_ratio
(the branch's diode copy without its m = 2) keeps model_agreement at 0.038 mV but raises the
model's drift to 28.5 ppm/°C, and the model_drift row catches it.

`make yield` runs the model over 10,000 mismatch draws at tt and 3.0 V (seed 1), each trimmed
at 27 °C to the code nearest 1.200 V. The spreads are the kit's per-unit mismatch: pnp IS
(with XTI, which the card scales with it) 0.22% and BF 2.5%, res_high_po 0.31% a unit (body
and head), the op-amp's input pair and its nfet mirror (0.49 mV at the input, from the
kit's threshold mismatch and the transconductances that the bench simulates), the knee
voltage (1.4%, from the bias cell's ΔV_GS and the knee resistor ratio) and the branch's
mirrors (5.5% of their bias current). Other devices' mismatch is not drawn. Run: `make yield`
of 2026-12-25, parameters from its own model bench run.

| Trim yield, model, 10,000 draws | Value |
|---|---|
| VREF within ±0.5% of 1.200 V at 27 °C | 100.00% |
| Drift at most 40 ppm/°C | 96.1% |
| Drift at most 12 ppm/°C (stretch) | 30.8% |
| Worst of 50 draws at most 60 ppm/°C (drift_matching) | 90.5% of sets |
| Median worst of 50 draws | 47.8 ppm/°C |

| Drift after trim, ppm/°C | Mean | σ | Worst |
|---|---|---|---|
| Model, 10,000 draws | 18.5 | 9.9 | 82.2 |
| Transistors, 50 samples, core extracted | 22.9 | 11.9 | 58.0 |
| Transistors, 50 samples, core schematic | 20.6 | 10.0 | 50.3 |
| Model, op-amp offset alone | 15.9 | 8.7 | 58.3 |
| Model, pnp IS and XTI alone | 10.0 | 3.4 | 27.2 |
| Model, knee voltage alone | 9.5 | 3.1 | 36.9 |
| Model, piecewise mirrors alone | 9.4 | 3.2 | 28.4 |
| Model, pnp β alone | 7.6 | 0.3 | 8.9 |
| Model, resistor ratios alone | 7.6 | 0.7 | 9.2 |

The two transistor sets are the same circuit with the core's extraction and its schematic,
which draw the same devices in another order, and they differ by 10% in mean and 17% in σ.
The model's mean and σ lie 10% and 1% below the schematic set and 19% and 17% below the
extracted one. Mismatch of the devices that the model does not draw (the bias mirrors and the
op-amp's second stage, among others) is left out, so its yield is more likely high than low.
The op-amp offset is the largest term, and the worst of 50 draws passes the matching row's
60 ppm/°C in nine sets of ten.
