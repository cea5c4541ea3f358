# clock_buffer: duty codes, skew and levels over the corners

The clock buffer passes one 5 GHz pair through a slowed first stage, where
the duty DAC adds its offset, a limiting stage and emitter followers. The
DAC has 63 binary-weighted units of about 6 uA and 39 fixed units, all on
the first-stage loads. The figures below are schematic and come from
`clock_buffer_tb`, which drives both buffers like the lane bench (45%
crossing-duty pairs at vcc - 0.1 and vcc - 0.3 V, 20 ps edges, 50 ohm a
side, Q 50 ps behind I) and loads them as the lane wires them: both latch
chains, the tap array at the centre-and-edge preset and termination code 9,
the 5 GHz divider, the clock dummy and the clock spines. Sections 1 to 3
were run with the lane's earlier wiring (divider on Qb, dummy on I/Ib).
The benches now carry the present wiring (divider on I, dummy on Q/Qb), and
only `clock_skew_tb` was run with it (section 5).

## 1 Duty codes

Each corner is swept at codes 0, 12, 32, 48 and 63 with both buffers at the
same code. The 50% code is interpolated from the sweep, the estimate and one
code either side of it are run, and the code nearest 50% is kept for each
pair. Code 12 steers equal DAC current to both sides, so its spacing shows
the bench clock uncorrected (about 40 and 60 ps expected). The table gives
the chosen codes, the distance of the nearer one to an end of the range,
and the duty and spacing figures of each corner.

| Corner | Code I | Code Q | Nearer end | Duty I at 0 / 32 / 63 (%) | Duty Q at 0 / 32 / 63 (%) | Slope I / Q (%/code) | Spacing at 12 (ps) | Spacing at 32 (ps) |
|---|---|---|---|---|---|---|---|---|
| typical | 31 | 31 | 31 | 39.3 / 50.5 / 61.5 | 39.3 / 50.5 / 61.3 | 0.352 / 0.350 | 37.3 to 63.5 | 49.5 to 51.3 |
| slow | 29 | 29 | 29 | 38.3 / 51.4 / 65.4 | 38.3 / 51.4 / 65.2 | 0.431 / 0.428 | 37.0 to 64.3 | 47.8 to 53.4 |
| fast | 32 | 32 | 31 | 39.8 / 50.1 / 59.5 | 39.8 / 50.1 / 59.4 | 0.314 / 0.311 | 37.5 to 63.1 | 49.6 to 50.5 |
| cold | 33 | 33 | 30 | 39.2 / 49.7 / 59.8 | 39.2 / 49.6 / 59.7 | 0.327 / 0.324 | 36.7 to 64.3 | 49.5 to 51.2 |
| cold_high | 33 | 33 | 30 | 39.3 / 49.6 / 59.7 | 39.3 / 49.6 / 59.6 | 0.325 / 0.323 | 36.7 to 64.2 | 49.5 to 51.2 |
| fast_hot_low | 29 | 29 | 29 | 39.5 / 51.0 / 63.2 | 39.5 / 50.9 / 63.0 | 0.376 / 0.373 | 37.9 to 62.9 | 48.5 to 52.3 |
| fast_mos_slow_rc | 27 | 27 | 27 | 38.1 / 52.0 / 65.5 | 38.1 / 51.9 / 65.4 | 0.435 / 0.432 | 36.8 to 63.9 | 46.5 to 54.3 |
| slow_mos_fast_rc | 35 | 35 | 28 | 40.4 / 49.1 / 58.1 | 40.4 / 49.1 / 58.1 | 0.282 / 0.281 | 37.7 to 63.2 | 48.6 to 52.3 |

