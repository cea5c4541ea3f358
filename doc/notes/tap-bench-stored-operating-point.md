# Tap benches: stored operating point at -40 C

`tap_cell_tb` and `tap_dac_tb` solve one operating point for each analysis
(the first `op`, every `tran` and every `dc`), each from the start of the
solver and at its own codes, signs and data levels. Both benches now take
`.nodeset` start values for every node from a stored point of their own at
the cold corner (`tap_cell_nodeset.sp`, `tap_dac_nodeset.sp`, codes 15,
positive signs, both streams high). With them both benches run to the end
at the fast corner. At cold_high both still lose analyses at code 1
(section 4).

## 1 Cause

At -40 C the first Newton solve from zero returns NaN in the npn13G2
models ("The temperature limiting function received NaN"). At the cold
corner dynamic gmin stepping recovers. At the fast corner dynamic and true
gmin stepping, source stepping and the pseudo-transient all fail, so the
first `op` and then every analysis of both benches failed, each after about
8 minutes of CPU time. The circuit has its operating point there: started
near it, Newton converges in a few iterations. No kit model was edited.

The following operating-point trials were made on the circuit of
`tap_cell_tb` at its first state (codes 15, positive signs, both streams
high), an `op` alone on one core (schematic).

| Start | fast | cold_high | cold | typical | slow, fast_hot_low (125 C) |
|---|---|---|---|---|---|
| zero | fails (500 s) | gmin stepping (24 s) | gmin stepping (22 s) | gmin stepping (13 s) | gmin stepping (19 to 21 s) |
| cold point, every node | Newton (5 s) | Newton (5 s) | Newton (5 s) | Newton (5 s) | NaN, then gmin stepping (89 to 91 s) |
| typical point, every node | Newton (6 s) | Newton (6 s) | Newton (5 s) | | NaN, then gmin stepping (85 to 90 s) |
| slow point, every node | fails (488 s) | gmin stepping (23 s) | | Newton (5 s) | NaN, then gmin stepping (92 to 95 s) |
| cold point, top-level nodes only | fails (498 s) | | | | fails at slow (549 s) |
| cold point, no self-heating nodes | Newton (7 s) | | | | gmin stepping at slow (89 s) |

A point at -40 C or 27 C starts every -40 C corner, while a point at
125 C does not, which matches the lane's experience. At 125 C the first
solve gives NaN from any start, and gmin stepping recovers more slowly from
a stored point than from zero. A partial point is worse than none.
`tap_dac_tb` found no operating point of its first state at the cold
corner from zero (its transients did), and converged at once from the
cold point of `tap_cell_tb`.

## 2 Fix

Each bench includes its stored point after the node shunt. The point is
written by `benches/blocks/tap_nodeset.py`, run at the cold corner by the
command benches of `benches/blocks/tap_nodeset.toml`:

    signoff sim benches/blocks/tap_nodeset.toml tap_cell_nodeset --corner cold
    cp build/signoff/tap_nodeset.sim.tap_cell_nodeset/spec/tap_cell_nodeset/cold/tap_cell_nodeset.sp benches/blocks/

and the same for `tap_dac_nodeset`. The script runs the bench's own
circuit with its control block replaced by one `op`, seeded by the stored
point where there is one (`tap_dac_tb` falls back to the point of
`tap_cell_tb`), and writes every node voltage except the device-internal
nodes. It stops with an error when the operating point fails or holds a
NaN. The points must be written again when the benches' nets change, because
a nodeset on a missing node is ignored with a warning. The stored values
only move the start of each solve. A latch that holds at time zero can start
in the other state, which every measurement window (from 0.6 ns on) has
long flushed.

At 125 C the first solve of every analysis still gives NaN, and gmin
stepping from the stored point takes about 90 s against about 20 s from
zero. `tap_cell_tb` took 22 minutes at slow, and `tap_dac_tb` timed out at
the default 30 minutes in its last DC sweep (31 minutes on a run with a
raised limit). The limit is not raised for a slow run, so `tap_dac_tb` at
slow stays over its time until the stored point is applied
at -40 C alone or the 125 C solves are made shorter; the slow figures below
come from the run with the raised limit.

## 3 Figures

Each bench was run once at each corner with `signoff sim
benches/blocks/tap.toml BENCH --corner CORNER` (schematic). The limits are
those of the tap design: a ghost tap of at most 1 % of full scale, a
tap-cell delay spread of 1.5 ps over the presets' codes, adjacent spacing
within 44 to 56 ps, a DAC current change under 3 % over its drain range and
a DAC drain above 0.15 V at every clock crossing. The first table gives the
figures of `tap_cell_tb`. The worst ghost tap is the +0.5 UI tap at every
corner.

