# Duty at the found codes: self-heating after the operating point

## Problem

The blocks bench read the crossing duty at the codes that the logic found
from its spacing runs, which end 1.05 ns after their operating point. At the
typical corner (schematic, blocks bench on commit 29793f6) it read 50.54 %
on I at code 29, where the duty table of the same run, linear between codes
16 and 32, gives 50.13 %, so `landed_duty_error_i_pct` missed the 0.5 % of
the project row with 0.537 %.

## Attempt 1: a table of every code

The first guess was the binary DAC's step errors between the table's codes,
since code 29 is bits 4, 3, 2 and 0. The duty deck measured code 0, each
single bit and code 63, and every other code was written from the bits'
steps (blocks bench on commit 6a4ea2b). That table put code 29 at 50.16 %,
within 0.03 % of the linear one, and the loop landed on the same code, so
the table was not the error. The deck of eight codes cost about 240 CPU
seconds more a run and was dropped again.

## Cause

The spacing run's operating point is solved with the bench clocks at their
crossing, and the HBTs' self-heating then moves the duty for several time
constants after the clocks start. The spacing run of code 32 at typical,
taken on to 8 ns (a copy of that deck, outside the bench), read 51.62 % in
its third period and then fell steadily, 51.42 % at 4 ns and 51.31 % at
7.7 ns, with a time constant of about 8 ns. The duty deck had read code 32
at 51.20 % after 33 ns of running clocks, and within each of its holds the
duty moved by under 0.1 %. The spacing run at the balanced code 12 read
0.1 % over the table, so the offset grows with the DCC current.

## Fix

The blocks bench runs a deck of its own at the codes found, with the data
held as it is during the search, for 20 ns, and reads the crossing duty of
each pair over the last nanosecond (`landed_duty_i_pct`,
`landed_duty_q_pct` and their errors). At typical it reads 50.11 % (I) and
50.09 % (Q), 0.115 % and 0.092 % from 50 % (blocks bench on commit ef72eac,
schematic).

The spacing runs keep their 1.05 ns, because the spacing must be read at
every tap's flipped run, and a 20 ns run of each would cost about 20 times
as much. Their spacing is therefore read with the duty up to 0.4 % away from
its settled value, about 0.8 ps on a half period. This stands in the
pending list as `spacing_self_heating`.
