# Drawn block: tap_edge

The drawn block `tap_edge` holds both latch chains, the main tap's two
pre-drivers and the main tap's column pair with its keep-alive, which
together set the main tap's edges. Its schematic `spice/tap_edge.sp` is
written flat, device by device, so that its nets and devices keep one name
in the schematic and in the extracted netlist, and the lane's probes read
either. `tap_array` instantiates it as `xedge` and takes the streams E and O
in place of the ten chain copies; `lane_tx` lost its two `latch_chain`
instances, and `latch_chain.sp` was removed.

## 1 Wire estimates

A drawn leaf carries no estimate, because the sign-off's LVS refuses ideal
elements. The copies that leave the block (em2, em1, ep1, ep2 and the odd
ones) keep their estimates in `tap_array`, 28 fF each (the chain's 20 fF hop
and 8 fF of route to the pre-driver). The main tap's copies e0 and o0 lost
28 fF each and its pre-driver outputs 3 fF each, which the extraction now
supplies.

## 2 Schematic before the layout

The rewired schematic was run at typical before the layout existed
(`signoff sim signoff/lane.toml blocks --corner typical --samples 0`),
against the CI run of commit a22f4ba on the old structure.

| Figure | a22f4ba | tap_edge schematic |
|---|---|---|
| tap spacing, min and max | 46.23 and 52.26 ps | 46.15 and 52.14 ps |
| return loss, worst state | 12.40 dB | 12.40 dB |
| landed crossing duty, I and Q | 49.83 and 49.79 % | 49.83 and 49.79 % |

The lane at typical was run once on this schematic
(`signoff sim signoff/lane.toml lane --corner typical`, commit cf8887d,
from a stored point written again with `make oppoint`). It found the same
codes (trim 9, duty 28 and 28) and compared 256 bits with no error, as the
CI run of a22f4ba did, but its eye differs by more than the 2 mV and 1 ps
that were asked.

| Figure | a22f4ba | tap_edge schematic |
|---|---|---|
| Bit errors of 256 | 0 | 0 |
| Far-end eye height | 110.0 mV | 103.4 mV |
| Far-end eye width | 0.776 UI | 0.786 UI (1.0 ps wider) |
| Model eye height | 98.9 mV | 98.2 mV |
| Latency | 65 UI | 63 UI |

The difference is the 28 fF on e0 and o0 and the 3 fF on the main
pre-driver outputs that the leaf can no longer carry, so the main tap's
copy runs about a ps ahead of the others. The extraction puts 29 fF back
on e0 and 7.5 fF on each pre-driver output, so the lane on the extracted
block is the one to compare (README, section 1).

## 3 Pad decks with the chains in place

The return-loss decks now drive the streams into `tap_array` and hold the
chains with static clocks. Nodesets at the copies' levels made the first
operating point fail (the HBTs' self-heating received NaN on the first
iteration), while Newton from each held state to the next solved every
state. The deck now prints every copy's level in every held clock state and
the bench stops unless each copy sits at the streams' state by more than
0.2 V. One deck is written a data state, because a copy held by its latch
keeps the state of the deck before it.

## 4 Layout

`layout/tap_edge.py` draws the block from three parts under
`layout/parts/` (one latch, one pre-driver and the column pair), each
checked alone with drc and lvs before the top cell was drawn. The odd half
is the mirror image of the even half about the block's centre line: the
column pair in the middle, the pre-drivers beside it and the latch rows
above them, with the four clock trunks on Metal5 above the latches. The
block measures 438 um by 121.25 um.

| Part | Size | Wiring (pex) | Note |
|---|---|---|---|
| latch | 34.2 um by 32.9 um | 87.5 fF | tail as one PCell of 30 fingers of 10 um |
| pre-driver | 51.0 um by 59.45 um | 277.5 fF | bleeds as six 18.33 um pieces, because a bent rppd simulated 8 % short |
| column pair | 48.7 um by 26.33 um | 67.0 fF | xqce and xqco as one Nx=10 PCell each |

Each npn13G2 is one PCell of its schematic Nx, so the extraction keeps its
name and the pad deck's collector-current probes of the main tap still
read `xqep` .. `xqon`. The MOS and rppd devices lose their names (each
finger becomes a device), and no bench probes them.

