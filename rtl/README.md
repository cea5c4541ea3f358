# Transmitter logic

## 1 Design

The logic is synthesisable SystemVerilog in one clock domain, the 312.5 MHz
`clk` from the CMOS divider, with an active-low asynchronous reset `rst_n`.
It halves the host's 64-bit words into 32-bit words for the CMOS tree,
generates PRBS7, holds the register block with the tap presets, and runs the
bring-up sequence with its two calibration loops. Every output leaves a flop.

The top is `tx_logic`. Its modules are listed in the following table.

| Module | Function |
|---|---|
| `tx_logic` | top, output registers, comparator strobe and swap select |
| `gearbox` | `word_clk` at clk/2, 64-bit `tx_data` to 32-bit words |
| `prbs7_gen` | PRBS7, x^7 + x^6 + 1, 32 bits a cycle |
| `reg_block` | registers, tap presets, direct code writes |
| `bringup_seq` | bring-up sequence and status |
| `cal_search` | binary search with swapped comparator inputs, one per loop |
| `sync2` | two-flop synchroniser on each comparator output |

## 2 Ports

The ports follow the plan's logic section and are listed in the following
table.

| Port | Width | Direction | Use |
|---|---|---|---|
| `clk`, `rst_n` | 1 | in | 312.5 MHz clock, asynchronous reset |
| `word_clk` | 1 | out | clk/2 to the host |
| `tx_data` | 64 | in | host word, launched on the rising edge of `word_clk` |
| `ser_data` | 32 | out | word to the CMOS tree, bit 0 sent first |
| `reg_addr`, `reg_wdata`, `reg_we` | 4, 16, 1 | in | register write port |
| `reg_rdata` | 16 | out | register read, one cycle after `reg_addr` |
| `tap_code` | 25 | out | five 5-bit codes, -1 UI in bits 4:0 up to +1 UI in bits 24:20 |
| `term_code` | 4 | out | termination trim |
| `dcc_code_i`, `dcc_code_q` | 6 each | out | clock buffer DACs |
| `cmp_strobe`, `cmp_swap` | 1 each | out | comparator clock and input swap, shared by the three comparators |
| `term_cmp`, `dcc_cmp_i`, `dcc_cmp_q` | 1 each | in | comparator outputs, asynchronous |
| `ready`, `term_timeout`, `dcc_timeout` | 1 each | out | status |

Each tap code is sign and magnitude: bit 4 set is a negative tap, bits 3:0
are the magnitude. During reset the trim and duty codes carry their
registers' reset values (8, 32 and 32), and every other output is zero.

The calibration ports follow the sign convention of the plan: a higher trim
code gives a higher pad resistance, a higher duty code a longer crossing
duty, and a comparator reads 1 when its loop asks for a higher code.

## 3 Data path

The word is taken on the `clk` edge where `word_clk` falls, half a word
period after the host launched it. Its lower half leaves on `ser_data` in
that cycle and its upper half in the next, so the line carries `tx_data[0]`
first and `tx_data[63]` last. `ser_data[0]` is the tree input `d0` and is
sent first.

The PRBS7 generator starts from seed 0x7F when the preset is loaded and
steps 32 times a cycle, bit 0 of each word being the earliest. Its sequence
begins 0000001 0000011, as does the lane bench's generator. `ser_data` is
zero until the preset is loaded, and then carries PRBS7 or `tx_data` as
CONTROL selects. The first PRBS7 word reaches `ser_data` on the same edge
as `ready` rises, because `ready` is delayed by the two flops that the word
passes.

## 4 Registers

The register map is given in the following table. Writes take effect on the
next `clk` edge. Reset values are given in decimal.

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | 1:0 preset (0 none, 1 centre-first, 2 centre-and-edge, 3 edge-first), 2 PRBS7 on, 3 load preset now (reads 0) | RW | preset 2, PRBS7 on |
| 0x1 | STATUS | 0 `ready`, 1 `term_timeout`, 2 `dcc_timeout`, 5:3 step, 6 to 8 synchronised `term_cmp`, `dcc_cmp_i`, `dcc_cmp_q`, 9 a search flagged | RO | |
| 0x2 | TERM | 3:0 trim code | RW | 8 |
| 0x3 | DCC | 5:0 I code, 13:8 Q code | RW | 32, 32 |
| 0x4 to 0x8 | TAP_M1, TAP_MH, TAP_ZERO, TAP_PH, TAP_P1 | 4:0 tap code | RW | 0 |
| 0x9 | OFFSET | 3:0 trim offset limit, 13:8 duty offset limit, in codes | RW | 1, 8 |
| 0xA | COMPARE | 0 strobe, 1 swap, driven out while no search runs | RW | 0 |
| 0xB | TERM_HALVES | 3:0 straight half, 7:4 swapped half | RO | |
| 0xC | DCC_I_HALVES | 5:0 straight half, 13:8 swapped half | RO | |
| 0xD | DCC_Q_HALVES | 5:0 straight half, 13:8 swapped half | RO | |

