# Tap benches: no operating point at -40 C with the high rails

`tap_cell_tb` and `tap_dac_tb` (schematic) find their operating point at the
typical, slow and cold corners, but at the fast corner (ff, -40 C, high
rails) the plain solve fails in gmin and source stepping. The transient
start then failed with "timestep too small" on most runs, and the npn13G2
self-heating node reported NaN once. `tap_dac_tb` at the crossed corner
cold_high (ss, -40 C, high rails) failed in the same way, while the cold
corner (ss, -40 C, low rails) solves. A 1 Gohm shunt on every node
(`rshunt`), which the clock buffer bench needs for its floating duty
branches, did not help.

Because a failed run leaves its measures at their previous values, the
figures printed by these runs are not valid, and none are reported.
The cause was not found. The whole lane fails at the same corner (design
note "Lane: no operating point at the slow and fast corners"), and the
start it adopts, once proven, should be tried on these benches.

The cause was found later, and the tap benches now start from a stored
point (note "Tap benches: stored operating point at -40 C").
