# Lane: no operating point at the slow and fast corners

The first `signoff run` of the lane found the operating point by the
pseudo-transient at the typical and cold corners, but not at slow or fast.
Both stopped with "Transient op failed, timestep too small", and each log
shows "The temperature limiting function received NaN" from the device
models. The slow run named the input pair of the I clock buffer, the fast
run the I/Ib dummy pair.

Eight variants were tried on the slow deck, each an operating point alone:
without KLU (no result after 4 minutes, with the same NaN message), with a
100 ns supply ramp in the pseudo-transient, without the node shunts, with
trapezoidal integration, with a 0.1 ns pseudo-transient step (also without
KLU, and also with gmin raised to 1e-10, both at slow and the first at
fast), and with a 100 kohm bleed on each sign-selector tail of the
pre-drivers, whose switched-off tails float. Wherever the 0.1 ns step was
used the pseudo-transient itself converged, but the Newton solve that
follows it produced the NaN again and then a singular matrix at an internal
node of a pre-driver load resistor. The cause is not found, and the lane's rows at slow and fast stay
pending.

The NaN message also appears for a lone `tap_predriver` (units 10) in an
operating point at the typical and slow corners, as soon as one of its two
sign switches is off, although that point converges. With both switches on
it does not appear. It goes away when the conducting side's sg13_hv switch
and sg13_lv mirror are replaced by a plain resistor tail, but small decks of
an on switch over a mirror, with an npn13G2 and rppd loads above it, do not
show it. A bleed on the off tail (or on the mirror drain below it) did not
remove it. Whether this message is the cause of the failures at slow and
fast is not shown.
