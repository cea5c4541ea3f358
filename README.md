# ludhalftapdriver

ludhalftapdriver is a 10 Gb/s NRZ current-mode transmitter lane on IHP
SG13G2, for the host link of an accelerator chip. It drives a board trace to
a processor's receiver. A five-tap FIR with taps half a UI apart (-1, -0.5, 0,
+0.5 and +1 UI) pre-distorts the data so that ISI is suppressed at the data
centres and at the transition edges together. The CML runs on npn13G2 at
vcc = 2.5 V and the CMOS on sg13_lv at vdd = 1.2 V. Clocking is half rate:
the bench supplies 5 GHz quadrature pairs, and their quarter-period offset
sets the 50 ps tap spacing.

```
32 b @ 312.5 MHz -> CMOS 2:1 tree (32:8) -> 8 x cmos_to_cml -> CML flip-flops @ 1.25 GHz
  -> CML 8:4 -> 2.5 GHz retimers -> CML 4:2 -> E, O @ 5 Gb/s -> latch chains
  -> copies E(k), O(k), k = -2..+2 -> pre-drivers (sign) -> 5 tap cells (2:1 + DAC)
  -> pads (termination, ESD) -> channel -> bench receiver
I/Ib, Q/Qb 5 GHz (bench) -> clock buffers (DCC DAC) -> chains and taps
  -> CML /2 -> 2.5 GHz (retimers, 4:2) -> CML /2 -> 1.25 GHz (flip-flops, 8:4)
  -> cml_to_cmos -> CMOS /2 /2 -> 625 MHz, 312.5 MHz word clock
```

## 1 Results

Every figure below is from transistor schematics in ngspice (no layout is
drawn or extracted yet), except the channel figures, which are the channel
model's own. Each names the run that made it. The lane runs fixed codes per
corner, chosen by block sweeps (section 4.3), because the logic is not yet
run on a model fed from the block simulations.

The figures in the first table come from one run of `.ci/run` on a clean
clone of commit 06b43ea (lane bench, schematic, 256 compared bits after 48
start-up bits), at every corner.

| Figure | Typical | Slow | Fast | Cold | Limit |
|---|---|---|---|---|---|
| PRBS7 bits compared | 256 | 256 | 256 | 256 | at least 254 |
| Bit errors, aggressor switching | 0 | 0 | 0 | 0 | 0 |
| Far-end eye height (mV) | 105.7 | 85.7 | 124.0 | 92.6 | at least 50 at slow, drawn block extracted |
| Far-end eye width (UI) | 0.786 | 0.815 | 0.780 | 0.783 | at least 0.6 at slow, drawn block extracted |
| Latency, reset release to far end (UI) | 63 | 81 | 63 | 61 |  |
| Energy, every tap at full scale (pJ/bit) | 36.2 | 32.7 | 40.4 | 30.4 | at most 60 at typical |
| vbn and reference diode at the start (V) | 0.44237, 0.44244 | 0.46659, 0.46666 | 0.41307, 0.41313 | 0.50743, 0.50750 | within 1 mV |
| Launch capture, setup and hold (ps) | 448, 268 | 140, 529 | 664, 76 | 82, 598 | at least 60 each |
| 2.5 GHz retime, setup and hold (ps) | 270, 127 | 262, 135 | 277, 119 | 267, 129 | at least 40 each |
| 4:2 input margin (ps) | 90.1 | 86.7 | 91.1 | 88.0 | at least 40 |
| First chain latch margin (ps) | 25.2 | 18.4 | 30.7 | 21.2 | at least 10 (project row) |
| Clock-crossing spacing at the fixed duty codes (ps) | 49.0 to 52.5 | 48.6 to 53.1 | 48.7 to 52.6 | 48.9 to 52.6 |  |
| Clock-crossing spacing at the balanced code 12 (ps) | 38.0 to 63.4 | 37.8 to 64.4 | 38.2 to 62.9 | 37.6 to 64.4 | about 40 and 60 |
| I-to-Q skew (ps) | -0.79 | -1.12 | -0.58 | -0.87 |  |
| Smallest tap DAC drain at the clock crossings (V) | 0.589 | 0.580 | 0.644 | 0.329 | above 0.15 |
| Shortest data lead at a tap's selecting edge (ps) | 30.1 | 24.3 | 34.8 | 26.7 |  |
| CPU seconds a simulated bit | 4.26 | 4.20 | 5.41 | 5.24 | at most 4 asked |

