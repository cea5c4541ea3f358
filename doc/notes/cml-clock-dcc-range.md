# clock_buffer: duty range tight at the cold corner

With the duty DAC balanced at code 32, the code that corrects the bench's
45% crossing duty to 50% sat near the top of the range. `clock_buffer_tb`,
with both buffers loaded as in the lane, gave code 51 of 63 at the typical
corner (schematic), and the cold corner had needed code 54 (design review,
review of the first lane, L10). The calibration search needs ten codes at
either end for the comparator offset, so neither was enough.

At the balanced code the buffer passes the bench clock at about 43.5% duty,
because the buffer itself shortens the high phase by about 1.5% on top of
the bench's 5%. About 6.5% of correction, some 20 codes, is therefore
always needed, and it was all taken from the upper half of the range.

The single fixed DAC unit on s1_p was replaced by 39 fixed units on s1_n
(about 234 uA, the same unit device as the DAC bits), which moves the range
down by 20 codes. The stage is now balanced at code 12 (`clock_dac_tb`,
11.83 to 11.87 at the locked corners), and the correcting code is 29 to 33
over the locked corners and 27 to 35 with the crossed corners. The buffer
draws about 0.2 mA more, 9.29 to 9.96 mA over the corners, under the 10 mA
allowed.

Note that code 32 no longer shows the uncorrected bench clock. The spacing
of about 40 and 60 ps that checks the bench clock (design review, faults
and fixes, R8) is now found at the balanced code 12, which
`clock_buffer_tb` prints as `spacing_balanced_min_ps` and
`spacing_balanced_max_ps` (36.7 to 64.3 ps over the corners). A lane run
that loads code 32 to show the uncorrected spacing must load code 12
instead.
