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

Every transistor figure below is from ngspice, on the schematic of every
leaf except the drawn block `tap_edge` (both latch chains and the main tap,
section 7.1), which is simulated from its extraction (capacitance only, each
MOS's fingers merged). Every model figure is from the link model fed by
those simulations at the same corner. Each table names the run that made
it. The logic finds the termination and duty codes at each corner on the
tables of that corner's own calibration decks, and the lane runs on those
codes and on `ser_data` words recorded from the Verilated logic.

The first table comes from the CI run on a clean clone of commit 98a2d1e
(lane bench at the four corners, 256 compared bits after 36 start-up bits).
Every figure in it but the CPU time equals that of the CI run on commit
5f71607, whose circuits and benches are the same.

| Figure | Typical | Slow | Fast | Cold | Limit |
|---|---|---|---|---|---|
| Codes found: trim, duty I, duty Q | 9, 28, 28 | 4, 27, 27 | 12, 29, 29 | 6, 30, 30 |  |
| Bring-up, reset release to `ready` (word clocks, model) | 1,795 | 1,795 | 1,795 | 1,795 | at most 40,000 |
| PRBS7 bits compared | 256 | 256 | 256 | 256 | at least 254 |
| Bit errors, aggressor switching | 0 | 0 | 0 | 0 | 0 |
| Far-end eye height, transistors (mV) | 108.4 | 80.8 | 118.9 | 85.2 | at least 50 at slow, drawn block extracted |
| Far-end eye height, model (mV) | 95.5 | 73.8 | 111.9 | 74.7 |  |
| Model height error (%) | 11.9 | 8.6 | 5.9 | 12.3 | at most 20 |
| Far-end eye width, transistors (UI) | 0.788 | 0.804 | 0.791 | 0.803 | at least 0.6 at slow, drawn block extracted |
| Far-end eye width, model (UI) | 0.817 | 0.779 | 0.812 | 0.778 |  |
| Model width error (%) | 3.6 | 3.2 | 2.6 | 3.2 | at most 20 |
| Height margin at the slicer phase (mV) | 48.9 | 38.9 | 55.3 | 40.2 |  |
| Latency, reset release to far end (UI) | 65 | 60 | 63 | 59 |  |
| Energy, every tap at full scale (pJ/bit) | 39.1 | | | | at most 60 at typical |
| vbn at the start (V), drift over 20 ns (mV) | 0.44326, 0.08 | 0.46719, 0.06 | 0.41426, 0.11 | 0.50819, 0.02 | drift within 1 |
| Launch capture, setup and hold (ps) | 448, 268 | 141, 546 | 664, 76 | 82, 599 | at least 60 each |
| 2.5 GHz retime, setup and hold (ps) | 268, 128 | 260, 136 | 276, 121 | 265, 132 | at least 40 each |
| 4:2 input margin (ps) | 87.7 | 84.8 | 90.2 | 87.4 | at least 40 |
| First chain latch margin (ps) | 25.0 | 17.8 | 30.7 | 21.0 | at least 10 (project row) |
| Clock-crossing spacing at the codes found (ps) | 48.7 to 52.5 | 48.0 to 52.5 | 48.8 to 51.7 | 48.6 to 52.3 |  |
| Smallest tap DAC drain at the clock crossings (V) | 0.590 | 0.577 | 0.648 | 0.330 | above 0.15 |
| Shortest data lead at a tap's selecting edge (ps) | 28.1 | 22.1 | 32.9 | 24.7 |  |
| CPU seconds a simulated bit | 2.44 | 2.54 | 3.27 | 3.15 | at most 4 asked |

The blocks bench figures come from the same CI run on commit 98a2d1e, at
every corner (schematic, except the model eye). Spacing is taken at each
tap's own pad edge, worst over the codes of the centre-and-edge and
edge-first presets, 1.05 ns after the runs' operating point; the crossing
duty at the codes found is read on a 20 ns run.

| Figure | Typical | Slow | Fast | Cold | Limit |
|---|---|---|---|---|---|
| Codes found: trim, duty I, duty Q | 9, 28, 28 | 4, 27, 27 | 12, 29, 29 | 6, 30, 30 |  |
| Duty search halves, I and Q (straight/swapped) | 29/27, 29/27 | 27/27, 27/27 | 29/29, 29/29 | 31/29, 31/29 |  |
| Bring-up (word clocks, model) | 1,795 | 1,795 | 1,795 | 1,795 | at most 40,000 |
| Termination after calibration, at the temperature of calibration (ohm, error %) | 50.52, 1.04 | 50.42, 0.85 | 50.07, 0.13 | 50.50, 0.99 | within 8 % |
| Crossing duty at the codes found, I and Q (%) | 49.92, 49.88 | 50.25, 50.19 | 50.14, 50.12 | 49.99, 49.95 | within 0.5 of 50 (project rows) |
| Tap-edge spacing after correction (ps) | 46.78 to 53.05 | 46.18 to 53.80 | 46.39 to 53.60 | 46.68 to 53.65 | 44 to 56 |
| Tap-edge spacing at the balanced code 12 (ps) | 37.0 to 59.7 | 35.9 to 60.1 | 37.7 to 59.5 | 36.4 to 60.7 | about 40 and 60 |
| Return loss, worst static state (dB) | 12.19 | 11.23 | 12.95 | 11.89 | at least 10 |
| Pad node in that state (fF) | 322.6 | 364.6 | 295.2 | 335.4 | within 400 |
| De-emphasis range at the far end (dB) | 14.15 | 14.81 | 14.36 | 13.69 | at least 10 |
| Model eye with two aggressors, height (mV) and width (UI) | 116.0, 0.646 | 101.3, 0.605 | 125.5, 0.663 | 104.2, 0.612 | at least 30 mV (stretch) |
| Largest HBT Vce, pre-drivers and taps (V) | 1.23 | 1.15 | 1.28 | 1.29 | at most 1.4 |
| Ghost current of a deselected column (% of full scale) | 0.80 | 0.76 | 0.84 | 0.69 | at most 1 |
| I-to-Q skew (ps) | -1.08 | -1.61 | -0.79 | -1.22 |  |
| CPU seconds of the bench | 633 | 609 | 917 | 695 |  |

Over the eight mismatch samples at typical in the same run, the termination
lands 0.99 to 2.14 % from 50 ohm (limit 8 %), and the tap spacing lies
within 44.88 to 55.78 ps (limits 44 and 56 ps), the narrowest sample 2 and
the widest sample 1. `tap_spacing_min_mismatch` is met in this run because
the extracted block brought another netlist order and so another set of
mismatch draws, not by a change to the -0.5 UI tap, whose clock pair is
still two single instances (note "Duty sensor: mismatch that follows the
clock", section 8). Every planted fault was caught in that run. The duty
sensor's reversed polarity raised the bring-up to 60,000 word clocks at
every corner, the exchanged trim legs gave a step of -4.43 % at fast, the
flag rule on the mean alone failed 36 checks of the logic bench, and the
via left out of the layout script failed the drawn block's lvs.

The specification holds the far-end eye at the slow corner with the drawn
block extracted. The following table gives the slow corner on the schematic
(the CI run on commit a22f4ba, whose chains and main tap sat in
`latch_chain` and `tap_array` with wire estimates) beside the same figures
with `tap_edge` extracted (the CI run on commit 5f71607).

| Figure at slow | Schematic, a22f4ba | Extracted tap_edge, 5f71607 | Limit |
|---|---|---|---|
| Bit errors of 256 | 0 | 0 | 0 |
| Eye height, transistors (mV) | 89.5 | 80.8 | at least 50 |
| Eye width, transistors (UI) | 0.831 | 0.804 | at least 0.6 |
| Eye height, model (mV) | 73.1 | 73.8 |  |
| Spacing after correction (ps) | 45.42 to 52.88 | 46.18 to 53.80 | 44 to 56 |
| Return loss in the worst state (dB) | 11.41 | 11.23 | at least 10 |
| Pad node in the worst state (fF) | 356.4 | 364.6 | within 400 |
| Lane CPU seconds a simulated bit | 4.07 | 5.98 |  |

The two CPU figures come from different machines, and the same simulations
cost about half as much CPU time in the CI run on commit 98a2d1e (2.54 at
slow). On one machine, the typical lane deck cut to 8 ns took 189 CPU
seconds with the extracted block and 195 with its schematic, run side by
side (the other blocks on their schematics, run by hand outside CI; note
"Lane: CPU time a simulated bit").

The channel figures are the channel model's own.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Channel SDD21 at 5 GHz | -15.07 dB | -15 dB | `tests/test_channel.py` (ngspice .ac of the ladder) |
| Channel FEXT at 5 GHz | -26.07 dB | -26 dB | `tests/test_channel.py` |

The channel's loss and crosstalk against frequency are plotted in
`doc/img/channel_loss.png`, the far-end eyes of the lane in
`doc/img/eye_typical.png`, `doc/img/eye_slow.png`, `doc/img/eye_fast.png`
and `doc/img/eye_cold.png` (the CI run on commit 5f71607, drawn block
extracted), the drawn block's layout in `doc/img/tap_edge_layout.png`, and
the logic's bring-up on the typical table set in
`doc/img/training_typical.png` (model, `make plots`).

## 2 Getting started

Two commands do all the set-up on a fresh machine and run the work. The
first runs the main job, the lane at the typical corner (`CORNER=slow` and
so on select another). It shows the bench's progress on the terminal, with
the codes that the logic found and the simulated time of the long runs, then
prints the bits compared, the bit errors and the far-end eye, and writes the
eye plot to `build/eye_typical.png`. The second installs what the tests use
and runs them.

```
make setup lane
bash .ci/run
```

`bash .ci/run` calls `make test`, which builds everything from source
(including the drawn block's GDS and its extracted netlist, `make layout
extracted`), runs the unit tests, runs `signoff run` on every configuration
in `signoff/` and prints the pending list. The layout trial (`make trial`, then `signoff run
layout/trial.toml`, note "Layout trial: npn13G2, hv switch and rppd") is run
by hand and is not in CI. `make oppoint` regenerates the stored operating
points of the lane at typical, fast and cold (`benches/lane/oppoint/`), on
the extracted drawn block. It must be run whenever a net of the lane is
renamed or a code at which the points are solved changes (section 4.3).
`make plots` also draws `doc/img/tap_edge_layout.png` with the KLayout
module of `$PYTHON_EXE`. `make logic-tables` copies the typical table
set of the blocks bench into the logic bench's cases (section 6).

## 3 Sign-off

The project needs the sign-off command `signoff`, installed on the machine,
as are ngspice, Verilator, Icarus Verilog, Yosys with `read_slang` and KLayout, which
`.ci/run` looks for and does not install. `signoff` runs the benches of
`signoff/lane.toml` and holds each figure to the specification's limits in
`signoff/lane.limits.toml` and to the project's own rows. Only a run whose
last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has
failed only on items in `signoff/pending`, each listed with its reason.

The `lane`, `blocks` (section 4) and `trim` benches run at the typical,
slow, fast and cold corners, and the blocks bench also on the mismatch
samples. The `logic` and `reset` benches (section 6) have no transistor
corner. The trim bench sweeps the termination over its 16 codes at DC with
10 mA in each pad, and prints the smallest and largest step in pad
resistance between adjacent codes. The project's own rows are
`first_latch_margin` (lane), `trim_step_positive` and `trim_step_max`
(trim), and `landed_duty_error_i` and `landed_duty_error_q` (blocks). Each
planted fault must fail the row given in the following table.

| Fault | Change | Row that must fail |
|---|---|---|
| `logic_flag_mean` | a search pair is flagged only when its mean sits at an end code | `logic_failures` |
| `duty_sensor_polarity` | each duty sensor's filter is fed from the other limiter side, which reverses its sign | `bringup` (its run leaves the spacing rows unmeasured too) |
| `termination_swapped_legs` | the bit 1 and bit 2 trim resistors are exchanged in both pads | `trim_step_positive` |
| `layout_open_data_via` (`signoff/tap_edge.toml`) | the via from each pre-driver's y_p jog into the column pair is left out of the layout script | `lvs` of `tap_edge` |

The drawn block has its own configuration, `signoff/tap_edge.toml` of kind
`analog`, which includes the locked `signoff/tap_edge.limits.toml`. It
builds on `make layout` (the GDS in `build/layout/`, never committed) and
runs drc, lvs and pex (capacitance only) on `tap_edge`, and its bench
`edges` on the extracted block at the four corners (section 7.1). Its rows
are `column_skew` (locked) and the project's `column_lead_even` and
`column_lead_odd`.

CI runs `signoff run` on `signoff/lane.toml`, which ends SIGNOFF OPEN while
items stand in `signoff/pending`, and on `signoff/tap_edge.toml`. The whole
of `.ci/run` took 40 minutes (2,396 s wall; 217 CPU minutes, 12,953 s user
and 89 s system) on a clean clone of commit 98a2d1e with an empty HOME, on
an 8-core machine of this kind, and exited 0. One other single-thread
simulation, started by hand, ran beside it for its last 12 minutes. The
lane configuration ended SIGNOFF OPEN with every row met except the six
flow rows, which stand in `signoff/pending`, and the drawn block's ended
SIGNOFF PASS. The spec checks of the lane configuration took 1,936 s, with
the lane and the blocks bench at four corners and the blocks bench's eight
samples, its planted faults 320 s, and the checks of the drawn block's
configuration 55 s. The lane cost 2.44, 2.54, 3.27 and 3.15 CPU seconds a
simulated bit at typical, slow, fast and cold, against the 4 asked.

The CI run on commit 5f71607, with the same circuits and benches and the
same figures, took 89 minutes and 491 CPU minutes on another machine of
this kind, where the lane cost 5.00 to 6.80 CPU seconds a bit. The same
simulations took about twice the CPU time there, so that machine was slower
or busier, and a CI run can take more than twice as long as the 40 minutes
above. Both runs are over the 30 minutes that the specification aims at.
`lane_cpu` stays in `signoff/pending`, because the same lane met the 4 asked
on one machine and missed it on the other, and its cost was not cut.

## 4 Lane and blocks benches

Both benches start with the same calibration routine (`training.calibrate`
in `benches/lane/training.py`), which finds the codes of both from the same
simulations. At the corner it runs transistor decks of the
calibration blocks: a duty table on the output stage with both duty
sensors (DCC codes 0, 16, 63, 48 and 32, with the swap low and high),
trim DC decks on the termination and replica, a ramp deck on the three
comparators, and settling decks of the replica and the sensors.
`build/cpp/calibration_tables` writes the table set from these runs into
`tables/` in the run folder (format in `rtl/README.md`, section 7) and
prints the sign that each loop shows. `build/cpp/lane_train` then brings
the Verilated logic up on a plant built from those tables and prints the
codes it applied, the flags and the bring-up time (`rtl/README.md`,
section 9).

### 4.1 Lane bench

The lane bench (`benches/lane/lane.py lane`) simulates the whole transmitter
on transistors at one corner, through pads, channel and aggressor, to the
bench receiver. Every block is a transistor leaf under `spice/`, listed in
the configuration so that `signoff` supplies its schematic, models and
corner. The drawn block `tap_edge` (both latch chains and the main tap, section
7.1) is the one leaf with a layout key, so `signoff` supplies its extracted
netlist, and the lane, blocks and stored-point runs stop when the cells
file holds its schematic instead. The parents (`cmos_tree`,
`cml_serializer`, `tap_array`, `calibration` and `lane_tx`) only wire
leaves and add estimated wire loads, and the deck includes them. The lane's figures are computed by
the tested C++ tools `lane_measure` and `lane_figures` (`src/measure`), and
the model's by `model_inputs` and `lane_model` (`src/model`).

After calibration a spacing run of the output stage at the codes found
gives the model's inputs (tap edges and pulses). A flagged loop stops the
bench, because it leaves no trained codes to run. The lane run then takes
the taps (centre-and-edge preset), trim and duty codes that the logic found,
with the comparator strobe and swap held low. Its other sources are as
follows.

| Source | Form |
|---|---|
| Data | the 127 `ser_data` words that `lane_train` recorded from the Verilated logic from `ready` on, looped, `ser_data[0]` sent first, launched 250 ps after each rising edge of the lane's own word clock by a bench register, 60 ps edges, 200 ohm source |
| Clock | I/Ib and Q/Qb at 5 GHz, two complementary pairs with 45% crossing duty, Q 50 ps behind I, 20 ps edges, 50 ohm per side, as behavioural `pwl(time)` sources |
| Reference | 100 uA into `iref`, 1 Mohm source resistance, and 500 ohm from vcc to `rext` |
| Aggressor | another PRBS7 phase through the same five taps and swing, 50 ohm per side, into the channel's aggressor pair |
| Receiver | 100 ohm differential termination at the far end, with the slicer sampling half a UI after the mean data crossing |

The lane run starts Newton from the stored operating point of its corner,
solved at the codes of section 4.3, and every code bit that differs moves to
its found value at 0.2 ns, during reset. At slow, where the device models
give NaN at 125 C, the run starts from the typical point and steps gmin
down to 1e-9, as `make oppoint` found that point (note "Lane: slow operating
point seeded from the typical point"). The bench
stops when the means of `vbn` over the first and the last nanosecond of the
first 20 ns differ by more than 1 mV. Reset is released at 1 ns, and the
run covers the corner's latency allowance (`benches/lane/settings.py`), so a
lane that slips further leaves bits uncompared. The first 36 bits on the
line are not compared, because the channel's pulse response stays above
0.5% of its peak for 31 UI, and the next 256 bits are compared with PRBS7
from seed 0x7F. The run ends two bits after the last compared one.

At typical only, a second run with every tap at full scale and both duty
DACs at the balanced code 12, where they add no correction, gives the energy
per bit (clock buffers included) and the uncorrected spacing of the clock
crossings. The two runs take one ngspice thread each. Besides the bits and
the eye the bench prints the launch capture and 2.5 GHz retime setup and
hold, the 4:2 and first-latch margins, the clock-crossing spacing, the
I-to-Q skew, the smallest DAC drain at the clock crossings, the data lead at
each tap, `cpu_seconds_per_bit` (the process CPU time of the lane run over
its simulated bit times), the codes found and the loop signs. The model then
runs on the same window, its aggressor aligned to the lane's, and the bench
prints `model_height_error_pct` and `model_width_error_pct`.

### 4.2 Blocks bench

The blocks bench (`benches/lane/lane.py blocks`) runs short simulations of
the output half of the lane at the corner: both clock buffers with the 5 GHz
divider, both latch chains, the tap array, termination, pads and calibration
blocks, fed by bench E and O streams through 100 ohm. Beside calibration it
runs the uncorrected tap spacing, at the balanced duty code and the middle
trim code. At the codes found it then runs the spacing of the
centre-and-edge and edge-first presets (each tap's edge taken where the base
run crosses the run with that tap's sign reversed), the pad decks in the
worst static state (every tap at full scale with one sign, the clock inputs
held high, low and at their crossing, both data states), the de-emphasis
range on the far-end waveform at the setting -5, -15, +15, -15, -15, a 20 ns
run at the codes found with the data held, whose last nanosecond gives the
crossing duty of each pair once self-heating has settled, and the model's
eye with two aggressors. It prints the spacing (`tap_spacing_min_ps`
and `tap_spacing_max_ps` over both presets), the landed crossing duty of
each pair, the I-to-Q skew, the smallest DAC drain, the data lead, the
largest HBT Vce, the worst return loss (`return_loss_db`), the ghost current
of a deselected column, the bring-up time and the termination error of the
logic's run.

A flagged loop ends the bench after calibration with `bringup_word_clocks`
at the run limit of 60,000, and the later rows are left unmeasured. A
mismatch sample (`SIGNOFF_SEED` set) runs only what the mismatch rows need,
the calibration and the spacing of both presets. The bench has no boundary
run, and the launch and handover margins come from the lane bench.

### 4.3 Codes

The logic finds the termination trim and both duty codes in every run of
the lane and blocks benches. `benches/lane/codes.toml` holds the codes in
the following table.

| Code | Value | Use |
|---|---|---|
| Tap presets | none, centre-first, centre-and-edge, edge-first | register presets of the logic, the widest peak-distortion eyes of the analytic channel with its aggressor (`channel/choose_preset.py`) |
| Termination trim | 9, 4, 12, 6 at typical, slow, fast, cold | stored operating point, the code nearest 50 ohm in `term_tb` |
| Duty correction, I and Q | 31, 29, 32, 33 at typical, slow, fast, cold | stored operating point, the code giving 50% from the bench's 45% in `clock_buffer_tb` |

The per-corner codes stay because the stored operating points (`make
oppoint`) are solved at them, with the centre-and-edge preset, and the slow
run solves its point at the slow codes from the typical one. The whole
lane finds no operating point from zero, and Newton started from a stored
point at other codes gave NaN at typical, so the lane deck starts at these
codes and switches to the codes found during reset (section 4.1).

## 5 Ports of the lane

The top subcircuit `lane_tx` has the ports in the following table. Codes,
strobe and swap are static CMOS levels, which `lane_tx` shifts to vcc
internally.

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
| `rext` | 1 | in | 500 ohm bench resistor to vcc, the reference of the termination loop |
| `cmp_strobe`, `cmp_swap` | 2 | in | comparator clock and input swap from the logic, shared by the three comparators |
| `term_cmp`, `dcc_cmp_i`, `dcc_cmp_q` | 3 | out | comparator outputs to the logic at vdd levels, 1 asking for a higher code |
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

In the lane and blocks benches the same Verilated logic finds the codes,
through `lane_train` on the table set of the bench's own corner (section 4).
Two benches of `signoff/lane.toml` check the logic with no transistor
corner. The `logic` bench closes both calibration loops of the Verilated
logic around the table plant (`src/model/plant.hpp`) built from the typical
set in `tests/cases/logic/typical/`, which is the set that the blocks bench
writes at the typical corner, copied by `make logic-tables`. It runs 22
cases, among them a clean bring-up, stuck comparators, duty and termination
errors beyond reach, offsets at and beyond their budget, the flag rule at an
end code, a reset during calibration, the gearbox's bit order, the PRBS7
sequence and the presets against `benches/lane/codes.toml` (listed in
`rtl/README.md`, section 8). The `reset` bench runs the logic in Icarus and
counts the outputs that are unknown after reset. The planted fault
`tests/faults/logic_flag_mean.patch` must fail the logic bench.

## 7 Blocks

Every leaf block is one subcircuit file under `spice/`, with the reason for
each size beside its device. The following table lists the leaves. The last
three are the calibration blocks, which the lane places in its `calibration`
parent and which both lane benches simulate in their calibration decks
(section 4).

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
| `tap_edge` | the drawn block: both latch chains, the main tap's pre-drivers and its column pair, flat (section 7.1) | vcc |
| `termination` | rppd 50 ohm per side with a 4-bit sg13_hv PMOS trim | vcc |
| `pad` | ESD diodes of the kit and pad metal, 200 fF in all | vcc |
| `term_replica` | the termination at a tenth of the width beside a 500 ohm bench resistor, for the trim search | vcc |
| `duty_sensor` | input swap, two-stage limiter and two-pole RC filter on one clock pair, no DC current in its resistors | vcc |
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
| `term_tb` | all four | with the tap cells before their worst-state change, pad node 365.3 to 410.0 fF and return loss 10.32 to 11.14 dB; `tap_pad_tb` with the present cells is in note "tap array: pad node in the worst static state" |
| `tap_cell_tb` | all four (`slow_mos_fast_rc` before its delay pairing was corrected) | ghost tap at most 0.815 %, DAC drain at least 0.566 V, spacing at the ideal clock 47.8 to 53.0 ps, spread over the presets' codes 2.5 to 3.7 ps against 1.5 ps (pending `review2_case1`) |
| `tap_dac_tb` | all four | settled current within 0.59 % over the drain range, DAC drain at least 0.567 V |
| `clock_load_tb` | none | `signoff sim` refuses its deck, which uses no `{vdd}` while the corners set it (pending `clock_load_bench`) |

`cml_boundary_tb`, the boundary's own bench, carried E and O with no error
at all four crossed corners, with the capture margins at least 124 ps and
every handover at least 50 ps (note "CMOS-to-CML boundary at 1.25 Gb/s:
timing"). The review findings and their coverage are in
`doc/design_review.rst`.

### 7.1 Drawn block

The drawn block `tap_edge` holds both latch chains, the main tap's two
pre-drivers and the main tap's column pair with its keep-alive, which
together set the main tap's edges. Its schematic `spice/tap_edge.sp` is
flat, so that its nets and devices keep their names in the extracted
netlist. `tap_array` places it as `xedge` and takes the streams E and O.
The layout is drawn by `layout/tap_edge.py` (`make layout`, KLayout in
batch mode with the kit's PCells) from three parts under `layout/parts/`:
one latch, one pre-driver and the column pair. The odd half is the mirror
image of the even half, the clock wiring to the column pair is mirrored,
and the pads are ported on the column pair's own collector straps. The
layout is shown in `doc/img/tap_edge_layout.png`.

`make extracted` takes the kit's extraction (capacitance only) and writes
each MOS's fingers back as one device of m fingers
(`layout/merge_fingers.py`), which the lane, blocks and edges runs simulate.
The kit's extraction writes every finger as a device, and cost 2.6 times
the CPU time a time point on the edges deck with the same edges (note
"Drawn block: tap_edge").

The figures of the block alone come from the CI run on commit 5f71607
(`signoff run signoff/tap_edge.toml`, extracted).

| Figure | Value | Limit |
|---|---|---|
| Size | 438 um by 121.25 um | |
| drc | no violation | zero |
| lvs | 138 devices and 32 ports match | match |
| Wiring, kit's extraction | 2,139 fF, of it 7.4 fF on pad_p and 7.0 fF on pad_n | |
| Wiring on e0, yep and the even column emitter | 28.9, 7.5 and 14.8 fF (odd equal) | |
| Column skew at typical, slow, fast and cold | 0.0005, 0.039, 0.002 and 0.015 ps | at most 2 ps |
| Data lead of the even and odd columns, worst corner | 26.1 ps (slow) | at least 15 ps (project rows) |

## 8 References

The technique follows "A 10-Gb/s backplane transmitter with a FIR
pre-emphasis equalizer to suppress ISI at data centers and transition edges
simultaneously" (sections 2 and 4). The later edge-equalising mode follows "A
Novel CMOS Edge Equalizer for 10-Gb/s Highly Lossy Backplane".
