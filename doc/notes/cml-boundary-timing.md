# CMOS-to-CML boundary at 1.25 Gb/s: timing

## 1 Design

The CMOS tree ends at eight 1.25 Gb/s streams (s0 to s7), each held for
800 ps and changing together on every rising edge of the 1.25 GHz CMOS
clock. Eight `cmos_to_cml` converters feed eight CML flip-flops (two 0.5 mA
`cml_latch` each) in `cml_serializer`. The flip-flops capture on the falling
edge of mck_p, which is the 1.25 GHz divider's d2i output taken through the
`cml_clock_skew` ladder.

The 8:4 is four 0.5 mA `cml_mux21` in two groups. Group x (r0 and r2) selects
on d2q, group y (r1 and r3) on d2i, 200 ps later, so that r0 and r2 change
200 ps apart from r1 and r3. Each mux input changes mid-way through the
other input's turn, which needs one 0.5 mA latch after the flip-flop on most
inputs. The table below lists the path of each input, with the opening edge
of each latch counted from the capture edge.

| Mux input | Stream | Path |
|---|---|---|
| r0 a, r2 a | l0, l1 | flip-flop |
| r0 b, r2 b | l4, l5 | flip-flop, latch at 400 ps |
| r1 a, r3 a | l2, l3 | flip-flop, latch at 200 ps |
| r1 b, r3 b | l6, l7 | flip-flop, latches at 400 and 600 ps |

Each 2.5 Gb/s stream is retimed by 1.5 mA latches on the 2.5 GHz phases, one
latch on the even side and two on the odd side, because co is 100 ps behind
ce. Every latch opens 100 ps after the latch ahead of it has closed, so each
handover has about 100 ps on either side. The 4:2 (two 3 mA `cml_mux21`) is
clocked as before, on d1i for E and on the inverted d1q for O.

Within every 800 ps the line order is l0, l1 up to l7, so s(k) of the tree
goes to l(k), and ser_data[0] is the first bit on the line.

## 2 Clock placement

The 1.25 GHz divider runs on d1i, which puts r0 to r3 mid-way through the
opaque half of their retiming latches. On d1q the 8:4 outputs changed 27 to
30 ps after those latches closed (`cml_boundary_tb`, typical and cold).

The 5 GHz divider runs on I. On Qb, E and O changed 20 to 25 ps after their
first chain latch closed (`cml_boundary_tb`, typical and cold), under the
40 ps of hold asked of every CML handover. On I they change about 50 ps
later, 75 ps into the 100 ps opaque half. The divider's load moved with it
from Q/Qb to I/Ib, so the lane's dummy pair moved to Q/Qb.

A flip-flop whose data arrives while its master is opaque hands over to the
slave only by the master's clock-to-output time, and the same holds from a
slave to the half-period latch behind it. Both were 13 ps at typical with
one clock. The ladder (`cml_clock_skew`) now delays the slave clock and,
further, the master clock, so each handover gains a ladder section. The
capture edge moves with the masters, so the CMOS clock is taken through
followers from a tap ahead of the slaves. Taken from the ladder without
followers, the converter's coupling capacitors slowed the tap so much that
the launch moved about 60 ps more at cold than at fast, and the cold setup
margin fell to 9 ps.

## 3 Launch and capture window

The launch delay runs from the rising crossing of the CMOS clock at the
converter input (lck) to the stream crossing at a flip-flop input. Its spread
over the corners, with the spread between streams and between rising and
falling edges, is about 650 ps, close to the 800 ps bit, so the capture edge
is placed to balance the fast hold margin against the cold setup margin. No
1.25 GHz phase alone did that. With the CMOS clock on d2i_n itself and one
capture clock, the cold setup margin was 58 ps.

`cml_capture_tb` measures the window of the flip-flops themselves, with
eight streams that slip 10 ps a cycle against the capture edge. The table
below gives, for each end, the nearest stream edge that was captured right
and the nearest one that was not, both counted from the capture edge. A dash
means that no edge was missed. The margins in section 4 are taken to the
captured edge, the conservative end.