The extraction of the whole block (`signoff run signoff/tap_edge.toml`,
pex with capacitance only) gives the following wiring on the nets that set
the main tap's edges, summed over each net's capacitors.

| Net | Even | Odd |
|---|---|---|
| e0_p, e0_n (o0) | 28.9, 29.5 fF | 28.9, 29.5 fF |
| yep, yen (yop, yon) | 7.5 fF each | 7.5 fF each |
| column emitter even (odd) | 15.0 fF | 15.0 fF |
| cki_p (cki_n) | 53.8 fF | 54.2 fF |

The chain's hop to the main pre-driver had been estimated at 28 fF, and the
extraction gives 29 fF. The two clock nets differ by 0.5 fF, all of it on
the trunks, after the trunks were reordered to ckq_p, cki_p, cki_n, ckq_n
at 2.5 um pitch (the first order gave 79.9 against 65.4 fF).

The pads are ported on the column pair's own pins, and carry 7.4 fF
(pad_p) and 7.0 fF (pad_n) of wiring. The first top cell took them on
10 um Metal4 straps, 64 um long, to the block's upper edge, across the
clock trunks. That gave 23.8 and 38.3 fF, coupled 4.6 and 10.2 fF of clock
onto them, and took the worst-state pad node at typical from 314.7 fF
(schematic) to 351.6 fF and the return loss from 12.40 to 11.49 dB
(`signoff sim signoff/lane.toml blocks --corner typical --samples 0` on
commit 302f3bc). The pad bus across the tap row stays tap_array's estimate
(30 fF a pad).

## 5 Fingers merged for simulation

Magic writes every finger of a MOS as a device of its own: the block's
20 MOS of the schematic became 482 devices (the ten latch tails alone 300),
each a full PSP evaluation at every time step. The lane at slow on that
netlist simulated 7.5 ns in 16 CPU minutes, about 2.4 times the cost a
nanosecond of the schematic lane at typical running beside it.
`layout/merge_fingers.py` writes the fingers on the same four nets with the
same w and l back as one device of m fingers, with the drain and source
areas averaged on each net, and `make extracted` runs it on the kit's
extraction (`layout/extract.toml`). The lane, blocks and edges runs simulate
that netlist, which `signoff` takes as the block's own (`extracted` key)
after matching it with the schematic. On the edges deck at typical the
merged netlist took 55 CPU seconds against 142 s for the kit's, and gave
the same column delays within 0.006 ps (9.164 and 9.159 ps against 9.164
and 9.165 ps). All wiring capacitors are kept.

## 6 The block alone

`signoff run signoff/tap_edge.toml` on commit dee1e77 ended SIGNOFF PASS:
drc with no violation, lvs with 138 devices and 32 ports matched, pex, the
planted fault `layout_open_data_via` caught by lvs, and the bench `edges`
at the four corners on the merged extraction.

| Corner | column_skew | Lead, even and odd | CPU |
|---|---|---|---|
| typical | 0.0005 ps | 31.1, 31.0 ps | 68 s |
| slow | 0.039 ps | 26.1, 26.1 ps | 47 s |
| fast | 0.002 ps | 35.5, 35.4 ps | 67 s |
| cold | 0.015 ps | 27.7, 27.5 ps | 51 s |

The limits are 2 ps on the skew (locked) and 15 ps on each lead (project
rows). The bench clocks reach the block's ports one Vbe of the kit's HBT
below the CML levels, through a follower at the clock buffer's 3 mA and
50 ohm. The first run drove CML-level clocks (vcc - 0.1 to vcc - 0.3 V)
straight onto the ports, a Vbe above the clock buffer's outputs, and the
ports then swung only 30 to 50 mV. Mismatch is not simulated on this
bench.

## 7 In CI

The CI run on a clean clone of commit 5f71607 gave the same block figures
as section 6, SIGNOFF PASS on `signoff/tap_edge.toml`, and on the lane at
slow with the block extracted 0 errors of 256 bits and a far-end eye of
80.8 mV and 0.804 UI (89.5 mV and 0.831 UI on the schematic block in the
run on commit a22f4ba). The worst-state pad node at slow rose from 356.4
to 364.6 fF and the return loss fell from 11.41 to 11.23 dB.