| Corner | Ghost, worst tap | Delay at code 15 | Spread, presets' codes | Spacing, ideal clock | Code 1 minus code 15, worst | DAC drain, lowest |
|---|---|---|---|---|---|---|
| typical | 0.796 % (47.8 uA) | 7.85 to 9.18 ps | 3.23 ps | 48.11 to 52.67 ps | 19.0 ps | 0.581 V |
| slow | 0.802 % (48.1 uA) | 10.15 to 11.75 ps | 3.94 ps | 47.58 to 53.26 ps | 22.8 ps | 0.575 V |
| fast | 0.782 % (46.9 uA) | 6.03 to 7.24 ps | 2.36 ps | 48.84 to 52.06 ps | 15.7 ps | 0.632 V |
| cold | 0.768 % (46.1 uA) | 8.70 to 10.09 ps | 3.71 ps | 47.66 to 53.09 ps | 22.0 ps | 0.327 V |
| cold_high | no figure (section 4) | | | | | |
| fast_hot_low | 0.798 % (47.9 uA) | 7.25 to 8.60 ps | 2.49 ps | 48.86 to 51.99 ps | 15.7 ps | 0.653 V |
| fast_mos_slow_rc | 0.782 % (46.9 uA) | 22.25 to 62.02 ps | 54.23 ps | 22.46 to 89.94 ps | 0.0 ps | 0.580 V |
| slow_mos_fast_rc | 0.815 % (48.9 uA) | 8.07 to 9.53 ps | 3.66 ps | 47.79 to 52.95 ps | 20.1 ps | 0.579 V |

The ghost tap and the DAC drain meet their limits at every corner that
ran. The spread over the presets' codes exceeds 1.5 ps at every corner, set
by the -0.5 UI tap at code 5 as before (design note "tap_cell: tap edge
delay depends on the code"). At fast_mos_slow_rc the delays at code 15 and
at the presets' codes are 13 to 53 ps longer than at the other corners
while those at code 1 are not, which looks like an edge of the wrong data
bit taken by the measurement. A copy of the deck without the stored point
gave the same figures to the last digit, so the start is not the cause. It
was not examined further, and the spacing and spread of that corner are
not valid.

The second table gives the figures of `tap_dac_tb`.

| Corner | Drain range, code 15 | Drain range, code 1 | Largest change over the range | DAC drain, lowest | Main DAC at code 15 |
|---|---|---|---|---|---|
| typical | 0.571 to 0.657 V | 0.700 to 0.750 V | 0.51 % | 0.581 V | 10.05 mA |
| slow | 0.565 to 0.635 V | 0.711 to 0.759 V | 0.42 % | 0.576 V | 9.69 mA |
| fast | 0.625 to 0.724 V | 0.737 to 0.797 V | 0.58 % | 0.633 V | 10.79 mA |
| cold | 0.316 to 0.400 V | 0.434 to 0.486 V | 1.14 % | 0.327 V | 9.03 mA |
| cold_high | no figure (section 4) | | | | |
| fast_hot_low | 0.645 to 0.721 V | 0.785 to 0.831 V | 0.43 % | 0.653 V | 11.12 mA |
| fast_mos_slow_rc | 0.576 to 0.681 V | 0.708 to 0.769 V | 0.59 % | 0.581 V | 10.55 mA |
| slow_mos_fast_rc | 0.563 to 0.630 V | 0.687 to 0.729 V | 0.38 % | 0.579 V | 9.57 mA |

Every corner that ran meets the 3 % and 0.15 V limits.

## 4 Open

At cold_high (ss, -40 C, high rails) both benches still lose analyses at
code 1, and the corner has no figure.

| Bench | Analysis lost at cold_high |
|---|---|
| `tap_cell_tb` | the delay run of the low code set (10 on the -1 UI tap, 1 elsewhere) at positive signs |
| `tap_dac_tb` | the drain-range run at code 1 with both streams high (the run was stopped there) |

Each lost analysis failed Newton, both gmin steppings, source stepping and
the pseudo-transient, after about 8 minutes of CPU time. The same code-1
state of `tap_dac_tb` fails in the same way from zero, so the stored point
did not cause it. Two further starts were tried.

1. A point solved at the rails of cold_high (codes 15) started that
   `tap_dac_tb` state (NaN, then dynamic gmin stepping, 24 s).
2. A stored point that followed the rails linearly in vcc between the cold
   point and that cold_high point was tried on `tap_cell_tb` at cold_high.
   It then lost both delay runs of the low code set, one more than the cold
   point, so it was not kept.

The code-1 states at the high rails find no point either from zero or from
the stored point at codes 15. A start near a code-1 state is the next thing
to try, for example a second pair of decks that hold the code-1 analyses with
a stored point of their own. The pending row stays open for cold_high.

The delays of `tap_cell_tb` at fast_mos_slow_rc also need a look (section
3), and the time of both benches at 125 C has grown with the stored point.
