# Tap benches: duty code of the corner

`tap_cell_tb`, `tap_dac_tb` and `tap_array_tb` clock the taps through the
two clock buffers of the lane. In `tap_cell_tb` and `tap_array_tb` the
buffers now get the duty code that the lane loads at the same corner, in
place of code 51 at every corner. `tap_dac_tb` stays at code 51 (section 2).
Code 51 overcorrected the bench clock to crossings 86.5 and 113.5 ps apart
at typical and 80.7 and 119.3 ps apart at fast_mos_slow_rc (design note
"Blocks bench: tap spacing and the stored duty code").

## 1 Choice of code

A deck is given the temperature and the rails but not the corner name or
the process. The four locked corners differ in temperature and CMOS rail,
so each bench picks its code from these two. The bits are driven by
behavioural sources, because `temper` is known to a behavioural source and
not to a `.param`. The same code goes to I and Q, as in the lane.

The next table gives the code at every corner the benches run.

| Corner | Temperature | vdd | Duty code | Taken from |
|---|---|---|---|---|
| typical | 27 C | 1.2 V | 31 | lane, typical |
| slow | 125 C | 1.14 V | 29 | lane, slow |
| fast | -40 C | 1.26 V | 32 | lane, fast |
| cold | -40 C | 1.14 V | 33 | lane, cold |
| cold_high | -40 C | 1.26 V | 32 | fast |
| fast_hot_low | 125 C | 1.14 V | 29 | slow |
| fast_mos_slow_rc | 27 C | 1.2 V | 31 | typical |
| slow_mos_fast_rc | 27 C | 1.2 V | 31 | typical |

A crossed corner takes the code of the locked corner with the same
temperature and rails. The locked corner with the same process and
temperature exists only for cold_high (cold, code 33), and the deck cannot
tell cold_high from fast, so cold_high runs at 32. One code moves the duty
by 0.28 to 0.43 % of the period (design note "clock_buffer: duty range
follows the rppd and MIM corners"), under 1 ps in a clock half.

The codes are a copy of the lane's per-corner codes and must be changed
with them.

## 2 Stored operating points

The stored points of `tap_cell_tb` and `tap_dac_tb` (design note "Tap
benches: stored operating point at -40 C") were solved at code 51. At
typical, with the old points, every one of the 11 solves of `tap_cell_tb`
fell back to dynamic gmin stepping and recovered, against none at code 51.
Both points of each bench were therefore written again at the cold corner,
where the benches would run code 33, with the commands of that note.

The two points of `tap_cell_tb` were written, and `tap_cell_tb` then ran to
the end at fast (code 32). Two of its solves fell back to gmin stepping and
recovered in true gmin stepping. The operating point of `tap_dac_tb` at
code 33 was not found from its code-51 point: dynamic and true gmin
stepping, source stepping and the pseudo-transient all failed. `tap_dac_tb`
is therefore left at code 51 with its old points, and the change of its
code stays open. Neither bench was run at cold or cold_high after the
change.

## 3 Figures

Each run below is `signoff sim benches/blocks/tap.toml BENCH --corner
CORNER` after this change, one ngspice thread on a shared machine
(schematic). The following table compares `tap_cell_tb` at typical with
its run at code 51 (design note "Tap benches: stored operating point at
-40 C", section 3).

| Figure | Code 51 | Code 31 |
|---|---|---|
| Ghost, worst tap (+0.5 UI) | 0.796 % (47.8 uA) | 0.794 % (47.7 uA) |
| Delay at code 15 | 7.85 to 9.18 ps | 8.02 to 9.32 ps |
| Spread, presets' codes | 3.23 ps | 3.40 ps |
| Spacing, ideal clock | 48.11 to 52.67 ps | 47.91 to 52.71 ps |
| Code 1 minus code 15, worst | 19.0 ps | 18.8 ps |
| DAC drain, lowest | 0.581 V | 0.597 V |
| Wall time | 8.2 min | 9.0 min |

The -0.5 UI tap at code 5 is still the latest edge (11.41 ps), and the
spread still exceeds the 1.5 ps budget.

At fast, after its stored points were written again at code 33, the run of
`tap_cell_tb` at code 32 gave a worst ghost tap of 0.780 % (0.782 % at code
51), a spread over the presets' codes of 2.65 ps (2.36 ps), a spacing at the
ideal clock of 48.57 to 52.17 ps (48.84 to 52.06 ps), code 1 less code 15 of
16.0 ps at worst (15.7 ps) and a lowest DAC drain of 0.652 V (0.632 V).

`tap_array_tb` now also pairs each tap edge with the last clock crossing
before it (design note "tap_cell_tb: tap edges paired with the wrong clock
crossing"). The next table gives its figures at typical and
fast_mos_slow_rc, with the last recorded typical figures at code 51 and the
90 ps window (design note "tap_cell: tap edge delay depends on the code").
`tap_array_tb` had no figures at fast_mos_slow_rc before.

| Figure | typical, code 51 | typical, code 31 | fast_mos_slow_rc, code 31 |
|---|---|---|---|
| Delay at code 15 | 9.8 to 10.1 ps | 10.08 to 10.52 ps | 9.58 to 10.08 ps |
| Latest preset code (-0.5 UI, code 5) | 12.5 ps | 13.10 ps | 12.18 ps |
| Spread, presets' codes | 2.7 ps | 3.02 ps | 2.60 ps |
| Spacing, ideal clock | 47.6 to 52.3 ps | 47.38 to 52.50 ps | 47.90 to 52.18 ps |
| DAC drain, lowest | | 0.598 V | 0.598 V |
| Settling margin, lowest (+0.5 UI) | | 15.3 ps | 16.6 ps |
| Peak swing, full scale | | 1.068 Vppd | 1.189 Vppd |
| vcc current, full scale | | 87.2 mA | 89.2 mA |
| Wall time | | 10.9 and 11.9 min | 10.6 min |

`tap_array_tb` was run twice at typical, and both runs agree. Every
solve of `tap_array_tb` starts from zero and falls back to dynamic gmin
stepping, as before. The delays at fast_mos_slow_rc lie with those at
typical, and every tap at code 15 is within 0.5 ps of the others, so no
edge was paired with an earlier crossing. At typical the array's edges come
0.3 to 0.6 ps later at code 31 than at code 51, and the spread over the
presets' codes grows from 2.7 to 3.0 ps, still set by the -0.5 UI tap at
code 5.
