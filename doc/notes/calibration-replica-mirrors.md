# term_replica: mirrors sized for 1 % at 3 sigma

## 1 Cause

The two mirrors that feed the replica and the bench resistor were lv nmos of
10 um by 0.5 um, two fingers, m = 5 (25 um2 each), at the bias diode's
density. Their current ratio differed by 1.15 % sigma over 30 mismatch
samples at the typical corner (a mirror-pair deck outside the benches, not
kept), about 3.5 % at 3 sigma against the 1 % that the termination budget
carries. The comparator's swap sits behind both mirrors, so the mean of the
two search halves does not cancel it.

## 2 Fix

The same deck showed that a longer device matches better per area in this
kit, and that the cascode must leave the lv drain its headroom. The sizes
tried are listed below (typical corner, 30 samples, pair without cascode
unless stated).

| Mirror | Area | Current | Sigma of the ratio |
|---|---|---|---|
| 10 um by 0.5 um, m = 5 (before) | 25 um2 | 0.47 mA | 1.14 % |
| 110 um by 2 um, hv cascode m = 5 | 220 um2 | 0.53 mA | 0.37 % |
| 110 um by 2 um | 220 um2 | 0.55 mA | 0.33 % |
| 160 um by 3 um | 480 um2 | 0.57 mA | 0.21 % |
| 200 um by 4 um | 800 um2 | 0.56 mA | 0.11 % |

Each mirror is now 240 um by 4 um in 24 fingers under an hv cascode of
200 um by 0.5 um. The current rose from 0.5 mA to 0.53 to 0.89 mA over the
corners, because a long device follows the short bias diode only loosely.
The larger current was kept on purpose: it raises the comparator input per
code, and the slow corner's step at the landing code is then 6.7 mV against
the comparator's 5.46 mV offset. The lv drains sit at 0.22 V (cold) to
0.41 V (fast_hot_low) at code 8, at the four corners checked (slow, cold,
cold_high and fast_hot_low, DC part of the bench).

## 3 Results

term_replica_tb reads the replica mirror's current through a 0 V source in
the replica's vcc and the reference mirror's through the bench resistor, and
prints their ratio less one at code 8. The row replica_mirror_mismatch holds
it to 1 % at 3 sigma.

| Run | Ratio, range | Sigma | Mean plus 3 sigma |
|---|---|---|---|
| typical, 8 samples, seeds 1 to 8 | -0.17 to +0.34 % | 0.21 % | 0.66 % |
| cold, 8 samples, seeds 1 to 8 (DC part of the bench) | -0.22 to +0.31 % | 0.20 % | 0.63 % |
| every corner, no mismatch | -0.023 to +0.022 % | | |

The replica and the reference branch together draw 1.06 mA (fast_hot_low)
to 1.78 mA (cold_high) from vcc, against the 1 mA in the plan's block table,
and the compared nodes sit 0.26 to 0.45 V under vcc rather than near 0.25 V.
