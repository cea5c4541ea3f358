# tap_predriver: NaN from the selector in a plain operating point

A lone tap_predriver printed "The temperature limiting function received
NaN" in an operating point as soon as one sign switch was off, and the
deselected tail floated. The sign now steers one tail mirror through two
sg13_hv switches, and each tail carries a permanent rppd bleed of about 2 %
of the tail. The deselected pair therefore sits at a defined point with a
few microamperes, which costs about 4 % of the swing and puts nothing on the
pads.

The bleed does not remove the message. With the new predriver (units 10,
typical corner, inputs at the latch levels through 100 ohm) it appears with
either sign and with both switches on. Switching off the npn13G2
self-heating on single devices, as a diagnosis only, located it in the
conducting selector transistor (xqs1 with sign high). It appears only on the
plain Newton start: the same deck started by the pseudo-transient alone
(`optran 0 0 0 1n 300n 0`) converges without it, for the new predriver and
for the first one. So the floating tail was not its cause.

Two bench decks showed the same hazard at larger scale. term_tb with five
pinned predrivers and their taps found no operating point at the typical
corner by any path of the plain start (Newton, gmin and source stepping,
then the pseudo-transient from what they left). The first predriver failed
the Newton, gmin and source steps in the same deck too (its run was stopped
in the pseudo-transient). These trials did not remove it: a 30 ohm resistor in
series with each tail, 60 ohm emitter resistors on the selector, base
resistors on the selector and `.nodeset` values on every predriver node.
At the slow corner the pseudo-transient alone (also with a 100 ns supply
ramp) failed as well. What made both decks converge at every locked corner was bench-side. The
pinned clock levels of the tap cells are now fed through 50 ohm, as a buffer
output is, instead of from ideal sources on the HBT bases. A chain latch held
transparent by a pinned clock also found no operating point at the slow
corner, so the stress bench takes the latch levels from a source behind
100 ohm.

The design change does not settle the lane's operating point, and the lane
was not run. In term_tb the failure went away once the tap clock bases were
fed through 50 ohm, but the transparent latch failed with its clock and data
already behind 50 ohm, so ideal sources on HBT bases are not the whole
cause.
