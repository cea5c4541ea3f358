# Closed-eye test case left a narrow opening

The closed-eye case of `test_measure` failed on its first run with a width of
0.119 UI and a height of 97.6 mV, where 0 UI and 150 mV were expected. The
weak one (level -0.05 V) had a one beside it, so its ramp stayed above 0 V for
about 0.1 UI after the boundary, where every other transition of the
rise-limited waveform was also clear of the threshold. A real open region of
that width therefore existed, and the routine measured it correctly. The case
now weakens an isolated one (pattern 0 1 0), which stays below 0 V over the
whole UI, and the expected 0 UI and 150 mV are met.
