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
