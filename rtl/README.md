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
are the magnitude.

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
CONTROL selects.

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
| 0x9 | OFFSET | 3:0 trim offset limit, 13:8 duty offset limit, in codes | RW | 1, 6 |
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
asserted at that point unless a time-out flag was raised. Bring-up is
counted from reset release to `ready`. Every wait counts word clocks (6.4 ns),
with the settings given in the following table.

| Setting | Word clocks | Reason |
|---|---|---|
| Wait after reset | 16 | bias and clock buffers |
| Termination settle before each decision | 16 | replica and mirrors settle in a few ns |
| Duty settle before each decision | 64 | twice the 200 ns the sensor's RC filter needs |
| Strobe, then resolve | 1, then 2 | comparator regeneration and the two-flop synchroniser |
| Termination time-out | 512 | three attempts of 152 word clocks |
| Duty time-out, each of I and Q | 2,560 | three attempts of 804 word clocks |
| Wait after the preset | 16 | tap DAC currents |

A clean bring-up takes 1,794 word clocks, against the specification's limit
of 40,000 (model: logic bench, case `bringup_typical`, on this tree).

## 6 Calibration search and flag rules

Each loop runs a binary search from the most significant bit, once with the
comparator inputs straight and once swapped. A comparator reading of 1 asks
for a higher code, and the logic inverts the readings of the swapped half.
The comparator offset therefore moves the two halves apart by twice its size
and the mean of the halves, rounded up at the half code, is the code applied.
The mean is applied in every case, flagged or not.

The pair is flagged when either of the following holds:

- either half ended at an end code (0 or the top code), or
- the halves differ by more than twice the offset limit of that loop.

A mean at an end code implies a half at that end, so it needs no rule of its
own. The offset limits default to the comparator budgets of the plan: one
trim step, and 2% of duty, which is 6.4 codes at 0.31% a code and is held as
6. A flagged pair is searched again, so a decision upset by noise can clear,
until the loop's time-out. A loop still flagged then keeps its last mean and
raises `term_timeout` or `dcc_timeout`, the sequence goes on to send data,
and `ready` stays low. A comparator that never changes gives halves at both
end codes and ends this way.

## 7 Verification

The logic is checked by the commands listed in the following table. `make
all` lints and synthesises the RTL and builds the logic bench.

| Check | Command | Passes when |
|---|---|---|
| Lint | `verilator --lint-only -Wall` (in `make rtl`) | no warning |
| Synthesis | Yosys `read_slang`, `synth -flatten`, `check -assert` (in `make rtl`) | no Yosys warning |
| Reset test | `sh benches/reset/reset.sh` | `unknown_outputs = 0` |
| Logic bench | `build/cpp/logic_bench benches/lane/codes.toml` | `failures = 0` |

The reset test asserts reset by a falling edge after time zero, drives every
input to a known level, and reads every output of `tx_logic` at the start
and end of reset and on each of the 400 cycles after it. A missing tool, a
compile warning or a run with no figure exits non-zero.

The logic bench runs the Verilated top in closed loop with the C++
calibration plant (`src/model/plant.hpp`), stepped once a `clk` cycle. Each
case compares the halves and the applied codes with a reference search on
the settled plant, and states as premises the conditions that make the case
meaningful, so a case that no longer exercises its rule fails. Its cases are
listed in the following table.

| Case | Plant | Expected |
|---|---|---|
| `bringup_typical`, `bringup_high_rppd`, `bringup_low_rppd` | rppd +1.3%, +9.7%, -8.8%, duty 43 to 47%, offsets up to 5.5 codes | `ready`, codes within one step of the plant's best, bring-up at most 40,000 |
| `stuck_term_comparator`, `stuck_dcc_comparator` | one comparator stuck | its time-out flag, `ready` low |
| `duty_beyond_reach`, `duty_beyond_reach_low` | duty 30% and 56% | `dcc_timeout`, code at the end |
| `offset_near_end_flagged` | best code 52, offset 11 codes | mean 52 applied, flagged |
| `offset_near_end_clear` | best code 52, offset 4 codes | mean 52 applied, `ready` |
| `review2_half_at_top`, `review2_half_at_bottom`, `review2_trim_at_top` | halves within the limit, one at an end code, mean short of it | flagged |
| `offset_difference` | halves 16 and 4 codes apart | both flags |
| `offset_limit_edge_clear`, `offset_limit_edge_flagged` | halves 12 and 13 codes apart | flagged only at 13 |
| `offset_register` | duty offset limit written as 9 | the 16-code pair passes |
| `gearbox_bit_order` | host words | line order `tx_data[0]` to `[63]`, lower half first |
| `prbs7_sequence` | | matches the lane bench's PRBS7 from seed 0x7F |
| `presets` | | the four presets equal the lane's code file |
| `direct_writes` | | tap, trim, duty, strobe and swap writes reach the outputs |