The blocks bench figures come from the same run (blocks bench, schematic).
Its launch and handover margins come from its boundary run, the lane without
its channel. Its capture hold is 38 ps (slow) and 44 ps (cold) shorter than
the lane's, and its other margins lie within 11 ps of the lane's.

| Figure | Typical | Slow | Fast | Cold | Limit |
|---|---|---|---|---|---|
| Return loss at the pad, worse data state (dB) | 11.48 | 10.55 | 12.14 | 11.06 | at least 10 |
| De-emphasis range at the far end (dB) | 15.92 | 15.80 | 15.98 | 16.36 | at least 10 |
| Tap-edge spacing at the fixed duty codes (ps) | 46.8 to 52.6 | 46.5 to 52.4 | 47.4 to 52.5 | 46.6 to 52.6 | 44 to 56 after correction (loop not built) |
| Tap-edge spacing at the balanced code 12 (ps) | 33.3 to 62.2 | 32.3 to 62.2 | 34.2 to 62.3 | 32.3 to 63.0 |  |
| Largest HBT Vce, pre-drivers and taps (V) | 1.18 | 1.11 | 1.23 | 1.22 | at most 1.4 |
| Ghost current of a deselected column (% of full scale) | 0.81 | 0.76 | 0.87 | 0.69 | at most 1 |
| Smallest DAC drain at the crossings (V) | 0.598 | 0.583 | 0.658 | 0.336 | above 0.15 |
| I-to-Q skew (ps) | -0.83 | -1.13 | -0.66 | -0.92 |  |
| Launch capture, setup and hold (ps) | 447, 271 | 151, 491 | 667, 76 | 83, 554 | at least 60 each |
| 2.5 GHz retime, setup and hold (ps) | 269, 129 | 261, 138 | 277, 122 | 267, 131 | at least 40 each |
| 4:2 input margin (ps) | 89.0 | 86.6 | 91.3 | 88.3 | at least 40 |
| First chain latch margin (ps) | 25.0 | 18.4 | 30.6 | 21.1 | at least 10 (project row) |
| CPU seconds of the bench | 1004 | 850 | 962 | 895 |  |

The stored operating points were written again in this revision, with fewer
nodes. At typical and fast the lane now starts with its 5 GHz divider in the
other of its two states, so the data reach the far end 2 UI earlier against
the fixed aggressor, and the typical eye is 105.7 mV high where the CI run
on commit 2a18dbd gave 112.6 mV (fast 124.0 against 127.7 mV).

The channel figures are the channel model's own.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Channel SDD21 at 5 GHz | -15.07 dB | -15 dB | `tests/test_channel.py` (ngspice .ac of the ladder) |
| Channel FEXT at 5 GHz | -26.07 dB | -26 dB | `tests/test_channel.py` |

The channel's loss and crosstalk against frequency are plotted in
`doc/img/channel_loss.png`, and the far-end eyes of the lane at each corner
in `doc/img/eye_typical.png`, `doc/img/eye_slow.png`, `doc/img/eye_fast.png`
and `doc/img/eye_cold.png` (the CI run above, schematic). The specification
holds the eye at the slow corner with the drawn block extracted. No block
is drawn yet, so the eye rows are met on the schematic only, and the drawn
block stands in `signoff/pending`.

## 2 Getting started

Two commands do all the set-up on a fresh machine and run the work. The
first runs the main job, the lane at the typical corner: it prints the bits
compared, the bit errors and the far-end eye while showing how far the
simulation has got, and writes the eye plot to `build/eye_typical.png`. The
second installs what the tests use and passes them.

```
make setup lane
bash .ci/run
```

`bash .ci/run` calls `make test`, which builds everything from source, runs
the unit tests, runs `signoff run` on every configuration in `signoff/` and
prints the pending list. `make oppoint` regenerates the stored operating
points of the lane, one a corner (`benches/lane/oppoint/`), which must be
done whenever a net of the lane is renamed or a code in
`benches/lane/codes.toml` changes.

## 3 Sign-off

The project needs the sign-off command `signoff`, installed on the machine,
as are ngspice, Verilator, Icarus Verilog and Yosys with `read_slang`, which
`.ci/run` looks for and does not install. `signoff` runs the benches at the typical, slow, fast and cold corners and holds
each figure to the specification's limits in `signoff/lane.limits.toml`.
Only a run whose last line is SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has failed only on items in `signoff/pending`, each listed with
its reason.

