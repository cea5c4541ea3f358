# term_replica: tracking against the termination

## 1 Earlier replicas

The first replica was the termination leaf at exactly a tenth of every
width, so its switch fingers were 0.6 um where the termination has 6 um. In
term_replica_tb (schematic, every locked and crossed corner) the termination
read 4.5 to 5.5 % above a tenth of the replica at code 0 and 1 % above at
code 15, so the search landed one to two codes high: +4.1 % at the slow
corner and +3.6 % at the cold corner. The narrow hv pmos fingers conduct more
than a tenth of the wide ones, and narrow rppd pieces read about 0.6 % low
because the kit widens every rppd by 6 nm. With 0.46 um fingers and a fixed
leg 1 % longer the tracking error fell to -0.04 to +1.33 %.

That search kept the largest code at or under the bench resistor, so it
landed up to one step low, not within half a step as the termination budget
assumes. At the fast corner it gave -2.1 % where the nearest code gives
+0.8 %.

## 2 Design at the 3.3 % step

Every leg resistor of the termination is now a 0.5 um rppd strip, and each
replica leg is a chain of the same strips, ten times the resistance with the
heads and the widening included. The fixed leg is two of the termination's
twenty strips. The switch fingers are 0.70 um against a tenth of the
termination's 8.78 um LSB switch (0.88 um), found by sweeping the finger
width with the termination's slope resistance at 10 mA against the
replica's large-signal resistance at its mirror current.

A half-step leg, two LSB legs in series with their gates on vss, sits in the
replica network. It adds half an LSB of conductance, so the replica falls
below the bench resistor half a step above 50 ohm and the search, which keeps
the largest code below its compared value, rounds to the nearest code. It is
placed in the replica rather than in the reference branch because the step
differs by a factor of 1.6 over the corners, and only a leg of the same build
follows it. A mirror ratio in the reference branch would give a fixed
percentage. The reference branch carries no offset of its own, so the
comparator's swap exchanges the two gates and nothing else (`swapped_mv` is
exactly minus `straight_mv` in every run).

## 3 Results

term_replica_tb sweeps the code at DC with the comparator's swap low and
high, reads the termination leaf's pad resistance as the slope against a
1 mA step at 10 mA, and runs the sequencer's search on the comparator input
v(a) - v(b) at the preamp gates. The lane wires the replica to `inp` and the
bench resistor to `inn`. The bench prints the sign it sees: the pad
resistance rises with the code (`replica_code_sign` = 1) and the comparator
input is positive at the lowest resistance and negative at the highest
(`replica_input_sign` = 1), so the comparator reads 1 when the loop asks for
a higher code. It writes `trim.txt` in the form of the calibration table set.

The results per corner follow (`signoff sim benches/blocks/calibration.toml
term_replica_tb`, schematic). The halves with the comparator's 3-sigma
offset take a trip of +5.46 mV, the straight half keeping a bit above it and
the swapped half, inverted, below it. The threshold is where the comparator
input crosses zero between the landing code and the next, against the
midpoint of their resistances.

| Corner | rext drop | Code found | Nearest | Its resistance | Halves with the offset | Threshold against the midpoint |
|---|---|---|---|---|---|---|
| typical | 0.340 V | 9 | 9 | 50.52 ohm | 8 and 9 | -1.03 % |
| slow | 0.289 V | 4 | 4 | 50.42 ohm | 3 and 4 | -0.75 % |
| fast | 0.388 V | 12 | 12 | 50.07 ohm | 12 and 12 | -0.15 % |
| cold | 0.431 V | 6 | 6 | 50.50 ohm | 5 and 6 | -0.96 % |
| cold_high | 0.445 V | 6 | 6 | 49.80 ohm | 6 and 6 | -0.06 % |
| fast_hot_low | 0.264 V | 11 | 11 | 49.99 ohm | 10 and 12 | +0.18 % |
| fast_mos_slow_rc | 0.319 V | 7 | 7 | 50.06 ohm | 6 and 7 | -0.18 % |
| slow_mos_fast_rc | 0.361 V | 11 | 11 | 50.18 ohm | 10 and 11 | -0.34 % |

With zero offset both halves land on the code nearest 50 ohm at every
corner, from -0.40 % to +1.04 % of 50 ohm. With the offset every half lands on codes
3 to 12. On eight mismatch samples at the typical corner (seeds 1 to 8) the
search found code 9 seven times and code 8 once, where code 9 was nearest.

## 4 One step at the comparator

One trim step at the comparator's input is the smaller change of v(a) - v(b)
from the landing code to either neighbour. The comparator's 3-sigma offset at
the replica's level is 5.46 mV (comparator_tb, typical, 8 samples), and the
figures per corner follow.

| Corner | One step at the landing code | Smallest step at any code | Offset in steps |
|---|---|---|---|
| typical | 10.19 mV | 6.61 mV | 0.54 |
| slow | 6.69 mV | 5.85 mV | 0.82 |
| fast | 14.04 mV | 7.07 mV | 0.39 |
| cold | 11.70 mV | 9.08 mV | 0.47 |
| cold_high | 12.25 mV | 9.44 mV | 0.45 |
| fast_hot_low | 7.83 mV | 4.62 mV | 0.70 |
| fast_mos_slow_rc | 9.83 mV | 6.96 mV | 0.56 |
| slow_mos_fast_rc | 9.91 mV | 6.08 mV | 0.55 |

The row comparator_offset_replica follows the smallest landing step over the
locked corners, 6.69 mV at slow, and holds the offset to 6.6 mV. The offset
is under one step at every corner, so a half moves at most one code from the
landing code, and the window of codes 3 to 12 is held by the termination's
step (note "termination: trim step against the corners and the comparator
offset").

## 5 Settling

The bench steps the code from 0 to 15 and back, and then the swap, and
reads how v(a) - v(b) settles within a quarter of the smallest one-code step.
The time constant is taken to 1/e of the step and includes level_up's delay.

| Corner | Time constant, worst | Settling, worst |
|---|---|---|
| typical | 2.64 ns | 10.88 ns |
| slow | 3.57 ns | 13.64 ns |
| fast | 2.03 ns | 9.07 ns |
| cold | 2.87 ns | 12.47 ns |
| cold_high | 2.63 ns | 11.80 ns |
| fast_hot_low | 2.79 ns | 10.48 ns |
| fast_mos_slow_rc | 2.27 ns | 10.11 ns |
| slow_mos_fast_rc | 3.09 ns | 11.44 ns |

The 64 word clocks the logic waits before each strobe (205 ns) cover the
slowest settling fifteen times over.
