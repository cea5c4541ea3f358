# Blocks bench: launch and handover margins

The blocks bench prints the launch and handover margins from a short
boundary run of the lane without its channel, and the lane bench prints the
same figures from the whole lane. The boundary run was taken out once,
because its operating point at slow cost too long in CI, and came back when
that point became cheap (section 5).

## 1 Design of the boundary run

The boundary run measured the CMOS launch and the CML handovers in a short
run of the lane without its channel (deck `boundary`, in the history of
`benches/lane/decks/`). The deck instantiates
`lane_tx` itself, so every change to the lane's wiring reaches it. The lane
bench's clock sources drive both clock buffers at the corner's duty codes,
and the 5 GHz and 1.25 GHz dividers, the clock ladder and the CMOS clock
follow as in the lane. The CMOS tree runs on the lane's PRBS7 words (seed
0x7F, 127 words of 32 bits) from the lane's word source, and the tap array
holds the corner's preset codes with 100 ohm across the pads.

The run lasts 9 ns. The reset is released at 0.5 ns, and the first word
reaches the streams about 4.5 ns later. As the tree starts, the eight streams
change together 0.7 ns (typical) to 1.35 ns (cold) after the release, once
and off the grid of the CMOS clock, so only edges after 2.2 ns are measured.
At cold the smallest capture setup comes from the last bit of the first word,
7.6 ns after the release, so the run lasts until 9 ns.

## 2 Figures

Each figure is computed by `lane_figures` (`handover` and `margin`) over the
node lists of the lane bench, so the blocks and lane figures of one name
measure the same handovers. The figures are listed below.

| Figure | Handover |
|---|---|
| `capture_setup_ps`, `capture_hold_ps` | the eight converter outputs at the serializer flip-flops, against the falling edge of mck |
| `retime_setup_ps`, `retime_hold_ps` | the 8:4 outputs at the 2.5 GHz retimers, against the closing edge of their 2.5 GHz q phase |
| `handover_setup_min_ps`, `handover_hold_min_ps` | smallest of the two groups above |
| `mux42_margin_ps` | each 4:2 input change to the nearer end of the half period in which the other input is selected |
| `first_latch_margin_ps` | E and O changes to the nearer end of the opaque half of their first chain latch |

## 3 Results

The figures below come from the blocks bench at the typical and cold corners
(schematic), from the runs `signoff sim signoff/lane.toml blocks` of this
revision.

| Figure | typical | cold |
|---|---|---|
| `capture_setup_ps` | 450.6 | 83.4 |
| `capture_hold_ps` | 268.9 | 554.2 |
| `retime_setup_ps` | 269.4 | 266.7 |
| `retime_hold_ps` | 128.5 | 131.4 |
| `mux42_margin_ps` | 89.1 | 88.3 |
| `first_latch_margin_ps` | 25.0 | 21.1 |
| `cpu_seconds` of the whole bench | 753.6 | 1134.4 |
| analysis time of the boundary deck (s) | 308.7 | 364.2 |

Before the boundary deck the whole bench took 486.5 CPU seconds at typical.
At cold, 436 of the 1134.4 seconds went to first attempts of the output-stage
decks that found no operating point and were run again. The analysis time
is ngspice's own elapsed time, which stayed within 3 % of the CPU time of the
same deck run alone.

The capture setup agrees with `cml_boundary_tb` (449 ps at typical and 83 ps
at cold), which feeds the same blocks from a word and its complement. Its
capture hold at cold was 603 ps, 49 ps more than here. That bench differs
from this deck in its bench clocks (duty code 51), its word pattern and its
stand-in loads for the tap array. The capture figures are times at the flip-flop inputs,
before the window ends of `cml_capture_tb` are taken off, which leaves 62 ps
of setup at cold.

## 4 Operating point

The deck starts a direct Newton solve from the lane's stored point of its
corner (`benches/lane/oppoint/`), or from the typical point where the corner
has none, with the retries of the other blocks decks. The stored point holds
the state of the CMOS tree for the lane's words. With other words (seed 0x45)
the Newton solve from the cold point gave NaN in the npn13G2 models, and
gmin stepping, source stepping and ngspice's own pseudo-transient all
failed, so the deck keeps the lane's words.

At slow the Newton solve and dynamic gmin stepping fail, and true gmin
stepping finds the point. Before the stored points were cut to about 1,570
nodes this took 528 CPU s in a run outside CI, and the bench passed its
limit in CI (section 5). From the cut slow point it took 114 CPU s of the
boundary deck's 397 s (blocks bench at slow, schematic, with four other
simulations sharing the machine), and the whole bench at slow took 721 CPU s
and 7.8 minutes. The margins there were capture 150.8 ps setup and 490.6 ps
hold, retime 261.3 and 138.1 ps, 4:2 86.6 ps and first latch 18.4 ps
(schematic).

## 5 Taken out and put back

In a clean-clone CI run with the lane at three corners and the other block
decks sharing the eight cores, the slow boundary deck was still in gmin
stepping when the blocks bench reached its 30-minute limit, so the bench
stopped at slow and gave no return loss or de-emphasis there. The limit is
not raised for a slow run, so the boundary run was taken out.

The cost had a cause in ngspice: every nodeset is held in each Newton
iteration of a solve's first phase, at a search over every node each (note
"Lane: no operating point at slow with the new boundary", attempt 19). The
stored lane points now leave out the channel and the devices' thermal and
substrate nets, about 1,570 nodes against 7,032, and the boundary run is
back. It takes its nodeset from the stored lane point of its own corner,
less the nodes that it does not hold.
