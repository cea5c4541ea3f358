# tap_predriver: output levels 0.1 V low

In the first tap_cell_tb run (schematic, typical corner) the main-tap
predriver gave a high level of vcc - 0.44 V and a swing of 0.25 V, against
vcc - 0.35 V and 0.2 V. Its tail mirror used 10 um fingers, while the vbn
reference uses 5 um fingers, and the kit's sg13_lv model carries about a
third more current per width in the wider finger. The tail current was high
by that amount, and both the shared level-shift resistor and the loads
dropped more.

The tail mirrors now use 5 um fingers (ng = 2 units), as the reference does,
and the keep-alive mirrors in tap_cell were given fingers near 5 um for the
same reason.
