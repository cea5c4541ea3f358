# Lane: no operating point at the slow and fast corners

The first `signoff run` of the lane found the operating point by the
pseudo-transient at the typical and cold corners, but not at slow or fast.
Both stopped with "Transient op failed, timestep too small", and each log
shows "The temperature limiting function received NaN" from the device
models. The slow run named the input pair of the I clock buffer, the fast
run the I/Ib dummy pair.

Eight variants were tried on the slow deck, each an operating point alone:
without KLU, with a 100 ns supply ramp in the pseudo-transient, without the
node shunts, with trapezoidal integration, with a 0.1 ns pseudo-transient
step (also without KLU, and also with gmin raised to 1e-10, both at slow and
the first at fast), and with a 100 kohm bleed on each sign-selector tail of
the pre-drivers. None converged.

## Cause

Two faults were found with operating-point decks of the whole lane (the
leaves and parents of the first lane, schematic).

The pseudo-transient (`optran`) always starts from zero with every source
at its final value, and neither `.nodeset` nor `.ic` moves that start. At
slow and fast its first Newton solve from zero returns NaN in the npn13G2
models and the run stops within 25 s of CPU time, with a 300 ns or a 1.5 us
pseudo-transient alike. With `.nodeset` values from the solved typical
point, that first solve converges at slow, fast and cold.

The point the pseudo-transient leaves is the state at its stop time, with no
Newton solve after it. The 100 uA reference charges the 20 pF filter of
`vbn` and the gates of every tail through 1 kohm from zero, and this was
not settled after 300 ns: at slow, `vbn` sat 20.8 mV below the reference
diode (0.4212 V against 0.4420 V), 10.1 mV at fast and 18.6 mV at cold,
while the diode itself was still 25 mV short of its final 0.4666 V. The
first lane's typical and cold runs therefore started with tails 5 to 10%
low. After 1 us the slow corner was within 0.68 mV, and after 1.5 us
every corner was within 0.11 mV.

| Corner | vbn (V) | Reference diode (V) | Difference (mV) |
|---|---|---|---|
| typical | 0.44236 | 0.44243 | -0.07 |
| slow | 0.46651 | 0.46662 | -0.11 |
| fast | 0.41307 | 0.41313 | -0.06 |
| cold | 0.50742 | 0.50750 | -0.08 |

## Fix

The lane deck includes `benches/lane/oppoint.nodeset`, the typical
operating point written by `make oppoint` (a committed, generated file), and
runs a 1.5 us pseudo-transient with 1 ns steps. The lane bench prints `vbn`
and the reference diode voltage at the first point of the transient, which
is that operating point, and stops with an error when they differ by more
than 1 mV. The pseudo-transient costs about 225 CPU seconds per run (four
corners measured side by side on a loaded machine). No kit model is edited.
`make oppoint` must be rerun whenever the lane's nets change, because a
nodeset on a net that no longer exists is ignored with a warning.
