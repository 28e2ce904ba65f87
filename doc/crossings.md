# Crossings of the specification's ranges

The locked corners put slow transistors with cold and the lowest supply, and fast transistors
with hot and the highest supply, with the passives following the transistors. These runs cross
the ranges instead, once, outside CI. The corners and the fixed-code bench are in
`benches/crossings.toml`, which includes `signoff/sopar.toml`; `make crossings` runs every
bench of the sign-off configuration at each crossing and the `code` bench at the extreme codes,
and writes `build/crossings/summary.txt`. The core is simulated from its extracted layout and the
other leaves from their netlists. Each figure is the bench's own print; the rows named are the
specification's and the project's limits applied to it.

| Crossing | process | VDD | temp | res, cap |
|---|---|---|---|---|
| ff_low_supply | ff | 2.4 V | 85 °C | low |
| ss_passives_low | ss | 2.4 V | −40 °C | low |
| ff_passives_high | ff | 3.6 V | 85 °C | high |
| tt_code0, tt_code31 | tt | 3.0 V | 27 °C | typical, code forced |
| ss_code0, ss_code31 | ss | 2.4 V | −40 °C | high, code forced |

Slow and cold at the lowest supply is the locked ss corner and runs in CI.

## Results on the signed-off circuit

Run: `make crossings` of 2026-12-25 on the circuit with the supply monitor and the faster
start-up, the circuit of `signoff run signoff/sopar.toml` of the same day (about 17 minutes on
8 cores shared with `make offset` and `make matching`).

| Figure | ff_low_supply | ss_passives_low | ff_passives_high | Row |
|---|---|---|---|---|
| drift, trimmed at 27 °C, 2.4/3.0/3.6 V | 9.11/7.23/7.23 ppm/°C | 13.74/15.68/17.42 ppm/°C | 9.40/7.40/6.79 ppm/°C | ≤ 40, met |
| value at 27 °C | 1.1994 to 1.1995 V | 1.2011 to 1.2012 V | 1.2009 to 1.2011 V | 1.194 to 1.206 V, met |
| trim step, worst | 0.2668% | 0.2652% | 0.2670% | ≤ 0.3%, met |
| wake settle, first and after 1 µs off | 3.72, 3.33 µs | 4.23, 3.12 µs | 6.40, 5.60 µs | ≤ 10 µs, met |
| ramp settle | 1.74 µs | 1.68 µs | 6.39 µs | ≤ 10 µs, met |
| dip settle, worst of 12 dips | 4.16 µs | 4.17 µs | 8.09 µs | ≤ 10 µs, met |
| dip peak outside the return windows, dip spike | 1.2039, 1.2108 V | 1.2006, 1.1390 V | 1.2044, 1.2306 V | ≤ 1.26 V and ≤ 1.3 V, met |
| wake peak, ramp peak | 1.2022, 1.2036 V | 1.2004, 1.1996 V | 1.2044, 1.2044 V | ≤ 1.26 V, met |
| BOOST length | 1.77 µs | 1.66 µs | 2.38 µs | fires and ends |
| startup, nominal and ±1 mV skew | 1.2022, 1.1900, 1.2144 V | 1.1993, 1.1871, 1.2115 V | 1.2044, 1.1922, 1.2165 V | 1.14 to 1.26 V, met |
| psrr at DC, worst of codes 0, 16, 31 | 63.1 dB | 66.6 dB | 66.0 dB | ≥ 50 dB, met; ≥ 80 dB (psrr_dc_margin), missed |
| psrr at 10 kHz, worst code | 47.0 dB | 46.0 dB | 46.9 dB | ≥ 40 dB, met |
| lowest psrr, 1 Hz to 10 MHz | 8.04 dB | 6.27 dB | 8.63 dB | ≥ 0 dB, met |
| phase margin, lowest of the 32 codes (run again, see below) | 58.6° | 62.7° | 67.5° | ≥ 55°, met |
| enabled current | 47.5 µA | 34.5 µA | 38.4 µA | ≤ 40 µA at tt only |
| power-down current | 1.84 nA | 0.19 nA | 2.38 nA | ≤ 100 nA, met |