| Corner | Setup end, taken | Setup end, missed | Hold end, taken | Hold end, missed |
|---|---|---|---|---|
| typical | 23.5 ps | 5.9 ps | 14.1 ps | - |
| slow | 20.5 ps | 2.6 ps | 0.3 ps | - |
| fast | 15.9 ps | - | 4.4 ps | - |
| cold | 21.6 ps | 4.9 ps | 14.9 ps | - |

## 4 Results

The figures below come from `cml_boundary_tb` (schematic). Setup is the time
from the last data crossing to the closing edge of a latch, or to the select
edge that turns a mux to its input. Hold is the time from the closing or
deselecting edge to the next data crossing. The capture row gives the raw
times at the flip-flop inputs, before the window ends are taken off.

| Figure | typical | slow | fast | cold |
|---|---|---|---|---|
| Launch delay, least | 736 ps | 1023 ps | 529 ps | about 1081 ps |
| Launch delay, most | 814 ps | 1129 ps | 584 ps | 1195 ps |
| Capture, setup | 449 ps | 146 ps | 669 ps | 83 ps |
| Capture, hold | 271 ps | 547 ps | 76 ps | 603 ps |
| Master to slave, hold | 61 ps | 226 ps | 49 ps | 278 ps |
| 1.25 GHz latches, hold | 58 ps | 65 ps | 48 ps | 66 ps |
| 8:4, setup | 139 ps | 131 ps | 150 ps | 130 ps |
| 8:4, hold | 213 ps | 218 ps | 210 ps | 215 ps |
| 2.5 GHz retimers, hold | 114 ps | 118 ps | 110 ps | 118 ps |
| 4:2, setup | 78 ps | 71 ps | 82 ps | 78 ps |
| 4:2, hold | 95 ps | 92 ps | 95 ps | 98 ps |
| First chain latch, hold | 59 ps | 60 ps | 57 ps | 66 ps |
| First chain latch, margin to the nearer end | 25.3 ps | 19.3 ps | 30.9 ps | 21.5 ps |
| E and O errors, 16 bits each | 0 | 0 | 0 | 0 |

The crossed corners, from the same bench, are in the next table.

| Figure | cold_high | fast_hot_low | fast_mos_slow_rc | slow_mos_fast_rc |
|---|---|---|---|---|
| Launch delay, least | 824 ps | 646 ps | 589 ps | 929 ps |
| Launch delay, most | 910 ps | 710 ps | 649 ps | 1029 ps |
| Capture, setup | 368 ps | 544 ps | 615 ps | 234 ps |
| Capture, hold | 347 ps | 192 ps | 124 ps | 466 ps |
| Master to slave, hold | 73 ps | 52 ps | 62 ps | 129 ps |
| 1.25 GHz latches, hold | 66 ps | 50 ps | 59 ps | 57 ps |
| 8:4, setup | 131 ps | 146 ps | 138 ps | 140 ps |
| 8:4, hold | 215 ps | 211 ps | 212 ps | 213 ps |
| 2.5 GHz retimers, hold | 118 ps | 110 ps | 106 ps | 113 ps |
| 4:2, setup | 78 ps | 77 ps | 72 ps | 83 ps |
| 4:2, hold | 98 ps | 92 ps | 89 ps | 100 ps |
| First chain latch, hold | 65 ps | 54 ps | 53 ps | 65 ps |
| First chain latch, margin to the nearer end | 21.9 ps | 28.7 ps | 26.6 ps | 24.6 ps |
| E and O errors, 16 bits each | 0 | 0 | 0 | 0 |

Every setup not listed is above 100 ps. At fast_mos_slow_rc the bench's own
start failed (see the operating point note), and the column comes from the
same deck started from the fast corner's point.

Taken to the captured window ends, the capture margins are 61 ps of setup at
cold and 72 ps of hold at fast, the two ends that bind. Every other corner
keeps more than 100 ps at both ends with the largest window end measured
(23.5 ps setup, 14.9 ps hold).

The cold run's least launch delay was lost to a search that started at 1 ns
(since mended), and the value shown is the most less the spread of the
capture hold times.
