# Tap benches: stored operating point at -40 C

`tap_cell_tb` and `tap_dac_tb` solve one operating point for each analysis
(the first `op`, every `tran` and every `dc`), each from the start of the
solver and at its own codes, signs and data levels. Each bench starts its
solves from two stored points of its own, both solved at the cold corner:
one at codes 15 for its first runs and one in the state of its code-1 runs
for the rest. At 125 C the stored points are left out. Both benches now run
to the end at every corner they were run at (section 3), cold_high
included, and `tap_dac_tb` takes 8 minutes at slow against its 30-minute
limit.

## 1 Cause

At -40 C the first Newton solve from zero returns NaN in the npn13G2
models ("The temperature limiting function received NaN"). At the cold
corner dynamic gmin stepping recovers. At the fast corner dynamic and true
gmin stepping, source stepping and the pseudo-transient all fail, so the
first `op` and then every analysis of both benches failed, each after about
8 minutes of CPU time. The circuit has its operating point there: started
near it, Newton converges in a few iterations. No kit model was edited.

The following operating-point trials were made on the circuit of
`tap_cell_tb` at its first state (codes 15, positive signs), an `op` alone
on one core with every net of the stored point (schematic).

| Start | fast | cold_high | cold | typical | slow, fast_hot_low (125 C) |
|---|---|---|---|---|---|
| zero | fails (500 s) | gmin stepping (24 s) | gmin stepping (22 s) | gmin stepping (13 s) | gmin stepping (19 to 21 s) |
| cold point | Newton (5 s) | Newton (5 s) | Newton (5 s) | Newton (5 s) | NaN, then gmin stepping (81 to 91 s) |
| typical point | Newton (6 s) | Newton (6 s) | Newton (5 s) | | NaN, then gmin stepping (85 to 90 s) |
| slow point | fails (488 s) | gmin stepping (23 s) | | Newton (5 s) | NaN, then gmin stepping (92 to 95 s) |
| cold point, top-level nets only | fails (498 s) | | | | fails at slow (549 s) |

A point at -40 C or 27 C starts every -40 C corner, while a point at
125 C does not. At 125 C the first solve gives NaN from any start.

Two further faults came from the stored point itself.

1. At cold_high (ss, -40 C, high rails) the code-1 analyses of both
   benches found no operating point from the point at codes 15 nor from
   zero, and were lost after about 8 minutes of CPU time each.
2. At 125 C every solve fell back to gmin stepping, about 90 s from the
   stored point against about 20 s from zero. `tap_dac_tb` passed its
   30-minute limit at slow.

The second comes from ngspice. It applies every `.nodeset` in each Newton
iteration of a solve's first phase and, for each one, searches all nodes of
the circuit for its matrix entry, so each such iteration costs the number
of nodesets times the number of unknowns (5,353 in `tap_cell_tb`). A gmin step
that fails returns the solve to its first phase, so at 125 C the nodesets
stay applied through most of gmin stepping. Fewer nodesets shorten it, but
not to the time from zero, as the next table shows (`tap_cell_tb`, first
state, slow corner, `op` alone on one core, schematic).

| Nets of the cold point | Nodesets | slow | Matrix load | Iterations | fast |
|---|---|---|---|---|---|
| every net | 1,062 | gmin stepping, 81 s | 76 s | 1,287 | Newton, 5 s |
| no net inside a kit device or held by a source | 456 | gmin stepping, 48 s | 42 s | 1,286 | Newton, 4 s |
| npn13G2 bases and emitters only | 179 | gmin stepping, 47 s | 38 s | 1,633 | falls back to gmin stepping |
| none | 0 | gmin stepping, 20 s | 10 s | 1,495 | fails |

Every set of 306 nets or fewer tried at fast fell back to gmin stepping.

## 2 Fix

### 2.1 Stored points

Each bench holds two stored points, written by
`benches/blocks/tap_nodeset.py` at the cold corner, each from an `op` of
the bench's own circuit in the state given below.

| File | Bench | State | Used by |
|---|---|---|---|
| `tap_cell_nodeset.sp` | `tap_cell_tb` | codes 15, positive signs, data at time zero | first `op`, ghost runs, delay runs of the full and smallest code sets |
| `tap_cell_nodeset_low.sp` | `tap_cell_tb` | codes 10, 1, 1, 1, 1 (-1 UI to +1 UI), positive signs | delay runs of the low code set |
| `tap_dac_nodeset.sp` | `tap_dac_tb` | codes 15, data at time zero | first `op`, drain-range runs at code 15 |
| `tap_dac_nodeset_low.sp` | `tap_dac_tb` | codes 1, both streams high | drain-range runs at code 1, every DC sweep |

