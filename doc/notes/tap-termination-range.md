# termination: trim range against the corners

In the first term_tb runs (schematic) code 8 gave 50.6 ohm at the typical
corner, and code 0 gave 49.0 ohm at the slow corner, so the slow corner
needed code 0 or 1 while the fast corner needed about code 12. Both rppd and
the trim switch on-resistance rise at the slow corner (125 C), and the
switch makes up a large share of each trim leg. The fixed leg was then
lowered from 60.6 to 58.8 ohm (85 % of the nominal conductance).

The trim switches are now smaller (90 um a pad, 48 % of each leg), and the
leg resistors were shortened so that each leg keeps its conductance. term_tb
reads each pad's resistance as the slope of its DC voltage against a 1 mA
step, and takes the code nearest 50 ohm as the calibrated one. The figures
below are schematic.

| Corner | Code 0 | Code 15 | Code nearest 50 ohm | Its resistance |
|---|---|---|---|---|
| typical | 41.7 ohm | 58.7 ohm | 8 | 49.5 ohm |
| slow | 48.5 ohm | 64.4 ohm | 2 | 50.2 ohm |
| fast | 36.2 ohm | 53.5 ohm | 13 | 50.4 ohm |
| cold | 45.8 ohm | 63.8 ohm | 4 | 49.7 ohm |

Every corner reaches 50 ohm within 1 %, and the code in use sits at least two
codes from either end. One step is about 1.1 to 1.2 ohm (2.1 to 2.4 %) over
the corners. The slow corner leaves the least room, with code 0 only 3 %
below 50 ohm.
