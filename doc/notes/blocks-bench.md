# Blocks bench: decks and figures

The blocks bench (`benches/lane/blocks.py`, run as `lane.py blocks`) builds
the output half of the lane from its leaves, as `lane_tx` wires it: bias,
code level shifters, both clock buffers with the 5 GHz divider on I/Ib and
the dummy on Q/Qb as clock loads, both latch chains and the tap array with
termination and pads. The bench clocks are the lane bench's own sources. E
and O come from bench sources with 20 ps edges through 100 ohm and 30 fF,
the output of a 3 mA CML stage, and change in the middle of the opaque half
of their first chain latch. The launch path ahead of E and O (CMOS tree,
converters, retimers and 4:2) is not in these decks. A boundary run of the
whole lane without its channel measures its margins (note "Blocks bench:
launch and handover margins").

Until this revision the output-stage deck still had the 5 GHz divider on
Q/Qb and the dummy on I/Ib, as `lane_tx` had before the 1.25 Gb/s boundary
moved the divider to I. The deck now follows `lane_tx`, and the spacing and
skew figures of earlier notes and README tables came from the old wiring.

## 1 Decks

Every deck is an ngspice deck built from `benches/lane/decks/output_stage.sp`.
The decks run two at a time, and each is listed below with what it holds.

| Deck | Load at the pads | Runs |
|---|---|---|
| spacing_cae | 100 ohm | centre-and-edge preset, then each of its five taps with the sign flipped |
| spacing_ef | 100 ohm | edge-first preset, then each of its three taps with the sign flipped |
| mid | 100 ohm | edge-first preset at the balanced duty code 12, then the -0.5 UI and main taps flipped |
| pad_one, pad_zero | 100 ohm port | `.ac` from each static data state; in state one, an operating point with every tap at code 0 |
| deemphasis | channel and 100 ohm receiver | two zeros, eight ones and two zeros at the de-emphasis setting |

A spacing run holds two zeros, three ones and two zeros, so each column
carries one transition, and lasts 1.05 ns. A mismatch sample runs the two
spacing decks alone. The duty and trim codes are the corner's own, from the
codes file.

With taps at code 0 the operating point at the fast and cold corners can
stop on NaN in the npn13G2 self-heating, and which gmin gets through changed
from deck to deck. A deck that fails is therefore run again with the next
of four convergence settings (gmin 1e-9, 1e-10 and the default, then 10 Mohm
node shunts), and the failed log is kept beside it. Every shunt carries
under 1 nA a volt, far below the currents measured.

## 2 Figures

Every figure taken from a waveform comes from `lane_figures`. The return
loss is ngspice's own `meas` over the `.ac` sweep, and the ghost current is
read from the collector currents of the operating point.

| Figure | Definition |
|---|---|
| `tap_spacing_fixed_code_min_ps`, `_max_ps` | signed gap between the edges of adjacent taps that are both on, over both presets at the corner's duty code |
| `tap_spacing_TAP_codeN_min_ps`, `_max_ps` | the same gaps next to each tap, in the preset that holds its smallest code |
| `tap_spacing_balanced_code_min_ps`, `_max_ps` | the same between the -0.5 UI and main taps at the balanced duty code |
| `i_to_q_skew_ps` | mean delay of the Q crossings after the I crossings less 50 ps, at the taps |
| `dac_drain_min_v` | lowest tap DAC output at the crossings of the tap's clock pair |
| `data_lead_min_ps` | selecting clock crossing less the pre-driver output crossing, smallest over taps and columns |
| `vce_max_v` | largest collector-emitter voltage over the pre-driver and tap HBTs, the device named in `blocks.log` |
| `ghost_current_pct` | current one column steers to the pads at code 0 with equal data in both columns, over the tap's full scale |
| `return_loss_db` | worst differential return loss from 10 MHz to 5 GHz, the worse data state |
| `deemphasis_range_db` | far-end sample half a UI after the crossing over the sample at the last bit of the run |
| `cpu_seconds` | user and system time of every process the bench started |

A tap's edge is where the preset run crosses the run with that tap's sign
flipped, because their difference is twice that tap's own contribution. The
spacing figures exclude the first 0.35 ns of each run. The de-emphasis
setting is -5, -15, +15, -15 and -15 (taps -1 to +1 UI): the other taps at
full scale against the main tap would cancel it exactly, so the -1 UI tap
is brought down until the settled level (0.67 mA) exceeds the 0.58 mA that
a 3 % error of every DAC could remove.