A point holds every node voltage except those of nets inside kit devices
(`t` and `s1` of npn13G2, `dt` of the resistors, the series node of the MIM
capacitors) and of nets held by a source, 456 nets in `tap_cell_tb` and 536
in `tap_dac_tb` against 1,062 and 1,156 before. The script stops with an
error when an operating point fails or holds a NaN. A point at code 1 is
seeded by the bench's point at codes 15 of the same run. Both are written
by one command a bench:

    signoff sim benches/blocks/tap_nodeset.toml tap_cell_nodeset --corner cold
    cp build/signoff/tap_nodeset.sim.tap_cell_nodeset/spec/tap_cell_nodeset/cold/tap_cell_nodeset*.sp benches/blocks/

and the same for `tap_dac_nodeset`. The points must be written again when
the benches' nets change, because a nodeset on a missing node is ignored
with a warning. They only move the start of each solve. A latch that holds
at time zero can start in the other state, which every measurement window
(from 0.6 ns on) has long flushed.

### 2.2 Choice of point

The deck includes one point through `.if` on the parameter `start_point`
(15, 1, or 0 for none). The control block changes it with `alterparam`
followed by `reset`, which reloads the circuit and drops every `alter`
made so far, so the data sources are set again after it. The vectors and
plots already made are kept.

| Corner temperature | Start of the control block | Before the code-1 runs |
|---|---|---|
| -40 C, 27 C | codes 15 point | code-1 point |
| 125 C | no point | no point |

At 125 C every solve starts from zero, as before the stored points.

The trials below (`op` alone on one core, schematic, points of 456 and 536
nets) show the code-1 states at cold_high.

| State at cold_high | From the codes-15 point | From the code-1 point |
|---|---|---|
| `tap_cell_tb`, low code set, positive signs | falls back to gmin stepping | Newton, 17 iterations |
| `tap_cell_tb`, low code set, negative signs | falls back to gmin stepping | Newton, 23 iterations |
| `tap_dac_tb`, code 1, both streams high | fails (bench run before this change) | Newton, 17 iterations |
| `tap_dac_tb`, code 1, both streams low | | Newton, 25 iterations |

## 3 Figures

Each bench was run once at each corner with `signoff sim
benches/blocks/tap.toml BENCH --corner CORNER` after this change
(schematic), except `tap_cell_tb` at slow_mos_fast_rc. The following table gives the wall time of each run (one
ngspice thread on a shared machine) and the solves that still fell back to
gmin stepping and recovered. At 125 C every solve starts from zero and
falls back.

| Corner | `tap_cell_tb` | `tap_dac_tb` |
|---|---|---|
| typical | 8.2 min, none | 3.1 min, none |
| slow | 12.7 min (22 min before), all 11 | 7.8 min (over 30 min before), all 15 |
| fast | 11.2 min, 2 | 4.5 min, 2 |
| cold | 14.0 min, none | 3.1 min, none |
| cold_high | 9.1 min, none | 3.2 min, none |
| fast_hot_low | 12.2 min, all 11 | 5.6 min, all 15 |
| fast_mos_slow_rc | 8.7 min, 1 | 3.8 min, 1 |
| slow_mos_fast_rc | not run again | 4.0 min, 2 |

The solves that fall back at -40 C and 27 C are those far from both stored
points: the ghost runs of `tap_cell_tb` with both streams at one level, and
the drain-range runs of `tap_dac_tb` whose data level differs from its
point.

The limits are those of the tap design: a ghost tap of at most 1 % of full
scale, a tap-cell delay spread of 1.5 ps over the presets' codes, adjacent
spacing within 44 to 56 ps, a DAC current change under 3 % over its drain
range and a DAC drain above 0.15 V at every clock crossing. The next table
gives the figures of `tap_cell_tb`. The worst ghost tap is the +0.5 UI tap
at every corner.

