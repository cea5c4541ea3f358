# tap_cell: keep-alive current reaches the pads

The first tap_array_tb run (schematic, typical corner) gave tap delays of
25 ps and 20 ps for the 1 mA taps at -1 and -0.5 UI, against 9 ps for the
main tap. The keep-alive sink on each column emitter is fed through that
column's data pair, so even a tap at code 0 puts about alive x fs on each
column into the pads, steered by its own data. With 4 % the four taps at
code 0 together gave a background of up to 1.5 mA, larger than a 1 mA tap,
and its crossings moved the measured edges.

The bench now runs each tap at both signs and takes half the difference,
which removes the other taps exactly. The 4% leak was later found to act as
a ghost tap, and the keep-alive was lowered to 0.8% (note "tap_cell:
keep-alive lowered to stay under the ghost limit").
