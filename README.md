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
32 b @ 312.5 MHz -> CMOS 2:1 tree (32:4) -> cmos_to_cml -> CML retimers @ 2.5 GHz
  -> CML 4:2 -> E, O @ 5 Gb/s -> latch chains -> copies E(k), O(k), k = -2..+2
  -> pre-drivers (sign) -> 5 tap cells (2:1 + DAC) -> pads (termination, ESD)
  -> channel -> bench receiver
I/Ib, Q/Qb 5 GHz (bench) -> clock buffers (DCC DAC) -> chains and taps
  -> CML /2 -> 2.5 GHz (retimers, 4:2) -> CML /2 -> 1.25 GHz -> cml_to_cmos
  -> CMOS /2 /2 -> 625 MHz, 312.5 MHz word clock
```

## 1 Results

The figures below come from the runs named beside them. Every figure is
from transistor schematics in ngspice (no layout is drawn or extracted yet),
except the channel figures, which are the channel model's own. The lane was
closed at the typical corner only. `signoff run` in CI runs it at every
corner, but at the slow and fast corners ngspice finds no operating point
for the whole lane yet (design note "Lane: no operating point at the slow
and fast corners"). At the cold corner the lane runs but 55 of 260 bits are
wrong, because the CMOS launch (752 ps there) lands on the retimers' capture
edge with the one retime phase that is wired. Those rows stand in
`signoff/pending`.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| PRBS7 bits compared after 150 start-up bits | 260 | at least 254 | lane, typical | schematic |
| Bit errors, aggressor switching | 0 | 0 | lane, typical | schematic |
| Far-end eye height | 101.2 mV | at least 50 mV at slow, drawn block extracted | lane, typical | schematic |
| Far-end eye width | 0.818 UI | at least 0.6 UI at slow, drawn block extracted | lane, typical | schematic |
| Energy per bit, every tap at full scale, clock buffers included | 37.45 pJ | at most 60 pJ | lane (full-scale run), typical | schematic |
| Adjacent tap spacing at duty code 51, from the clock crossings at the taps | 48.9 to 51.9 ps | 44 to 56 ps after correction | lane, typical | schematic |
| Adjacent tap spacing at the mid duty code 32 (review R8) | 37.8 to 62.7 ps | about 40 and 60 ps expected | lane (full-scale run), typical | schematic |
| I-to-Q skew (review R6) | -0.36 ps | | lane, typical | schematic |
| Retimers, shortest stream edge to capture edge (review R1) | 164.2 ps | | lane, typical | schematic |
| Retimers, shortest capture edge to next stream edge (review R1) | 46.2 ps | | lane, typical | schematic |
| E and O edges inside the opaque half of their first chain latch, margin to the nearer end (second review, case 4) | 24.4 ps | at least 10 ps (project row) | lane, typical | schematic |
| Smallest tap DAC drain at the clock crossings (review R5) | 0.603 V | above 0.15 V at every corner | lane, typical | schematic |
| Shortest time from a pre-driver output crossing to its selecting clock edge (review R9) | 35.2 ps | settled 15 ps ahead at slow | lane, typical | schematic |
| Latency from the word source to the far end | 69 UI | | lane, typical | schematic |
| Channel SDD21 at 5 GHz | -15.07 dB | -15 dB | `tests/test_channel.py` (ngspice .ac of the ladder) | channel model |
| Channel FEXT at 5 GHz | -26.07 dB | -26 dB | `tests/test_channel.py` | channel model |
| Pad return loss at 5 GHz, 392 fF pad node | 10.65 dB | at least 10 dB | `term_tb`, typical | schematic |
| CMOS launch delay, 1.25 GHz crossing to `cmos_to_cml` output | 489 ps | 250 ps budgeted | `cmos_launch_tb`, typical | schematic |

The channel's loss and crosstalk against frequency are plotted in
`doc/img/channel_loss.png`, and the far-end eye of the lane run in
`doc/img/eye_typical.png`. The lane's eye height and width are held by the
specification at the slow corner with the drawn block extracted; the typical
figures above are not that row's figure.

One step of the plan for the first lane was not taken. The lane was not
first closed on behavioural stand-ins; each block was instead brought up in
its own bench under `benches/blocks/`, with bench sources in place of its
neighbours, at every corner, and the lane was then run with every block as
transistors.

## 2 Getting started

Two commands do all the set-up on a fresh machine and run the work. The
first runs the main job, the lane at the typical corner: it prints the bits
compared, the bit errors and the far-end eye, and writes the eye plot to
`build/eye_typical.png`. The second installs what the tests use and passes
them.

```
make setup lane
bash .ci/run
```

`bash .ci/run` calls `make test`, which builds everything from source, runs
the unit tests, runs `signoff run` on every configuration in `signoff/` and
prints the pending list.

## 3 Sign-off

The project needs the sign-off command `signoff`, installed on the machine.
It runs the benches at the typical, slow, fast and cold corners and holds
each figure to the specification's limits in `signoff/lane.limits.toml`.
Only a run whose last line is SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has failed only on items in `signoff/pending`, each listed with
its reason.

CI runs `signoff run signoff/lane.toml`, which ends SIGNOFF OPEN while
items stand in `signoff/pending`. The whole of `.ci/run` took 33 to 35 minutes
on an 8-core machine of this kind, most of it the lane at four corners side
by side (two ngspice runs each). At this stage the PRBS rows at the typical
corner and the energy row are met on transistor schematics; the rest of the
specification is listed there with the reason for each.

## 4 Lane bench

The lane bench (`benches/lane/lane.py`, command bench `lane` in
`signoff/lane.toml`) simulates the whole transmitter on transistors at one
corner, through pads, channel and aggressor, to the bench receiver. Every
block of the data path is a transistor leaf under `spice/`, listed in the
configuration so that `signoff` supplies its schematic, models and corner.
The parents (`cmos_tree`, `cml_serializer`, `latch_chain`, `tap_array` and
`lane_tx`) only wire leaves and add estimated wire loads, and the deck
includes them.

The bench sources are as follows.

| Source | Form |
|---|---|
| Data | 32-bit PRBS7 words, `ser_data[0]` sent first, launched 250 ps after each rising edge of the lane's own word clock by a bench register, 60 ps edges, 200 ohm source |
| Clock | I/Ib and Q/Qb at 5 GHz, two complementary pairs with 45% crossing duty, Q 50 ps behind I, 20 ps edges, 50 ohm per side |
| Reference | 100 uA into `iref`, 1 Mohm source resistance |
| Aggressor | another PRBS7 phase through the same five taps and swing, 50 ohm per side, into the channel's aggressor pair |
| Receiver | 100 ohm differential termination at the far end; the slicer samples at the eye centre in `lane_measure` |

The operating point is found by a pseudo-transient with every source held
(`optran`), because gmin and source stepping fail on the whole lane. The run
discards 150 start-up bits and then compares 260 bits with the sent
sequence. A second, short run with every tap at full scale and both duty
codes at mid scale gives the energy per bit (clock buffers included) and the
uncorrected tap spacing. The two runs take one ngspice thread each.

The codes are fixed in this first lane and come from `benches/lane/codes.toml`.

| Code | Value | Origin |
|---|---|---|
| Taps -1, -0.5, 0, +0.5, +1 | -9, +15, +15, -11, -15 (of 15) | centre-and-edge preset, the widest peak-distortion eye of the analytic channel with its aggressor (`channel/choose_preset.py`) |
| Termination trim | 9 | 50.4 ohm at the typical corner (`term_tb`) |
| Duty correction, I and Q | 51 | the code giving 50% duty at the typical corner in a sweep of `clock_buffer_tb` |

From the next part on these codes come from the logic running on the model.

The 1.25 GHz divider is clocked from the 2.5 GHz phase 100 ps ahead of the
even retimers' clock. That is the retime phase that puts the CMOS launch
(about 0.5 ns at the typical corner) in the middle of the retimers' window.
The launch moves from 352 to 752 ps over the corners, so one phase cannot
serve every corner, and the lane is closed at the typical corner only.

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

## 6 Blocks

Every leaf block is one subcircuit file under `spice/`, with the reason for
each size beside its device. The following table lists the leaves.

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
`cml`, `clock`, `tap` and `output`). These benches are design aids and are
not part of CI. Besides the four locked corners they take the crossed
corners of `benches/blocks/crossed_corners.toml`: slow and cold with the
rails high (`cold_high`), fast and hot at the low rails (`fast_hot_low`), and
the passives against the transistors (`fast_mos_slow_rc`,
`slow_mos_fast_rc`).
Failures met while designing are kept in `doc/notes/`, one note each, with
cause and fix. The review findings and their coverage are in
`doc/design_review.rst`.

## 7 References

The technique follows "A 10-Gb/s backplane transmitter with a FIR
pre-emphasis equalizer to suppress ISI at data centers and transition edges
simultaneously" (sections 2 and 4). The later edge-equalising mode follows "A
Novel CMOS Edge Equalizer for 10-Gb/s Highly Lossy Backplane".