| Corner | Ghost, worst tap | Delay at code 15 | Spread, presets' codes | Spacing, ideal clock | Code 1 minus code 15, worst | DAC drain, lowest |
|---|---|---|---|---|---|---|
| typical | 0.796 % (47.8 uA) | 7.85 to 9.18 ps | 3.23 ps | 48.11 to 52.67 ps | 19.0 ps | 0.581 V |
| slow | 0.802 % (48.1 uA) | 10.15 to 11.75 ps | 3.94 ps | 47.58 to 53.26 ps | 22.8 ps | 0.575 V |
| fast | 0.782 % (46.9 uA) | 6.03 to 7.24 ps | 2.36 ps | 48.84 to 52.06 ps | 15.7 ps | 0.632 V |
| cold | 0.768 % (46.1 uA) | 8.70 to 10.09 ps | 3.71 ps | 47.66 to 53.09 ps | 22.0 ps | 0.327 V |
| cold_high | 0.780 % (46.8 uA) | 8.55 to 9.93 ps | 3.34 ps | 48.03 to 52.80 ps | 21.1 ps | 0.566 V |
| fast_hot_low | 0.798 % (47.9 uA) | 7.25 to 8.60 ps | 2.49 ps | 48.86 to 51.99 ps | 15.7 ps | 0.653 V |
| fast_mos_slow_rc | 0.782 % (46.9 uA) | 7.58 to 8.79 ps | 2.60 ps | 48.60 to 52.24 ps | 18.0 ps | 0.580 V |
| slow_mos_fast_rc | 0.815 % (48.9 uA) | 8.07 to 9.53 ps | 3.66 ps | 47.79 to 52.95 ps | 20.1 ps | 0.579 V |

The slow_mos_fast_rc row of `tap_cell_tb` comes from the run before this
change, which was not repeated for lack of time. An edge paired with the
earlier crossing adds about 13 ps to a delay, and its delays lie with those
of the other corners, so the old pairing held there.

The ghost tap and the DAC drain meet their limits at every corner. The
spread over the presets' codes exceeds 1.5 ps at every corner, set by the
-0.5 UI tap at code 5 as before (design note "tap_cell: tap edge delay
depends on the code"). At fast_mos_slow_rc the delays at code 15 were
22 to 62 ps before, because the measurement paired tap edges with the wrong
clock crossing (design note "tap_cell_tb: tap edges paired with the wrong
clock crossing"). Every other corner gives the same figures as before to
the digits shown.

The next table gives the figures of `tap_dac_tb`.

| Corner | Drain range, code 15 | Drain range, code 1 | Largest change over the range | DAC drain, lowest | Main DAC at code 15 |
|---|---|---|---|---|---|
| typical | 0.571 to 0.657 V | 0.700 to 0.750 V | 0.51 % | 0.581 V | 10.05 mA |
| slow | 0.565 to 0.635 V | 0.711 to 0.759 V | 0.42 % | 0.576 V | 9.69 mA |
| fast | 0.625 to 0.724 V | 0.737 to 0.797 V | 0.58 % | 0.633 V | 10.79 mA |
| cold | 0.316 to 0.400 V | 0.434 to 0.486 V | 1.14 % | 0.327 V | 9.03 mA |
| cold_high | 0.556 to 0.643 V | 0.678 to 0.733 V | 0.59 % | 0.567 V | 9.76 mA |
| fast_hot_low | 0.645 to 0.721 V | 0.785 to 0.831 V | 0.43 % | 0.653 V | 11.12 mA |
| fast_mos_slow_rc | 0.576 to 0.681 V | 0.708 to 0.769 V | 0.59 % | 0.581 V | 10.55 mA |
| slow_mos_fast_rc | 0.564 to 0.630 V | 0.687 to 0.729 V | 0.38 % | 0.579 V | 9.57 mA |

Every corner meets the 3 % and 0.15 V limits. The figures are those of the
runs before this change, but for the lowest drain at code 15 at
slow_mos_fast_rc, 1 mV higher.

## 4 Open

Two solves of `tap_dac_tb` at the fast corner fall back to gmin stepping,
and one of them recovers only in true gmin stepping after dynamic gmin
stepping failed. A third stored point in the state of the drain-range runs
(both streams high at codes 15) started that solve directly at fast in a
trial, but not the runs at the other data level, so it was not added.

The figures of section 3 were taken at duty code 51. `tap_cell_tb` now
runs the lane's duty code of each corner, and its two points were written
again at cold (code 33). The point of `tap_dac_tb` at code 33 was not
found, so that bench stays at code 51 with its old points (design note
"Tap benches: duty code of the corner").
