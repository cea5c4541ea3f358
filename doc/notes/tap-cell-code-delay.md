# tap_cell: tap edge delay depends on the code

A tap edge is its selecting clock crossing plus one tap-cell delay, so a
delay that moves with the code moves the tap spacing. The budget for the
tap-cell delay across the scaled cells and the codes of the four presets is
1.5 ps. The first tap_cell_tb (fixed clock levels and latch stand-ins,
schematic, typical corner) measured 9.8 ps at code 15 and 26.8 ps at code 1
on the main tap with a 0.2 % keep-alive, and 19.9 ps at code 1 with 4 %.

Most of the dependence comes from the tail node. At each clock crossing the
common emitter of the clock pair dips by about half the clock swing, and the
DAC current alone has to pull the tail capacitance down with it. At full
scale the tail follows, but at a small code it lags, both clock transistors
starve for a few picoseconds and the output crossing is late. The rest comes
from the column emitters, which a small keep-alive lets float up while the
column is deselected.

## 1 Attempts

The following changes were made and measured in `tap_cell_tb`, which now
clocks five taps through the real clock buffers and feeds them from real
chain latches and pre-drivers, each tap on its own pads.

| Attempt | Result (typical, schematic) |
|---|---|
| Cascode per DAC bit, so the tail sees short 0.13u cascode drains instead of the wide cells | spread at code 15 under 1.2 ps, main tap 23 ps at code 1 with a 0.8 % keep-alive |
| Keep-alive drop taken by an sg13_hv diode instead of a 167 um rppd | -0.5 UI tap at code 5 from 13.9 to 11.0 ps, at code 1 from 33.2 to 26.7 ps |
| Cascode at half the width (5u per 100 uA), to halve the tail capacitance | not kept, the DC sweep lost 10 % between 0.3 and 0.5 V at the cold corner |
| Keep-alive raised to 1 % | not kept, the main tap would exceed the 1 % ghost limit |

## 2 Results

`tap_cell_tb` gives each tap's edge delay at code 15, at the codes the
presets load and at code 1, and `tap_array_tb` gives the same edges in the
array at the presets (the difference of the two signs of each tap). Spacing
is 50 ps plus the later tap's delay minus the earlier one's, over every pair
of adjacent taps and every code the presets give them. The figures are
schematic.

| Corner, bench | Delay at code 15 | Latest preset code | Spread over the presets' codes | Spacing, ideal clock | Worst code 1 minus code 15 |
|---|---|---|---|---|---|
| typical, tap_cell_tb | 7.8 to 9.0 ps | 11.0 ps (-0.5 UI, code 5) | 3.2 ps | 48.0 to 52.6 ps | 18.9 ps |
| typical, tap_array_tb | 9.8 to 10.1 ps | 12.5 ps (-0.5 UI, code 5) | 2.7 ps | 47.6 to 52.3 ps | |
| cold, tap_cell_tb | 8.7 to 9.9 ps | 12.4 ps (-0.5 UI, code 5) | 3.7 ps | 47.5 to 53.1 ps | 22.0 ps |
| slow, tap_cell_tb | 10.1 to 11.6 ps | 14.2 ps (-0.5 UI, code 5) | 3.9 ps | 47.4 to 53.2 ps | 22.7 ps |

The fast corner and `tap_array_tb` at the slow and cold corners were not
run to the end. The 1.5 ps budget is not met. The -0.5 UI tap at code 5
(edge-first preset) sets the spread, 3 to 4 ps later than at code 15. Not tried yet:
a smaller tap clock swing from the clock buffer, which shrinks the dip
itself, and binary segments with their own clock pairs, which the smallest
npn13G2 (one Nx at 1 mA) does not allow for the 1 mA taps.
