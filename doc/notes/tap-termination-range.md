# termination: trim code at the slow corner close to the end of its range

In the first term_tb runs (schematic) code 8 gave 50.6 ohm at the typical
corner, and code 0 gave 49.0 ohm at the slow corner, so the slow corner
needed code 0 or 1 while the fast corner needed about code 12. Both rppd and
the trim switch on-resistance rise at the slow corner (125 C), and the
switch makes up 42 % of each trim leg.

The fixed leg was lowered from 60.6 to 58.8 ohm (85 % of the nominal
conductance), and code 9 became the nominal code. The code nearest 50 ohm is
now 9 (typical), 2 (slow), 13 (fast) and 5 (cold).