CI runs `signoff run signoff/lane.toml`, which ends SIGNOFF OPEN while
items stand in `signoff/pending`. The whole of `.ci/run` took 42 minutes
(209 CPU minutes) on a clean clone of commit 5cd59fe with an empty HOME, on
an 8-core machine of this kind with no other simulation running, and gave
the same bits, errors and eyes as the run on 06b43ea of section 1. Most of
the time is the lane at four corners side by side, two ngspice runs each,
with the blocks bench at four corners beside them for the first 20 minutes.
The lane run cost 3.72, 3.64, 4.93 and 4.59 CPU seconds a simulated bit at
typical, slow, fast and cold, operating point included, so fast and cold
stay above the 4 asked (pending `lane_cpu`). The earlier run on 06b43ea,
which block simulations outside CI shared for its first 30 minutes, took
58 minutes (248 CPU minutes) and 4.26, 4.20, 5.41 and 5.24 s a bit. The
PRBS rows at every corner, the eye rows at slow (on the schematic), the
energy, the first-latch margin, the return loss, the de-emphasis range, the
logic bench, the reset test and the planted logic fault are met; the rest
of the specification is listed in `signoff/pending` with the reason for
each.

## 4 Lane and blocks benches

### 4.1 Lane bench

The lane bench (`benches/lane/lane.py lane`, command bench `lane` in
`signoff/lane.toml`) simulates the whole transmitter on transistors at one
corner, through pads, channel and aggressor, to the bench receiver. Every
block of the data path is a transistor leaf under `spice/`, listed in the
configuration so that `signoff` supplies its schematic, models and corner.
The parents (`cmos_tree`, `cml_serializer`, `latch_chain`, `tap_array` and
`lane_tx`) only wire leaves and add estimated wire loads, and the deck
includes them. Every figure is computed by the tested C++ tools
`lane_measure` and `lane_figures` (`src/measure`).

The bench sources are as follows.

| Source | Form |
|---|---|
| Data | 32-bit PRBS7 words, `ser_data[0]` sent first, launched 250 ps after each rising edge of the lane's own word clock by a bench register, 60 ps edges, 200 ohm source |
| Clock | I/Ib and Q/Qb at 5 GHz, two complementary pairs with 45% crossing duty, Q 50 ps behind I, 20 ps edges, 50 ohm per side, as behavioural `pwl(time)` sources |
| Reference | 100 uA into `iref`, 1 Mohm source resistance |
| Aggressor | another PRBS7 phase through the same five taps and swing, 50 ohm per side, into the channel's aggressor pair |
| Receiver | 100 ohm differential termination at the far end; the slicer samples at the eye centre |

The lane run starts Newton from the stored operating point of its corner,
which is the solution at the same codes, and the bench stops when `vbn`
sits more than 1 mV from the reference diode at that start (it prints both).
At slow, where the device models give NaN at 125 C and Newton does not
converge even from the solution, the run goes on to gmin stepping from the
stored point, which takes a few CPU minutes. Reset is released at 1 ns.
The first 48 bits on the line are not compared, because the channel's pulse
response stays above 0.5% of its peak for 31 UI, and the next 256 bits are.
A second run with every tap at full scale and both duty DACs at the
balanced code 12, where they add no correction, gives the energy per bit
(clock buffers included) and the uncorrected spacing of the clock
crossings. Its codes start at the preset's and move to these values at
0.2 ns, during reset, so that it also starts Newton from the stored point,
because Newton started at other codes gave NaN at typical. The two runs
take one ngspice thread each. Besides the bits and
the eye the bench prints the launch capture and 2.5 GHz retime setup and
hold, the 4:2 and first-latch margins, the I-to-Q skew, the smallest DAC
drain at the clock crossings, the data lead at each tap, and
`cpu_seconds_per_bit`, the process CPU time of the lane run over its
simulated bit times.

### 4.2 Blocks bench

The blocks bench (`benches/lane/lane.py blocks`) runs short simulations of
the output half of the lane at the corner: both clock buffers with the
5 GHz divider, both latch chains, the tap array, termination and pads, fed
by bench E and O streams through 100 ohm. It prints the return loss at the
pad in both static data states (the worse as `return_loss_db`), the
de-emphasis range on the far-end waveform at the setting -5, -15, +15, -15,
-15 (the largest excursion in the UI after a transition over the level one
bit before the run ends), the tap spacing at each tap's own pad edge at the
fixed duty codes and at the balanced code, the I-to-Q skew, the smallest
DAC drain, the data lead, the largest HBT Vce and the ghost current of a
deselected column. A 9 ns boundary run of the lane without its channel, on
the lane's own words and started from the lane's stored point, gives the
launch capture and 2.5 GHz retime setup and hold and the 4:2 and first-latch
margins. The spacing rows of the specification are judged after the
duty-cycle loop, which is not built, so the bench prints its spacing under
other names and the rows stay pending.

