# tap_cell: keep-alive lowered to stay under the ghost limit

The keep-alive sink on each column emitter is steered to the pads by that
column's own data, so a deselected column adds a small tap of its own. At
4 % it was measured as 0.42 mA on the main tap, with the pads at +21 mV at
code 0 and both columns' data high. A deselected column may steer at most
1 % of its tap's full scale.

The keep-alive is now 0.8 % of the tap. Its 0.7 V drop ahead of the sg13_lv
mirror was first scaled down as an rppd, but at 8 uA that resistor is
167 um long and its own capacitance loaded the emitters of the 1 mA taps:
`tap_cell_tb` (schematic, typical corner) gave 33 ps at code 1 on the
-0.5 UI tap against 23 ps on the main tap. The drop is now taken by an
sg13_hv diode (0.75u per 10 uA, 0.6u at least).

`tap_cell_tb` runs every tap at code 0 and at code 15, each with both
columns' data high and then low, on its own pads. Writing a for the
keep-alive of one column, code 0 steers 2a and code 15 steers fs + 2a, so
the ghost share of one column is half the code-0 swing over the difference
of the two. The
figures below are schematic and give the worst tap.

| Corner | Ghost, worst tap | Tap | Absolute |
|---|---|---|---|
| typical | 0.80 % | +0.5 UI | 47.8 uA |
| slow | 0.80 % | +0.5 UI | 48.1 uA |
| cold | 0.77 % | +0.5 UI | 46.1 uA |

The fast corner has no figure yet, because the bench's operating point was
still being searched by the transient start when these figures were taken.
The 6 mA and 10 mA taps run nearer the limit than the 1 mA taps (0.64 % at
typical), whose 0.8u keep-alive mirror gives less current per width than the
5u fingers of the reference. The keep-alive is therefore not raised to 1 %.
