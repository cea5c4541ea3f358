# tap_predriver: main and +0.5 UI data settle late at the slow corner

The data at each tap's data pair must have settled 15 ps before its
selecting clock edge at the slow corner. predriver_settle_tb drives the five
even and five odd predrivers from the real latch chains, clocked by two
clock_buffer blocks, and loads them with the five tap cells on shared pads.
For every even predriver it times, over four transitions, the point where the
output has passed 90 % of its step against the next rising edge of the tap's
selecting clock. It also prints how far the latch output crosses ahead of that
edge and the predriver's own delay from that crossing to 90 %.

The figures below are schematic, slow corner, at the budgeted 1, 1, 4, 2 and
1 mA a column.

| Tap | Settled ahead of the edge | Latch crossing ahead of the edge | Predriver delay to 90 % |
|---|---|---|---|
| -1 UI | 33.4 ps | 59.2 ps | 26.1 ps |
| -0.5 UI | 17.1 ps | 43.2 ps | 26.1 ps |
| 0 | -18.4 ps | 25.2 ps | 44.0 ps |
| +0.5 UI | 6.5 ps | 39.0 ps | 32.5 ps |
| +1 UI | 32.2 ps | 60.4 ps | 28.2 ps |

The main and +0.5 UI taps miss the limit. The same bench gives 15.9 ps for
the worst tap at the fast corner, and -23.8 ps for the main tap at the cold
corner. Their predrivers load the largest
data pairs (Nx 10 and 6), and the chain latch for the main tap crosses only
25 ps ahead of its edge at this corner, so even a predriver with no delay
would leave about 10 ps.

These attempts were made.

| Attempt | Main tap | +0.5 UI tap |
|---|---|---|
| First predriver at 6 and 3 mA, stand-in latch crossing 30 ps ahead | 13.8 ps | 12.0 ps |
| First predriver at 8 and 5 mA, same stand-in | 14.2 ps | 13.6 ps |
| Cascode predriver at the budgeted 4 and 2 mA, real latch chain | -18.4 ps | 6.5 ps |
| Cascode predriver at 6 and 3 mA (6 mA over the budget in all), real latch chain | -8.6 ps | 10.3 ps |

The first two runs used latch stand-ins that crossed 30 ps ahead of the
edge, so they are not comparable with the last two. At 6 and 3 mA the main
predriver's delay to 90 % falls from 44.0 ps to 34.1 ps, which still leaves
the main tap 8.6 ps late, so the budgeted current was kept. The limit stays
unmet. A fix needs the main tap's latch to hand over earlier (a change of the
chain's phase plan) or a smaller main-tap data pair, and neither is in the
predriver.
