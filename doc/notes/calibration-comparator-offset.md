# comparator: offset against one trim step

The plan asks for a comparator offset under one trim step, 3 sigma. In
term_replica_tb (schematic) the replica moves by 3.6 to 7.5 mV between the
code the search lands on and its neighbours, and by only 3.6 mV at the slow
corner and 4.2 mV at the cold corner, because the replica sits 0.21 V under
vcc there and the step near the low codes is under 2.5 %.

The first comparator (10 kohm preamp loads, gain about 6, latch cross pairs
2 um by 0.45 um) gave -3.0, +2.5 and -3.5 mV on three mismatch samples at
the typical corner. The preamp loads are now 20 kohm (gain about 11) and the
latch cross pairs 3 um by 0.6 um. Eight samples (comparator_tb, typical,
seeds 1 to 8) then gave -2.0 to +2.25 mV at the replica's level, sigma
1.67 mV and 3 sigma 5.46 mV, which meets the duty loop's 6.8 mV but not
the 3.6 mV step. The row comparator_offset_replica is left failing.

The swap still cancels the offset in the applied code (the mean of both
halves read under 0.25 mV in every sample), so the shortfall shows as halves
that differ by more than the plan expects, and a flag raised by a normal
part. Two fixes are open. A replica at vcc - 0.5 V (1 mA a branch, 1 mA
more from vcc) doubles every step. At the typical corner it landed on the
same code with 12 mV a step. A preamp pair of four times the area halves
the pair's share of the offset.