The step field reads 0 after reset, 1 during termination calibration, 2 and
3 during duty-cycle correction of I and Q, 4 while the preset settles and 5
once running. A search writes its result into TERM or DCC when it ends, and
a host write to those registers afterwards overrides it.

The four presets hold the codes of the lane's code file, which chose them as
the widest peak-distortion eyes of the analytic channel with its aggressor.
They are listed in the following table as sign and magnitude.

| Preset | -1 UI | -0.5 UI | 0 | +0.5 UI | +1 UI |
|---|---|---|---|---|---|
| none | +0 | +0 | +15 | +0 | +0 |
| centre-first | -10 | +0 | +15 | +0 | -15 |
| centre-and-edge | -9 | +15 | +15 | -11 | -15 |
| edge-first | +0 | -5 | +15 | -15 | +0 |

## 5 Bring-up sequence

After reset release the sequencer waits for the bias and clocks, calibrates
the termination, corrects the duty cycle of I and then of Q, loads the
selected preset, waits for the tap currents, and starts the data. `ready` is
asserted with the first data word unless a time-out flag was raised.
The termination trim is found once, at bring-up, for the die temperature at
that time, and is not tracked afterwards. A die that has warmed or cooled
substantially since bring-up must be brought up again to keep the
termination within 8 %.
Bring-up is counted from reset release to `ready`. Every wait counts word
clocks (6.4 ns), with the settings given in the following table.

| Setting | Word clocks | Reason |
|---|---|---|
| Wait after reset | 16 | bias and clock buffers |
| Termination settle before each decision | 16 | the replica settles in 5.3 ns (typical table set) |
| Duty settle before each decision | 64 | the sensor settles in 72.9 ns (typical table set) |
| Strobe, then resolve | 1, then 2 | comparator regeneration and the two-flop synchroniser |
| Termination time-out | 512 | three attempts of 152 word clocks |
| Duty time-out, each of I and Q | 2,560 | three attempts of 804 word clocks |
| Wait after the preset | 16 | tap DAC currents |

A clean bring-up takes 1,795 word clocks, against the specification's limit
of 40,000 (model: logic bench, case `bringup_typical`, on the typical table
set).

## 6 Calibration search and flag rules

Each loop runs a binary search from the most significant bit, once with the
comparator inputs straight and once swapped. A comparator reading of 1 asks
for a higher code, and the logic inverts the readings of the swapped half.
The comparator offset therefore moves the two halves apart by twice its size,
and the mean of the halves, rounded up at the half code, is the code applied.
The mean is applied in every case, flagged or not.

The pair is flagged when either of the following holds:

- either half ended at an end code (0 or the top code), or
- the halves differ by more than twice the offset limit of that loop plus
  one code.

The extra code is there because each half is quantised: an offset of x codes
puts the halves floor(2x) or ceil(2x) apart. A mean at an end code implies a
half at that end, so it needs no rule of its own. A flagged pair is searched
again, so a decision upset by noise can clear, until the loop's time-out. A
loop still flagged then keeps its last mean and raises `term_timeout` or
`dcc_timeout`, the sequence goes on to send data, and `ready` stays low. A
comparator that never changes gives halves at both end codes and ends this
way.

Each offset limit is sized for the finest step of its DAC at any corner, where
the allowed comparator offset spans the most codes. The figures are given in
the following table.

| Loop | Allowed offset, 3 sigma | Finest step | Offset in codes | Halves apart, at most | Limit at reset |
|---|---|---|---|---|---|
| Termination | one trim step, 3.5 % nominal | 2.9 % | 1.21 | 3 | 1 |
| Duty-cycle correction | 2 % of duty | 0.28 % | 7.14 straight, 8.06 swapped | 17 | 8 |

