# comparator: offset against one trim step

The plan asks for a comparator offset under one trim step, 3 sigma. In
term_replica_tb (schematic) the replica moves by 3.6 to 7.5 mV between the
code the search lands on and its neighbours, and by only 3.6 mV at the slow
corner and 4.2 mV at the cold corner, because the replica sits 0.21 V under
vcc there and the step near the low codes is under 2.5 %. The row
comparator_offset_replica holds the straight trip at the replica's level to
3.6 mV (mean plus 3 sigma over 8 samples at the typical corner), and it is
still not met.

The swap cancels the offset in the applied code in every sample below (the
mean of both halves reads 0.25 mV or less), so the shortfall shows as halves
that differ by more than the plan expects, and a flag raised by a normal part.

## 1 Starting point

The first comparator (10 kohm preamp loads, gain about 6, latch cross pairs
2 um by 0.45 um) gave -3.0, +2.5 and -3.5 mV on three mismatch samples at the
typical corner. With 20 kohm loads (gain about 11) and 3 um by 0.6 um cross
pairs, eight samples (comparator_tb, typical, seeds 1 to 8) gave -2.0 to
+2.25 mV at the replica's level, sigma 1.67 mV and 5.46 mV at 3 sigma, against
6.8 mV for the duty loop and 3.6 mV for the step.

## 2 Attempts

Every figure below is schematic, from
`signoff sim benches/blocks/calibration.toml comparator_tb --corner typical --samples 8`.
The trips are quantised to 0.25 mV by the 0.5 mV ramp steps. The statistics
are over the samples that gave a value, with the sample standard deviation.

| Attempt | Change | Trips, replica level (seeds 1 to 8) | Mean + 3 sigma, replica | Mean + 3 sigma, clocks | Decision time | vcc current |
|---|---|---|---|---|---|---|
| 1 | preamp pair 160 um by 2 um (four times the area) | -0.75, +1.5, +1.5, none, +1.5, +1.0, -0.25, -0.5 mV | 3.66 mV (7 samples) | 3.72 mV (7 samples) | 877 to 1008 ps | unchanged, 0.1 mA |
| 2 | as 1, with 40 kohm loads and a 40 uA tail | -0.75, none, +1.25, -1.25, +1.5, +0.75, -0.25, -0.25 mV | 3.26 mV (7 samples) | 3.47 mV (7 samples) | 852 to 868 ps | 60 uA, 40 uA less |
| 3 | as 2 with 20 kohm and 80 uA again, latch input pair 16 um by 2 um, cross pairs 4.5 um by 0.9 um | none in seeds 1 and 2, seeds 3 to 8 stopped | not measured | not measured | over the strobe | 0.1 mA |

In attempt 1 the preamp gate area, with its Miller capacitance, raised the
input time constant behind the bench's 10 kohm from about 12 ns to about
25 ns. Six strobes of settling after a swap no longer brought the gates from
+8 mV to -8 mV, so seed 4 decided high at the start of a ramp and flipped
twice. For attempts 2 and 3 the bench settled for 24 strobes in each window
(90-strobe windows, 1152 ns in all), still well short of the 64 word clocks
the logic waits before every strobe. The lag also shows as hysteresis, 6.4 to
6.9 mV at the replica's level and 8.4 to 8.9 mV at the clocks' level in
attempt 2 (2.9 and 3.9 mV before), which the mean of the rising and falling
trips removes.

The higher gain of attempt 2 hardly moved the trips. Seed 1 was rerun outside
signoff with the kit's mismatch switched off in groups (rep windows only,
attempt 2). It tripped at -0.75 mV with every part mismatched, +0.25 mV
with the latch ideal, 0 mV with the cross pairs ideal and +0.5 mV with the
latch input pair and its clock device ideal, while the preamp alone is
balanced at +0.42 mV at DC. The latch offset therefore reaches the input
divided by only a few, not by the preamp's DC gain, because the latch input
pair kicks the preamp outputs during the decision.

In attempt 2 seed 2 failed with a strobe at 1.0125 us (swapped, clocks'
level) where neither latch side had resolved when the latch clock fell. The
gates sat close to the trip there, and the bench holds the latch clock high
for only 1.7 ns. In attempt 3 the larger latch regenerated
slowly enough that seeds 1 and 2 both left a strobe unresolved at 142 ns and
148.5 ns, so the run was stopped.

Attempt 2 was also run without mismatch at the slow, fast and cold corners
(`--corner slow,fast,cold --samples 0`). The results are listed below.

| Corner | Trip, replica level | Hysteresis | Trip, clock level | Hysteresis | Decision time |
|---|---|---|---|---|---|
| slow | none, a strobe at 436.7 ns unresolved | | | | |
| fast | 0.00 mV | 6.89 mV | +0.25 mV | 8.39 mV | 563 ps |
| cold | 0.00 mV | 6.93 mV | +0.50 mV | 10.93 mV | 938 ps |

At the slow corner the latch clock is high for 2.0 ns and a 1 mV decision
takes about 1.4 ns, so an input within a fraction of a millivolt of the trip
is left unresolved. At the cold corner the rising trip at the clocks' level
sits at +6.0 mV with no mismatch, so a sample with 2 mV of offset would not
trip inside the bench's 8 mV ramp.

## 3 Where it stands

The comparator and its bench are left as they were before attempt 1, with the
figures of note "Calibration blocks: term_replica, duty_sensor and
comparator" and the row failing at 5.46 mV. Attempt 2 meets the row over the
seven samples that resolved, but it fails the bench at the slow corner and
leaves too little ramp at the cold one.

Three changes would let the offset be cut without those failures.

- The bench strobe should follow the logic, which holds the strobe for a
  whole word clock (6.4 ns) and waits 64 word clocks before each one, in
  place of 1.7 ns every 3.2 ns. A strobe every 6.4 ns, 3.2 ns high, doubles
  the run time, and the logic's own cycle of 19.2 ns takes six times as long.
- The ramp should span more than 8 mV once the input lag passes 4 mV.
- The replica at vcc - 0.5 V (1 mA a branch, 1 mA more from vcc) doubles
  every step. At the typical corner it landed on the same code with 12 mV a
  step, but the row's 3.6 mV would then no longer be one step.

The comparator loads the duty sensor's second pole more than that block's
note assumes (0.25 pF). Behind the bench's 10 kohm and 0.1 pF the input lag
is already about 12 ns with the present 80 um2 pair, and about 25 ns with the
larger pair of attempts 1 and 2, both still covered by the logic's wait of
64 word clocks.