### 4.3 Codes

The codes are fixed per corner in `benches/lane/codes.toml`, with the run
that chose each, until the logic finds them on the model.

| Code | Value | Origin |
|---|---|---|
| Taps -1, -0.5, 0, +0.5, +1 | -9, +15, +15, -11, -15 (of 15) | centre-and-edge preset, the widest peak-distortion eye of the analytic channel with its aggressor (`channel/choose_preset.py`) |
| Termination trim | 8, 2, 13, 4 at typical, slow, fast, cold | the code nearest 50 ohm in `term_tb` at each corner |
| Duty correction, I and Q | 31, 29, 32, 33 at typical, slow, fast, cold | the code giving 50% from the bench's 45% in `clock_buffer_tb` at each corner |

## 5 Ports of the lane

The top subcircuit `lane_tx` has the ports in the following table. Codes
are static CMOS levels; `lane_tx` shifts the tap signs, trim and duty codes
to vcc internally.

| Port | Width | Direction | Use |
|---|---|---|---|
| `d0` to `d31` | 32 | in | serial word at 312.5 MHz, `d0` (`ser_data[0]`) sent first |
| `rst_n` | 1 | in | reset of the CMOS dividers, active low |
| `clk_word` | 1 | out | 312.5 MHz word clock to the logic |
| `cki_p`, `cki_n`, `ckq_p`, `ckq_n` | 4 | in | 5 GHz I/Ib and Q/Qb from the bench |
| `pad_p`, `pad_n` | 2 | out | line pads, 50 ohm to vcc each |
| `tap_T_0` to `tap_T_4` for T in m1, mh, zero, ph, p1 | 25 | in | tap code per tap, bit 4 the sign (1 is negative), bits 0 to 3 the magnitude |
| `term0` to `term3` | 4 | in | termination trim, a higher code raises the resistance |
| `dcci0` to `dcci5`, `dccq0` to `dccq5` | 12 | in | duty codes of the I and Q clock buffers, a higher code raises the duty |
| `iref` | 1 | in | 100 uA reference current |
| `vdd`, `vcc`, `vss` | 3 | supply | 1.2 V, 2.5 V, ground |

## 6 Logic

The logic under `rtl/` is synthesisable SystemVerilog in the 312.5 MHz
domain: the gearbox from the host's 64-bit words to the tree's 32-bit words,
the PRBS7 generator, the register block with the four tap presets, the
comparator strobe and swap with their synchronisers, and the bring-up
sequencer with the termination and duty-cycle searches and their time-outs.
Its ports, registers, sequence and flag rules are given in `rtl/README.md`.
`make all` lints it with Verilator and synthesises it with Yosys.

Two benches of `signoff/lane.toml` check it, with no transistor corner. The
`logic` bench closes both calibration loops of the Verilated logic around a
C++ plant with nominal values (`src/model/plant.hpp`) and runs 20 cases,
among them a clean bring-up (1,794 word clocks), a stuck comparator, a duty
error beyond reach, offsets near the end of range, the flag rule at an end
code, the gearbox's bit order and the PRBS7 sequence. The `reset` bench
runs the logic in Icarus and counts the outputs that are unknown after
reset. A planted fault (`tests/faults/logic_swapped_half.patch`, which
leaves the swapped half out of the mean) must fail the logic bench. The
plant is not yet fed from block simulations, and the lane still runs the
fixed codes of section 4.3.

## 7 Blocks

Every leaf block is one subcircuit file under `spice/`, with the reason for
each size beside its device. The following table lists the leaves. The last
three are the calibration blocks, which have their own benches and are not
yet in the lane or the blocks bench.

