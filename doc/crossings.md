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

Run: `make crossings` of 2026-12-25 on the circuit of `signoff run signoff/sopar.toml` of the
same day (3 minutes on 8 cores).

| Figure | ff_low_supply | ss_passives_low | ff_passives_high | Row |
|---|---|---|---|---|
| drift, trimmed at 27 °C, 2.4/3.0/3.6 V | 8.32/7.04/6.90 ppm/°C | 8.86/8.85/8.68 ppm/°C | 14.29/12.50/10.95 ppm/°C | ≤ 40, met |
| value at 27 °C | 1.2001 to 1.2004 V | 1.1986 to 1.1989 V | 1.1986 to 1.1987 V | 1.194 to 1.206 V, met |
| trim step, worst | 0.2669% | 0.2663% | 0.2678% | ≤ 0.3%, met |
| wake settle, first and after 1 µs off | 4.47, 4.43 µs | 4.15, 4.14 µs | 5.64, 5.50 µs | ≤ 10 µs, met |
| ramp settle | 1.87 µs | 2.23 µs | 7.40 µs | ≤ 10 µs, met |
| wake and ramp peak | 1.2033 V | 1.2003 V | 1.2052 V | ≤ 1.26 V, met |
| BOOST length | 2.93 µs | 3.04 µs | 2.87 µs | fires and ends |
| startup, nominal and ±1 mV skew | 1.2033, 1.1909, 1.2156 V | 1.2003, 1.1880, 1.2126 V | 1.2052, 1.1929, 1.2175 V | 1.14 to 1.26 V, met |
| psrr at DC | 89.6 dB | 57.9 dB | 69.1 dB | ≥ 50 dB, met |
| phase margin | 62.4° | 65.3° | 71.0° | ≥ 55°, met |
| enabled current | 44.5 µA | 32.2 µA | 35.8 µA | ≤ 40 µA at tt only |
| power-down current | 2.05 nA | 0.16 nA | 2.71 nA | ≤ 100 nA, met |

The enabled current at ff_low_supply, 44.5 µA, is over the 40 µA that the specification sets at
the typical corner only; it is recorded here and bounds nothing. The stretch rows (settling
within 3 µs, drift at most 12 ppm/°C) are missed at these crossings as at the locked corners,
except the ramp at ff_low_supply and ss_passives_low.

Extreme codes, `code` bench (value at 27 °C and box drift from −40 to 85 °C at a fixed code):

| Corner | code | VREF at 27 °C | at −40 °C | at 85 °C | drift |
|---|---|---|---|---|---|
| tt_code0 | 0 | 1.1532 V | 1.1627 V | 1.1439 V | 130.5 ppm/°C |
| tt_code31 | 31 | 1.2509 V | 1.2390 V | 1.2603 V | 136.3 ppm/°C |
| ss_code0 | 0 | 1.1537 V | 1.1630 V | 1.1443 V | 129.5 ppm/°C |
| ss_code31 | 31 | 1.2510 V | 1.2389 V | 1.2604 V | 137.4 ppm/°C |

The trim reaches −3.9% and +4.2% of 1.200 V at both corners, so its range does not shrink at
ss, cold, 2.4 V, where the switches have the least gate drive (DR1). At the extreme codes the
output is far from its zero-TC value and the drift is the PTAT slope error of a mistrimmed
reference, about 130 ppm/°C in either direction; no row applies to an untrimmed code, and the
drift bench always keeps the code nearest 1.200 V (DR7).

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