The correcting code sits 27 to 35 over the corners, at least 27 codes from
either end, so the rule of ten codes holds with margin. The sweep rises at
every point, and `clock_dac_tb` shows the first-stage offset rising at every
one of the 64 codes (section 3). The duty slope follows the rppd and MIM
corners (design note "clock_buffer: duty range follows the rppd and MIM
corners"). Code 32 is now near the corrected state, so its spacing reads
close to 50 ps.

## 2 Chosen codes, skew and levels

The next table is one run per corner with each buffer at its chosen code.
The skew is the Q crossing against the I crossing before it, less 50 ps,
averaged over the rising and falling crossings (negative when Q is early).
The lowest tap DAC drain is the least voltage on any of the five tap tails
over one clock period, which falls at a clock crossing.

| Corner | Duty I / Q at code (%) | Skew (ps) | Spacing at the codes (ps) | CK high I / Q (V) | Swing I / Q (mV) | Tap DAC drain, lowest (V) | Follower Vce (V) | Current I / Q (mA) |
|---|---|---|---|---|---|---|---|---|
| typical | 50.10 / 50.11 | -0.40 | 49.6 to 50.6 | 1.533 / 1.535 | 244 / 246 | 0.575 | 1.21 | 9.67 / 9.68 |
| slow | 50.17 / 50.17 | -0.60 | 49.4 to 51.0 | 1.442 / 1.443 | 232 / 232 | 0.567 | 1.16 | 9.47 / 9.48 |
| fast | 50.12 / 50.06 | -0.33 | 49.6 to 50.5 | 1.643 / 1.645 | 253 / 253 | 0.633 | 1.23 | 9.95 / 9.96 |
| cold | 49.98 / 49.97 | -0.49 | 49.5 to 50.5 | 1.340 / 1.342 | 261 / 263 | 0.318 | 1.30 | 9.29 / 9.30 |
| cold_high | 49.96 / 49.96 | -0.47 | 49.5 to 50.6 | 1.587 / 1.589 | 267 / 269 | 0.558 | 1.31 | 9.51 / 9.51 |
| fast_hot_low | 49.87 / 49.86 | -0.40 | 49.6 to 50.7 | 1.503 / 1.504 | 213 / 215 | 0.648 | 1.09 | 9.86 / 9.86 |
| fast_mos_slow_rc | 49.84 / 49.81 | -0.38 | 49.6 to 50.7 | 1.547 / 1.549 | 280 / 282 | 0.585 | 1.23 | 9.73 / 9.73 |
| slow_mos_fast_rc | 49.92 / 49.94 | -0.46 | 49.5 to 50.6 | 1.518 / 1.519 | 211 / 212 | 0.563 | 1.19 | 9.63 / 9.64 |

The tap clock is about 0.21 to 0.28 V single-ended, and the tap DAC drain
stays at or above 0.318 V (cold), against 0.15 V required. Each buffer draws
under 10 mA at every corner, the fast corner coming closest.

## 3 Skew against the dummy, DAC steps and loads

`clock_skew_tb` runs the same loads with both buffers at code 32, once with
the lane's I/Ib dummy and once with it removed, and prints the largest Vce
of the buffer's transistors. `clock_dac_tb` solves the operating point of
one buffer at each of the 64 codes with its input held at the crossing and
prints the smallest and largest step of the first-stage offset and the code
at which that offset is zero. `clock_load_tb` gives the small-signal load of
each pair per side at 5 GHz with the lane's wires and dummy (earlier
wiring in this table).

| Corner | Skew with dummy (ps) | Skew without (ps) | Largest Vce (V) | DAC step min / max (mV) | Monotonic | Balanced code | C I / Q (fF) |
|---|---|---|---|---|---|---|---|
| typical | -0.40 | -0.22 | 1.23 | 2.79 / 2.83 | yes | 11.86 | 199.8 / 192.5 |
| slow | -0.61 | -0.36 | 1.18 | 2.90 / 2.96 | yes | 11.85 | 223.8 / 215.7 |
| fast | -0.35 | -0.21 | 1.25 | 2.80 / 2.82 | yes | 11.87 | 179.4 / 172.9 |
| cold | -0.50 | -0.29 | 1.31 | 2.42 / 2.45 | yes | 11.83 | 210.5 / 201.9 |
| cold_high | -0.49 | -0.28 | 1.32 | 2.47 / 2.50 | yes | 11.84 | 211.4 / 202.6 |
| fast_hot_low | -0.42 | -0.26 | 1.11 | 3.02 / 3.05 | yes | 11.87 | 184.7 / 178.7 |
| fast_mos_slow_rc | -0.41 | -0.26 | 1.25 | 3.37 / 3.40 | yes | 11.87 | 198.7 / 191.0 |
| slow_mos_fast_rc | -0.45 | -0.24 | 1.21 | 2.29 / 2.32 | yes | 11.84 | 200.8 / 194.0 |

Every transistor of the buffer stays under 1.4 V of Vce, and no
base-emitter junction is reverse-biased (the emitter stays at least 0.49 V
below its base). With the earlier wiring the dummy added 0.14 to 0.25 ps
of skew, because the lane's wires already made I/Ib the heavier pair.

## 4 Codes for the lane

The lane loads fixed duty codes per corner until the logic finds them. The
codes below were chosen by the `clock_buffer_tb` run of each locked corner
in section 1.

| Corner | I code | Q code |
|---|---|---|
| typical | 31 | 31 |
| slow | 29 | 29 |
| fast | 32 | 32 |
| cold | 33 | 33 |

## 5 Skew with the divider on I

`clock_skew_tb` with the divider on I and the dummy on Q/Qb, as the lane is
now wired, gives the skew below (both buffers at code 32). `clock_load_tb`
finds I/Ib heavier by 16.6 fF a side at the typical corner with this wiring
(design note "Lane: clock dummy too small for the divider on I").

| Corner | Skew with dummy (ps) | Skew without (ps) | Largest Vce (V) |
|---|---|---|---|
| typical | -0.78 | -0.96 | 1.23 |
| slow | -0.99 | -1.24 | 1.18 |
| fast | -0.67 | -0.81 | 1.25 |
| cold | -0.88 | -1.10 | 1.31 |
