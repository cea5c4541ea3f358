# term_replica: tracking against the termination

The first replica was the termination leaf at exactly a tenth of every
width, so its switch fingers were 0.6 um where the termination has 6 um. In
term_replica_tb (schematic, every locked and crossed corner) the termination
read 4.5 to 5.5 % above a tenth of the replica at code 0 and 1 % above at
code 15, so the search landed one to two codes high: +4.1 % at the slow
corner and +3.6 % at the cold corner, against the 2 % that the plan allows
for tracking. The error shrank with the code, so most of it came from the
trim legs. The narrow hv pmos fingers conduct more than a tenth of the wide
ones, and the narrow rppd pieces read about 0.6 % low because the kit widens
every rppd by 6 nm.

The switch fingers are now 0.46 um, and the fixed replica leg is 1 % longer
(2.01 um). With the same corners the tracking error is -0.04 to +1.33 % over
every code, and the search lands on the code nearest 50 ohm or the one below
it. Moving the replica to vcc - 0.5 V (1 mA a branch) instead of vcc - 0.25 V
changed no landing code at the typical corner, so the plan's bias is kept.

The search keeps the largest code whose replica reads at or under the bench
resistor, so it lands up to one step (about 2.5 %) low, not within half a
step as the termination budget assumes. At the fast corner it gave -2.1 %
where the nearest code gives +0.8 %.
