# tap_cell: keep-alive current reaches the pads

The first tap_array_tb run (schematic, typical corner) gave tap delays of
25 ps and 20 ps for the 1 mA taps at -1 and -0.5 UI, against 9 ps for the
main tap. The keep-alive sink on each column emitter is fed through that
column's data pair, so even a tap at code 0 puts about alive x fs on each
column into the pads, steered by its own data. With 4 % the four taps at
code 0 together gave a background of up to 1.5 mA, larger than a 1 mA tap,
and its crossings moved the measured edges.

The bench now runs each tap at both signs and takes half the difference,
which removes the other taps exactly. In the design the leak stands. It acts
as a fixed extra term of 2 x 4 % of each tap's full scale, which the link
model has to carry, and it is the reason the keep-alive is not raised
further.
