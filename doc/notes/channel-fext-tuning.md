# FEXT null in the channel coupling search

The inter-pair mutual inductance (in_n to agg_p) was first searched together
with the skin coefficient over 0 to 200 nH/m on the analytic 80 mm line, and
the search ran to the 200 nH/m bound with no valid answer. The differential
FEXT at 5 GHz has a null where the inductive coupling cancels the capacitive
coupling between the pairs (near 30 nH/m with 4 pF/m between the pairs), so
the FEXT is not monotonic in the coupling and a bisection across the null
lands on either side. The value was then searched from 45 to 85 nH/m, on the
inductive side, where 62.2 nH/m gives -26.0 dB.
