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

The launch delay, from the rising crossing of the CMOS clock converter's
input to the stream crossing at a flip-flop input, was 693 to 772 ps at
typical, 1017 to 1134 ps at cold and about 510 to 570 ps at fast
(`cml_boundary_tb`, schematic, before the ladder). The spread over the
corners, about 625 ps with the spread between streams and edges, is close to
the window, so the capture phase is set to balance the fast hold margin
against the cold setup margin, and no 1.25 GHz phase alone leaves 60 ps at
both ends. With the launch clock on d2i_n the cold setup margin was 58 ps
and the fast hold margin about 95 ps. The ladder tap moves the capture about
20 ps later against the launch, which balances the two.

`cml_capture_tb` measures the window of the flip-flops themselves with eight
streams that slip 10 ps a cycle against the capture edge. At typical, stream
edges up to 5 ps ahead of the capture edge were missed and edges 8 ps ahead
were taken, and no edge after it was taken (the nearest tested was 14 ps
after it), so the window is about 780 ps wide.
