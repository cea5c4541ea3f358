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