| Block | Function | Rail |
|---|---|---|
| `cmos_mux21` | retimed 2:1 mux, a first and b second; two stages make 32:8 | vdd |
| `cmos_div2` | divide-by-2 with asynchronous reset (1.25 GHz to 625 MHz to 312.5 MHz) | vdd |
| `cml_to_cmos` | AC-coupled conversion of the 1.25 GHz CK-level clock to CMOS | vdd |
| `cmos_to_cml` | 1.25 Gb/s CMOS stream to CML level, lv pair under hv cascodes | both |
| `level_up` | static vdd-to-vcc level shifter for tap signs, trim and duty codes | both |
| `bias` | 100 uA bench reference to the tail bias `vbn`, decoupled | vcc |
| `cml_latch` | HBT latch, data pair on top, clock pair below, NMOS tail | vcc |
| `cml_div2` | static HBT divide-by-2 with emitter-follower quadrature outputs | vcc |
| `cml_mux21` | HBT 2:1; four at 1.25 GHz make the 8:4, two at 2.5 GHz the 4:2 | vcc |
| `cml_clock_skew` | rppd ladder placing the flip-flop masters, slaves and the CMOS clock on the 1.25 GHz phase | vcc |
| `clock_buffer` | one 5 GHz pair with a 6-bit duty DAC and emitter-follower outputs | vcc |
| `tap_predriver` | sign select, cascode and level shift into one tap column | vcc |
| `tap_dac` | 4-bit magnitude NMOS current DAC with cascoded cells, scaled per tap | vdd codes |
| `tap_cell` | two HBT columns (even, odd) on one clock pair, the final 2:1, with a 0.8% keep-alive | vcc |
| `termination` | rppd 50 ohm per side with a 4-bit sg13_hv PMOS trim | vcc |
| `pad` | ESD diodes of the kit and pad metal, 200 fF in all | vcc |
| `term_replica` | the termination at a tenth of the width beside a 500 ohm bench resistor, for the trim search | vcc |
| `duty_sensor` | RC filter on one clock pair with no DC current in its resistors | vcc |
| `comparator` | clocked sg13_hv comparator with sg13_hv input swap, output shifted to vdd | both |

The signal levels between blocks are given in the following table.

| Level | High | Low | Use |
|---|---|---|---|
| CML | vcc | vcc - 0.3 V | data between CML blocks |
| CK | about vcc - 1.0 V | high - 0.2 V | clocks into the lower pairs of latches, muxes, dividers and taps |
| TAPIN | vcc - 0.35 V | vcc - 0.55 V | pre-driver outputs into the tap data pairs |
| CMOS | vdd | 0 | CMOS tree and codes |
| VCCLOG | vcc | 0 | `level_up` outputs on sg13_hv switch gates |

Each block has its own bench under `benches/blocks/`, run with
`signoff sim benches/blocks/GROUP.toml BENCH --corner CORNER` (groups `cmos`,
`cml`, `clock`, `tap`, `output` and `calibration`). These benches are design aids and are
not part of CI. Besides the four locked corners they take the crossed
corners of `benches/blocks/crossed_corners.toml`: slow and cold with the
rails high (`cold_high`), fast and hot at the low rails (`fast_hot_low`), and
the passives against the transistors (`fast_mos_slow_rc`,
`slow_mos_fast_rc`).
Failures met while designing are kept in `doc/notes/`, one note each, with
cause and fix.

Each block's shortest bench was run once at the crossed corners, outside
CI. The results are given in the following table (schematic).

| Bench | Crossed corners run | Outcome |
|---|---|---|
| `clock_buffer_tb`, `clock_dac_tb` | all four | duty corrected at codes 27 to 35, DAC monotonic, CK high 1.50 to 1.59 V, DAC drain at least 0.558 V |
| `tap_stress_tb` | all four | largest pre-driver Vce 1.035 to 1.195 V |
| `term_tb` | all four | pad node 365.3 to 410.0 fF, over the 385 fF budget at `fast_hot_low` (410.0 fF) and `slow_mos_fast_rc` (385.2 fF), pending `pad_capacitance`; return loss 10.32 to 11.14 dB |
| `tap_cell_tb` | all four (`slow_mos_fast_rc` before its delay pairing was corrected) | ghost tap at most 0.815 %, DAC drain at least 0.566 V, spacing at the ideal clock 47.8 to 53.0 ps, spread over the presets' codes 2.5 to 3.7 ps against 1.5 ps (pending `review2_case1`) |
| `tap_dac_tb` | all four | settled current within 0.59 % over the drain range, DAC drain at least 0.567 V |
| `clock_load_tb` | none | `signoff sim` refuses its deck, which uses no `{vdd}` while the corners set it (pending `clock_load_bench`) |

`cml_boundary_tb`, the boundary's own bench, carried E and O with no error
at all four crossed corners, with the capture margins at least 124 ps and
every handover at least 50 ps (note "CMOS-to-CML boundary at 1.25 Gb/s:
timing"). The review findings and their coverage are in
`doc/design_review.rst`.

## 8 References

The technique follows "A 10-Gb/s backplane transmitter with a FIR
pre-emphasis equalizer to suppress ISI at data centers and transition edges
simultaneously" (sections 2 and 4). The later edge-equalising mode follows "A
Novel CMOS Edge Equalizer for 10-Gb/s Highly Lossy Backplane".
