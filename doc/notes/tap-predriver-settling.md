# tap_predriver: main and +0.5 UI data settle late at the slow corner

The data at each tap's data pair must have settled 15 ps before its
selecting clock edge at the slow corner. predriver_settle_tb drives the five
even and five odd predrivers from the real latch chains, clocked by two
clock_buffer blocks, and loads them with the five tap cells on shared pads.
For every predriver it times, over four transitions, the point where the
output has passed 90 % of its step against the next rising edge of the
clock that selects that column (ck_p for the even column, ck_n for the odd
one). It also prints how far the latch output crosses ahead of that edge
and the predriver's own delay from that crossing to 90 %.

## 1 Figures at duty code 51

The first runs clocked the buffers with duty code 51 at every corner and
timed the even predrivers only. Code 51 gives a crossing duty near 59 % at
the slow corner, so the two clock halves differed by about 38 ps. The
figures below are schematic, slow corner, at the budgeted 1, 1, 4, 2 and
1 mA a column.

| Tap | Settled ahead of the edge | Latch crossing ahead of the edge | Predriver delay to 90 % |
|---|---|---|---|
| -1 UI | 33.4 ps | 59.2 ps | 26.1 ps |
| -0.5 UI | 17.1 ps | 43.2 ps | 26.1 ps |
| 0 | -18.4 ps | 25.2 ps | 44.0 ps |
| +0.5 UI | 6.5 ps | 39.0 ps | 32.5 ps |
| +1 UI | 32.2 ps | 60.4 ps | 28.2 ps |

These attempts were made at code 51.

| Attempt | Main tap | +0.5 UI tap |
|---|---|---|
| First predriver at 6 and 3 mA, stand-in latch crossing 30 ps ahead | 13.8 ps | 12.0 ps |
| First predriver at 8 and 5 mA, same stand-in | 14.2 ps | 13.6 ps |
| Cascode predriver at the budgeted 4 and 2 mA, real latch chain | -18.4 ps | 6.5 ps |
| Cascode predriver at 6 and 3 mA (6 mA over the budget in all), real latch chain | -8.6 ps | 10.3 ps |

The first two runs used latch stand-ins that crossed 30 ps ahead of the
edge, so they are not comparable with the last two. The budgeted current
was kept.

## 2 Figures at the corner's duty code

The bench now runs the lane's duty code of each corner (31, 29, 32 and 33
at typical, slow, fast and cold), picked by temperature and CMOS rail as in
tap_array_tb, and times both columns of every tap. It starts its operating
point from a stored point written at the cold corner by
`benches/blocks/tap_nodeset.py`, with `.option rshunt=1e9`, because the fast
corner found no operating point from zero. The settled level is taken over
1.0 to 2.8 ns, because at the cold corner a transition at 2.95 ns, after
every timed edge, dipped the odd -1 UI output to -0.39 V and a level taken
up to 3.0 ns left one 90 % point unfound.

The next table gives the main and +0.5 UI columns (settled ahead of the
selecting edge) before and after the tap cell's data pairs went to 2 mA per
emitter with a 0.24 V predriver swing (note "tap array: pad node in the
worst static state"). Each figure
comes from one run of `signoff sim benches/blocks/output.toml
predriver_settle_tb --corner CORNER` (schematic).

| Corner | Design | Main, even | Main, odd | +0.5 UI, even | +0.5 UI, odd | Worst column |
|---|---|---|---|---|---|---|
| typical | before | 20.6 ps | 12.8 ps | 15.8 ps | 19.9 ps | 12.8 ps (main, odd) |
| typical | after | 23.4 ps | 18.4 ps | 19.1 ps | 23.4 ps | 18.4 ps (main, odd) |
| slow | before | 12.5 ps | 1.8 ps | 3.5 ps | 7.2 ps | 1.8 ps (main, odd) |
| slow | after | 16.0 ps | 9.5 ps | 9.5 ps | 13.5 ps | 9.5 ps (+0.5 UI, even) |
| fast | before | 26.7 ps | 21.9 ps | 23.1 ps | 27.3 ps | 21.9 ps (main, odd) |
| fast | after | 29.3 ps | 25.6 ps | 26.0 ps | 29.5 ps | 25.6 ps (main, odd) |
| cold | before | 13.5 ps | 6.7 ps | 9.3 ps | 11.3 ps | 6.7 ps (main, odd) |
| cold | after | 17.3 ps | 11.4 ps | 13.4 ps | 15.8 ps | 11.4 ps (main, odd) |

The latch crossing of these columns leads its selecting edge by 38.7 to
46.0 ps in every run and is not moved by the change. The predriver's own
delay to 90 % at the slow corner falls from 30.6 and 39.1 ps to 27.3 and
31.0 ps (main, even and odd) and from 35.2 and 35.0 ps to 29.2 and 28.8 ps
(+0.5 UI), because the data pairs it drives have half the emitters. The
0.24 V swing gives back about 1 ps of that against the 0.2 V swing of the
first trial (note "tap array: pad node in the worst static state",
attempt 1), which settled the latest column 10.6 ps ahead.

At the slow corner the main tap's data are not late, as they were at code
51 (-18.4 ps), but settle 12.5 ps (even) and 1.8 ps (odd) ahead of their
edges before the change, and 16.0 and 9.5 ps after it. The odd column of
the main tap is the later one at every corner, with a predriver delay 3 to
9 ps longer than the even one on its pattern. After the change five columns
still miss 15 ps at the slow corner: +0.5 UI even 9.5 ps, main odd 9.5 ps,
-0.5 UI odd 12.5 ps, +0.5 UI odd 13.5 ps and -1 UI even 13.6 ps, and the
1 mA taps were under 15 ps before the change as well (-0.5 UI odd 13.6 ps,
-1 UI even 14.5 ps). The limit stays unmet.

The predriver current (15.6 mA at slow) and the largest predriver Vce while
switching (1.10, 1.18, 1.24 and 1.21 V at slow, typical, fast and cold) are
the same before and after to 0.02 mA and 1 mV.