The duty sensor reads its swapped half with about 12 % less gain than its
straight half (6.0 against 6.75 mV a % of duty between codes 16 and 32 in
the blocks bench's typical table, schematic), so an offset of 2 % of duty on
the straight half is 2.26 % on the swapped one. The halves then lie up to
15.2 codes apart, 16.2 once each is quantised, and the limit is 8. With
these limits a pair flags once the halves are 4 trim codes or 18 duty codes
apart. The trim step figures are those planned for the larger step (2.9 to
4.1 % over codes and corners); the trim bench measured 2.63 to 3.76 % at
typical (schematic).

## 7 Calibration table set and plant

The plant that closes the loops around the logic is built from a set of
five plain-text tables, written from block simulations of one corner and
mismatch sample, and no plant figure is typed into the product
(`src/model/tables.hpp`, `src/model/plant.hpp`). A `#` starts a comment,
blank lines are skipped, the first remaining line is the header, and columns
are separated by white space. The files are listed in the following table.

| File | Header | Rows |
|---|---|---|
| `trim.txt` | `trim_code pad_ohm straight_mv swapped_mv` | exactly 16, codes 0 to 15 |
| `duty_i.txt`, `duty_q.txt` | `dcc_code duty_pct straight_mv swapped_mv` | ascending codes, at least the codes 0 and 63, linear between rows |
| `comparators.txt` | `comparator trip_mv` | exactly the rows `term`, `dcc_i`, `dcc_q` |
| `settling.txt` | `loop tau_ns settle_ns` | exactly the rows `term`, `dcc_i`, `dcc_q` |

A reader fails on a wrong header, a missing file, a row with another number
of columns, a code out of range or repeated, a value that is not a finite
number, or rows out of ascending code order. `straight_mv` and `swapped_mv`
are v(a) - v(b) at the gates of the loop's comparator preamp with `cmp_swap`
low and high, and the comparator reads 1 when that voltage exceeds its
`trip_mv`. Each input settles to its table value with `tau_ns`, first order,
after a code or swap change. The best code of a loop is the code whose
`pad_ohm` is nearest 50 ohm, or whose interpolated `duty_pct` is nearest
50 %.

The typical set under `tests/cases/logic/typical/` is the one that the
blocks bench writes at the typical corner (schematic, no mismatch), copied
by `make logic-tables`, which runs `signoff sim signoff/lane.toml blocks
--corner typical --samples 0` and adds a first line saying so. The lane and
blocks benches write their own set at each corner in their run folder, and
never read this one.

## 8 Verification

The logic is checked by the commands listed in the following table. `make
all` lints and synthesises the RTL and builds the logic bench, and `ctest`
runs the loop and tool tests.

| Check | Command | Passes when |
|---|---|---|
| Lint | `verilator --lint-only -Wall` (in `make rtl`) | no warning |
| Synthesis | Yosys `read_slang`, `synth -flatten`, `check -assert` (in `make rtl`) | no Yosys warning |
| Reset test | `sh benches/reset/reset.sh` | `unknown_outputs = 0` after a whole bring-up |
| Logic bench | `build/cpp/logic_bench benches/lane/codes.toml tests/cases/logic/typical` | `failures = 0` |
| Loop signs | ctest `logic_loop_*` | each loop lands on the best code of the typical set, and misses it with its DAC reversed or its comparator inputs exchanged |
| Tables | ctest `model_tables`, `model_plant`, `calibration_tables` | known answers, and every garbled input fails |
| Training tool | ctest `lane_train_tool` | known codes, flags, trace and PRBS7 words |

The reset test asserts reset by a falling edge after time zero, drives every
input to a known level, and reads every output of `tx_logic` at the start
and end of reset and on every cycle after it. A behavioural comparator in
the testbench turns at trim code 9 and duty codes 27 and 38, so the sequence
runs through the termination, both duty loops, the preset and `ready`, and
the test fails unless it lands on codes 8, 26 and 37 with no flag. A missing
tool, a compile warning or a run with no figure exits non-zero.

The logic bench runs the Verilated top in closed loop with the table plant,
stepped once a `clk` cycle. Every case that needs another plant edits the
typical set: it scales or stretches the pad resistance, shifts or stretches
the duty about 50 %, moves a comparator trip, or sticks a comparator, and the
comparator inputs follow through the set's own rows. Each case compares the
halves, the applied codes and the flags with a reference search on the
settled tables, and, where the loop must succeed, the applied code with the
best code from `pad_ohm` or `duty_pct` alone, which a sign error cannot
meet. A case states as premises the conditions that make it meaningful, so a
case that no longer exercises its rule fails. The cases are listed in the
following table.

| Case | Plant | Expected |
|---|---|---|
| `bringup_typical` | typical set | `ready`, every loop on its best code, bring-up printed |
| `best_code_zero_offset` | trips at 0 mV | every loop on its best code |
| `offsets_in_budget` | offsets +3.5 % trim, +2 % and -2 % duty | `ready`, within one code of best |
| `finest_dac_step`, `coarsest_dac_step` | steps 2.9 % and 0.28 %, or 4.1 % and 0.44 %, offsets at their budgets | `ready`, within one code of best, halves at least twice the limit apart at the finest step |
| `duty_far_beyond_range` | I 5 % short at code 63, Q 5 % long at code 0 | `dcc_timeout`, codes 63 and 0 |
| `duty_just_beyond_reach` | 50 % just above code 63, offset inside the budget | one half at 63, the other short of it, flagged |
| `termination_below_range`, `termination_above_range` | 45 ohm at code 15, 55 ohm at code 0 | `term_timeout`, code at the end |
| `trim_half_at_end` | 50 ohm near code 15, offset inside the budget | one half at 15, mean short of it, flagged |
| `comparators_stuck_at_0`, `comparators_stuck_at_1` | every comparator stuck | both flags, at least three whole attempts a loop |
| `reset_mid_calibration` | reset during the I duty search | reset values on the outputs, then a whole bring-up of the same length |
| `settle_wait` | typical set | the wait from a code or swap change to the strobe covers the set's `settle_ns` |
| `offset_limit_edge_clear`, `offset_limit_edge_flagged` | halves 17 and 18 codes apart | flagged only at 18 |
| `offset_beyond_budget` | offsets of 2.5 budgets | both flags, mean applied |
| `offset_register` | duty limit written as 10 | halves flagged at 8 pass |
| `gearbox_bit_order` | host words | line order `tx_data[0]` to `[63]`, lower half first |
| `prbs7_sequence` | | PRBS7 from seed 0x7F from the word at which `ready` rises |
| `presets` | | the four presets equal the lane's code file |
| `direct_writes` | | tap, trim, duty, strobe, swap and offset writes reach the outputs |

A planted fault (`tests/faults/logic_flag_mean.patch`) flags a pair only when
its mean sits at an end code, and must fail the logic bench.

## 9 Training tool

`lane_train` brings the Verilated logic up from reset on a table set with
its reset register values (centre-and-edge preset, PRBS7 on) and prints its
results as `name = value` lines. Its options are given in the following
table.

| Option | Use |
|---|---|
| `--tables DIR` | table set, required |
| `--trace PATH` | CSV of word clock, step, trim code, both duty codes, strobe and swap, one row a word clock from reset release to the last word written |
| `--words PATH` | the first words of `ser_data` from the word at which `ready` rises (or would, for a flagged bring-up), 32 characters of `0` and `1` a line with `ser_data[0]` first |
| `--word-count N` | words written, 127 when not given |

The figures printed are given in the following table.

| Figure | Meaning |
|---|---|
| `ready` | 0 or 1 |
| `bringup_word_clocks` | reset release to `ready`, or the run limit of 60,000 when `ready` never rises, which is also said on stderr |
| `term_code`, `dcc_code_i`, `dcc_code_q` | codes applied |
| `term_straight`, `term_swapped`, `dcc_i_straight` and so on | halves of each loop |
| `term_timeout`, `dcc_timeout` | flags |
| `termination_ohms`, `termination_error_pct` | `pad_ohm` at the code found, and abs(R - 50) / 50 |
| `duty_i_pct`, `duty_q_pct` | the table's duty at the codes found (model) |
| `preset_NAME_TAP` | signed tap code of each preset, loaded through CONTROL after bring-up |

A flagged loop is a result and exits 0. A bad table set or a failed run
exits 1, and a usage error 2.
