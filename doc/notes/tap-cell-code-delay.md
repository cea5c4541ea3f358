# tap_cell: tap edge delay depends on the code

tap_cell_tb (schematic, typical corner, main tap with its predrivers, DAC,
termination and pads) measured the mean delay from the clock crossing to the
output crossing over eight edges. Without keep-alive (0.2 %) the delay was
9.8 ps at code 15 and 26.8 ps at code 1. With a 4 % keep-alive on each column
it was 9.2 ps and 19.9 ps, so the change between codes fell from 17 ps to
10.7 ps, well above the 1.5 ps aimed for.

Two bench variants located the rest. Replacing the DAC with an ideal 0.67 mA
source gave 12.8 ps at code 1, and a keep-alive of 15 % gave only 1 ps more.
The remaining 7 ps comes from the capacitance of the DAC output (junctions
and gate overlap of every cell, on or off, about 0.5 to 1 pF for the main
tap). At each clock crossing the common emitter of the clock pair dips by
about half the clock swing, and at code 1 only the LSB current is there to
move it. Smaller DAC cells (half the width) gained about 1 ps.

The DAC cells stay at 20u/0.5u per 100 uA for headroom at the cold corner.
The code dependence is open. Candidates are a smaller tap clock swing, which
shrinks the dip, and splitting each tap into binary segments with their own
clock pairs, which the npn13G2 size steps do not allow for the 1 mA taps.
