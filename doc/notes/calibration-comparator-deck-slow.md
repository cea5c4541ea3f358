# Comparator deck: no decision at the slow corner

## Problem

The blocks bench at the slow corner (schematic, commit 3ffb101) stopped
after its calibration decks: `calibration_tables comparators` found that
the termination comparator did not read 0 at the bottom of its ramp and 1
at the top. Neither did the two duty comparators. Through the whole run
each comparator's `rst` node sat at vdd and its `set` node at 0 V.

## Cause

The deck strobed the three comparators 1.55 ns high every 3.2 ns through
one `level_up`, as `comparator_tb` does. At the slow corner that `level_up`,
loaded by three comparator clocks and 20 fF of wire, pulled the clock down
only to about 1.1 V in its 1.65 ns low phase, so the latches were never
reset and kept their first decision. A single comparator driven by its own
`level_up` and ideal inputs at the same levels resolved +8 mV in about
0.8 ns (a copy of the deck outside the bench).

The deck also centred the termination comparator's ramp on vcc - 0.25 V,
while the replica's node sits 0.29 V under vcc at slow (2.086 V in the trim
run), and the duty comparators' ramps on a fixed drop under vcc.

## Fix

The deck strobes as the logic does, high for one word clock (6.35 ns every
12.8 ns here, where the logic waits at least 16 word clocks between
strobes), and each ramp step comes 2 ns after a rising strobe. Its input
levels are read from the runs before it in the same group: rext's node in
the trim run, and each duty comparator's gates before the swap step of the
settling run. At slow the three comparators then trip at -0.02 to -0.03 mV
(no mismatch), and the deck costs 66 CPU seconds instead of 27.