The phase-margin row was run again on 2026-12-26 on the circuit whose loop compensation was
mended (doc/failures.md, "Phase margin with every code and the op-amp's lead capacitors in the
loop"), with the loop bench at all 32 codes (`signoff sim benches/crossings.toml loop --corner
ff_low_supply,ss_passives_low,ff_passives_high --samples 0`); the lowest margin is at code 3
at all three. The other rows were not run again on that circuit.

The enabled current at ff_low_supply, 47.5 µA, is over the 40 µA that the specification sets at
the typical corner only; it is recorded here and bounds nothing. The DC rejection misses the
80 dB of psrr_dc_margin at all three, as at ss, ff and sf (`signoff/pending`). The wake peak at
ff_low_supply, 1.2573 V on the circuit before the supply monitor, is now 1.2022 V, after the
start-up changes of doc/failures.md ("Wake-up time (S5)"); which change lowered it was not
traced. Earlier runs of these crossings read 1.268 V there and 1.286 V at
ss_passives_low after the 1 µs power-down, with the ramp at ss_passives_low settling in
13.0 µs (doc/failures.md, "Crossings after the op-amp was resized"). The stretch rows are
missed here as at the locked corners, except the ramp at ff_low_supply and ss_passives_low.

Extreme codes, `code` bench (value at 27 °C and box drift from −40 to 85 °C at a fixed code):

| Corner | code | VREF at 27 °C | at −40 °C | at 85 °C | drift |
|---|---|---|---|---|---|
| tt_code0 | 0 | 1.1525 V | 1.1620 V | 1.1433 V | 129.7 ppm/°C |
| tt_code31 | 31 | 1.2502 V | 1.2383 V | 1.2595 V | 135.9 ppm/°C |
| ss_code0 | 0 | 1.1527 V | 1.1620 V | 1.1434 V | 128.8 ppm/°C |
| ss_code31 | 31 | 1.2503 V | 1.2382 V | 1.2596 V | 137.0 ppm/°C |

The trim reaches −4.0% and +4.2% of 1.200 V at both corners, so its range does not shrink at
ss, cold, 2.4 V, where the switches have the least gate drive (DR1). At the extreme codes the
output is far from its zero-TC value and the drift is the PTAT slope error of a mistrimmed
reference, about 130 ppm/°C in either direction; no row applies to an untrimmed code, and the
drift bench always keeps the code nearest 1.200 V (DR7).

## Chopped mode at the crossings of supply and temperature

`make chop-crossings` runs the chopped mode's two wake-up benches, `chop` (enable after a
power-down, 10 ns steps) and `chop_ramp` (the 10 µs supply ramp at the kept code, 1 ns steps),
at each corner of `signoff/sopar.toml` with its supply and temperature replaced by 2.4 and
3.6 V and by −40 and 85 °C, and writes `build/chop-crossings/summary.txt`. Run: `make
chop-crossings` of 2026-12-26 on the circuit whose loop compensation was mended (Miller
capacitor 1.25 pF, nulling resistor three units), 48 runs in 12 min 0 s with JOBS=8, core
extracted.

| Settling, µs: from EN (chop_wake) / from the ramp's 2.4 V crossing (chop_wake_supply) | tt | ss | ff | sf | fs | ff_passives_high |
|---|---|---|---|---|---|---|
| 2.4 V, −40 °C | 5.83 / 5.28 | 7.43 / 6.95 | 4.65 / 3.83 | 6.06 / 5.60 | 5.79 / 4.53 | 7.65 / 6.92 |
| 2.4 V, 85 °C | 5.86 / 3.92 | 7.30 / 5.37 | 4.56 / 2.91 | 5.81 / 3.91 | 5.96 / 5.23 | 7.61 / 5.47 |
| 3.6 V, −40 °C | 5.26 / 6.95 | 6.56 / 8.11 | 4.04 / 6.09 | 5.15 / 6.94 | 5.36 / 6.73 | 6.62 / 8.20 |
| 3.6 V, 85 °C | 5.83 / 6.96 | 7.20 / 7.92 | 4.55 / 6.14 | 5.77 / 7.03 | 5.82 / 7.02 | 7.38 / 8.16 |

Every run settles within the 10 µs of chop_wake and chop_wake_supply. The kept code is 15 at
tt, ss, ff and ff_passives_high, 13 at sf and 16 at fs. The ramp at 3.6 V and 85 °C is kept in
sign-off as the row chop_wake_supply_hot at tt, ss and fs, where the op-amp before the ripple
loop's change missed it (11.03, 13.11 and 10.72 µs; doc/failures.md, "Chopped wake-up at 3.6 V
and 85 C").

The highest VREF after enable misses the 1.26 V of chop_peak at 2.4 V and 85 °C: 1.279 V at
tt, 1.263 V at ss, 1.332 V at ff and 1.464 V at fs, above 1.26 V from 0.4 to 0.8 µs after EN
(1.212 V at sf and 1.208 V at ff_passives_high). Everywhere else it stays at or below 1.212 V,
and the ramp's peak at or below 1.206 V. In scratch runs at 2.4 V and 85 °C, the plain mode's
wake bench peaked at 1.207 V at most (tt, ss, ff, sf, fs), and the op-amp before the ripple
loop's change gave the same chopped peaks (1.294, 1.277, 1.349 and 1.486 V at tt, ss, ff and
fs, as did the circuit before the loop's compensation was mended), so the overshoot comes with
the chopped mode. Its cause was not traced, and it stands in `signoff/pending`
(chop_peak_low_supply_hot).

## Failures met at the crossings

The first run, on the circuit before the start-up changes (`make crossings` of 2026-12-24),
met every row at ff_low_supply and ss_passives_low but failed at ff_passives_high: BOOST never
ended (the wake bench found no release), the ramp settled in 11.0 µs against 10, and psrr was
36.0 dB against 50. The bias start-up inverter was ratioed so that SU stayed at 1.0 V there and
kept the bias start-up on (doc/failures.md, "Bias start-up held on at ff with the resistors
high"). After the fix the case is a corner of `signoff/sopar.toml`, so every row runs there in
CI; `make crossings` still runs it, from that file.

The extreme codes on that first circuit gave 1.1553/1.2532 V at tt and 1.1557/1.2531 V at ss,
with 123 to 144 ppm/°C, the same reach as now.
