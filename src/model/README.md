# Link model signal path

## 1 Design

The link model computes the far-end differential waveform of the lane one bit
at a time from block simulations made at the same corner. Each tap's far-end
pulse response is turned into a step response, every data transition of the
tap is placed at the tap's own edge time for the DCC code in use, and the
steps are summed with the tap weights and the aggressors' crosstalk. The eye
is then measured by the same routine and the same edge-recovered slicer as the
transistor waveforms (`measure_eye` of the measurement library, which samples
half a UI after the mean data crossing), and error rates are estimated from
that waveform with a stated Gaussian noise and jitter.

Both lane benches make the model's inputs from transistor runs at the codes
that the Verilated logic finds on a plant built from calibration tables of the
same run (sections 3.1 and 8). The blocks bench prints the model's eye with
two aggressors, and the lane bench compares the model's eye with the
transistor lane's over the same bits (section 6.1).

The model is the static C++17 library `link_model`, in namespace `model`, on
top of `measure`. It takes the tap, DCC and trim codes as plain inputs, and
`lane_model` wraps it for the benches. The calibration plant is the library
`plant`, used by `lane_train`, the logic bench and their tests. Every reader
and routine throws `measure::Error` when an input is missing, malformed or out
of range, and no figure is printed unless every figure was computed. The
headers and their main entry points are listed below.

| Header | Library | Main entry points |
|---|---|---|
| `inputs.hpp` | `link_model` | `Codes`, `tap_code_from_bits`, `read_pulse`, `read_edge_table`, `edges_at`, `read_termination_table`, `termination_at` |
| `tap_timing.hpp` | `link_model` | `place_edges`, `adjacent_spacing`, `balanced_code` |
| `link.hpp` | `link_model` | `step_from_pulse`, `tap_drive`, `termination_scale`, `far_end` |
| `estimate.hpp` | `link_model` | `log10_tail`, `log10_ber`, `bathtub`, `noise_rms_assumed`, `jitter_rms_assumed` |
| `tables.hpp` | `plant` | `TableSet`, `read_tables`, `write_tables`, `input_mv`, `best_code`, table edits |
| `plant.hpp` | `plant` | `Plant`, `PlantControls`, `PlantReadings`, `Stuck` |

## 2 Equations

### 2.1 Step response

The pulse p(t) of a tap is the far-end response to a lone one of one UI (T),
less the zeros level. Its step response follows exactly, because p(t) = s(t) -
s(t - T):

```
s(t) = p(t) + p(t - T) + p(t - 2T) + ...        s(t) = 0 before the record
```

The step is piecewise linear between the pulse's sample times shifted by whole
UIs, so it is kept on those points and not resampled. After the record it
holds its last value s(inf).

### 2.2 Tap edges

Tap j sends its copy of bit k from the edge that starts an even bit (k even)
or an odd bit (k odd). With e_j and o_j the edge times read from the edge
table at the DCC code of the tap's clock pair (I for m1, zero and p1, Q for mh
and ph), bit k starts at

```
t(j, k) = (k - k mod 2) T + e_j      k even
t(j, k) = (k - k mod 2) T + o_j      k odd
```

The table gives times modulo the 200 ps clock period, so each even edge is
moved by whole periods to lie nearest its nominal offset from the reference
tap (zero, or the first tap in use when zero is off), h_j T / 2 with h = -2,
-1, 0, 1, 2 from m1 to p1. Each odd edge is moved to lie nearest e_j + T. Duty
error therefore shortens one bit of every pair and lengthens the other, and
skew between the pairs moves the Q taps against the I taps. The adjacent
spacing is the set of gaps e_(j+1) - e_j and o_(j+1) - o_j over the
neighbouring taps in use. The balanced code of a pair is the DCC code whose
even bit o_j - e_j is nearest T, read on tap zero for I and on ph (else mh)
for Q, the lower code on a tie.

### 2.3 Far end

Bit 0 is even, zeros are sent before it, and the line holds the last bit after
it. With b_k the bits, b_(-1) = 0, the far end is

```
v(t) = g * sum_j w_j [ -s_j(inf) / 2 + sum_k (b_k - b_(k-1)) s_j(t - t(j, k)) ]
     + sum_a [ -x(inf) / 2 + sum_k (a_k - a_(k-1)) x(t - t0 - (k + d) T) ]
```

The tap weight w_j is +1 or -1 (sign bit 0 or 1) when a pulse was recorded at
the tap's magnitude, and otherwise the full-scale pulse is used with w_j = +-m
/ 15. The trim factor g scales the launched voltage from the trim code of the
pulse records to the trim code in use, each termination R in parallel with the
50 ohm odd-mode impedance of a channel trace:

```
g = (R(trim) || 50) / (R(pulse trim) || 50)
```

The benches record their pulses at the trim code in use, where g is 1.

Each aggressor a sends PRBS7 from its own seed, with its edges d UI after the
reference tap's even edges t0, through the crosstalk pulse x. The first
aggressor uses seed 0x35, the lane bench's own aggressor pattern, which is the
victim's PRBS7 (seed 0x7F) 81 bits on. The second is placed as the victim's
neighbour on its other side, through the same record x and at the same offset
d, and its seed 0x2C starts the victim's pattern 40 bits on. The sum is
sampled on a uniform grid of 64 points a UI by default, and every sample is an
exact value of the step responses.

### 2.4 Error-rate estimates

At a sampling phase the estimate is the mean, over the compared bits i, of the
Gaussian tail of each sample's margin:

```
BER = (1 / N) sum_i Q(m_i / sigma_i)        sigma_i^2 = sigma_n^2 + (v'(t_i) sigma_t)^2
```

The margin m_i is the sample's distance past the 0 V threshold toward its own
level, negative on an error, and v' is the waveform slope at the sample. The
pattern's ISI and the aggressors stay in the waveform as they are, and only
the noise and the jitter are random. The centre estimate is taken at the
slicer phase, and the bathtub repeats it from half a UI before that phase to
half a UI after it in steps of 1/128 UI. Its width is the range about the
slicer phase whose estimate stays at or below 1e-12, with the ends
interpolated in log10(BER).

## 3 Inputs

The inputs are listed below with the tool that writes each one and the bench
run that feeds it (`cae` marks the centre-and-edge preset). Waveform files are
in seconds and volts. Benches share no results, so each bench makes every
input in its own run folder at its own corner.

| Input | Option | File | Written by | Fed by |
|---|---|---|---|---|
| Tap pulse at the tap's magnitude | `--pulse TAP@MAGNITUDE=PATH` | `TAP.pulse` | `model_inputs drive`, then `model_inputs pulse --record step` | spacing runs `spacing_cae_*`, then channel deck `pulse_cae_TAP` |
| Trim code of the pulse records | `--pulse-trim N` | | `training.model` | trim code found by `lane_train` |
| Tap edge times against DCC code | `--edges PATH` | `edges.txt` | `lane_figures edge-table` | spacing runs `spacing_cae_*` |
| Termination against trim code | `--termination PATH` | `tables/ohms.txt` | `calibration_tables trim --termination-out` | trim deck `trim` |
| Aggressor crosstalk at the victim's far end | `--aggressor PATH` | `aggressor.pulse` | `model_inputs pulse --record pulse --bits 1` | channel deck `aggressor` |

`lane_model` also reads a full-scale pulse (`--pulse TAP=PATH`), and
`lane_figures pulse` and `lane_figures aggressor` still write pulse files from
a run's own pads, but no bench uses them.

### 3.1 Bench runs

Both benches make their inputs through the routines of
`benches/lane/training.py`, in the order below.

1. `calibrate` runs the calibration decks at the bench corner (duty table deck
   on the output stage, trim DC decks, comparator ramp deck and settling
   decks). `calibration_tables` writes the table set of section 8 into the run
   folder's `tables/`, and `lane_train` runs the Verilated logic on the table
   plant and prints the trim, DCC and preset tap codes it finds.
2. `spacing_decks` (`benches/lane/stage.py`) runs the centre-and-edge preset
   at the codes found, as a base run and one run a tap in use with that tap's
   sign reversed. The pads are loaded by 100 ohm.
3. `model_inputs` writes the edge table, runs one channel deck a tap in use
   and the aggressor deck, and writes the pulse files.
4. `model` runs `lane_model` on them with `tables/ohms.txt` and the codes
   found (section 6.1).

A calibration loop that raises its flag stops the model. The blocks bench then
leaves every row after calibration unmeasured, and the lane bench fails.

### 3.2 Pulse responses

A pulse file holds exactly one vector, the differential far-end voltage of a
lone one after a run of zeros, in either wrdata layout. Time 0 is the launch
edge (section 3.5). The first sample must lie at or before time 0 and is taken
as the zeros level, and the record must settle back within 1% of its peak by
its last sample.

`model_inputs drive` takes half of the base run less the tap's reversed run at
each pad, which is the tap's own contribution, and writes it as the sources
`drive_p` and `drive_n` on the spacing run's time axis. They follow the first
edge of the three ones and hold from 0.4 UI before the pulse would end, so the
channel sees a step, because a pulse that ends a little off its start level
would build up when the lone one is made from it. The far end is loaded by 100
ohm and the quiet aggressor pair by 50 ohm a side. `model_inputs pulse
--record step` takes the launch where the drive crosses midway between its
first value and its largest excursion, and forms the lone one as the far-end
step less itself one UI later. A falling drive (a negative tap) is inverted
and reported as `pulse_inverted = 1`. Every tap is recorded at its own
magnitude, and the bench runs print `pulse_scaled_TAP = 0`.

The aggressor deck drives the aggressor pair through 50 ohm a side with the
victim's tap weights (`aggressor_pwl` of `benches/lane/sources.py`), a lone
one whose main-tap edge is at 0.5 ns, and loads each victim pad by 50 ohm.
`model_inputs pulse --record pulse --bits 1` takes that time as the launch.

### 3.3 Edge table

The edge table is plain text. A `#` starts a comment, blank lines are skipped,
and the first line left must be the header shown. Each row gives a tap, a DCC
code of its clock pair and the times in ps of the pad edges that start its
line bits 0 (even) and 1 (odd), all from one origin.

```
tap   dcc_code  even_ps  odd_ps
zero  16        3.1      93.4
zero  32        3.0      103.0
```

Codes are integers 0 to 63 in any order, each once a tap, and the times are
linear between two rows of a tap. A code outside a tap's rows, a tap in use
with no rows and any malformed row fail.

`lane_figures edge-table` writes the rows of one DCC code pair from one set of
spacing runs (section 3.5). The pattern `0011100` gives each tap one
transition into an even and an odd bit, and the edge of the transition into
bit k is moved back by k UI (even) or k - 1 UI (odd). `--append` adds another
code pair, since the bench clocks are the same at every DCC code. The benches
write one row a tap at the codes found. The model then runs at those codes
only, and `balanced_dcc_i` and `balanced_dcc_q` repeat them.

### 3.4 Termination table

The termination table has the header `trim_code ohms` and one row per trim
code. The trim codes in use and of the pulse records must have a row, and
codes outside 0 to 15, repeated codes and resistances that are not positive
fail. `calibration_tables trim --termination-out` writes the `pad_ohm` column
of the trim table (section 8), the single-ended slope resistance at the p pad.

### 3.5 Time origins

The step's time 0 and the table's edge must be the same event, and both
writers take it as the instant at which the tap's own contribution to the
differential pad voltage crosses its midpoint. In a spacing run the base run
less the flipped run is twice that contribution, so the two runs cross there.
The channel drive is the same contribution on the same time axis. The pulse
record therefore carries the delay to the far end and the edge table the
tap-cell delay. The table's origin itself is free, because the model works
from the gaps between edges. Aggressors are placed from the reference tap's
even edge, and their launch is the main-tap edge of the aggressor source, not
a crossing at its pad.

## 4 Assumed noise and jitter

The estimates assume the values below, which are constants of the library and
are printed with every estimate.

| Quantity | Value | Reason |
|---|---|---|
| Noise at the slicer input | 1 mV RMS, differential | ngspice's devices are silent in transient, and the terminations' own thermal noise is about 0.1 mV RMS over 10 GHz, so the value stands for receiver and supply noise |
| Jitter of the sampling instant | 1 ps RMS (0.01 UI) | the bench clock carries none, so the value stands for clock source and receiver together |
| Target error rate of the bathtub width | 1e-12 | |

## 5 What is an estimate

The eye height and width are measured exactly on the model's waveform, but
that waveform rests on the assumptions below, and the error rates and the
bathtub width are estimates. A model error rate never stands for a count of
bits, which only the transistor lane gives.

1. The tap cells, pads and channel are linear, so the far end is the sum of
   the taps' responses. Current-steering cells at a fixed DAC current come
   close to this, and the lane comparison on eye height and width checks it.
2. The edges and tap drives come from spacing runs loaded by 100 ohm, and the
   channel decks drive the channel from ideal sources at the pads. The pad
   termination takes no part in reflections from the channel.
3. A tap at a magnitude without its own pulse is its full-scale pulse scaled,
   although the tap-cell delay and edge shape of small codes differ.
4. A change of trim code only scales the launched voltage. The change in the
   pad's RC corner and in reflections is left out.
5. The second aggressor couples like the first.
6. The slicer threshold is 0 V, with no offset.
7. A tap at magnitude 0 sends nothing, so its ghost current is left out.

## 6 lane_model

`lane_model` prints one figure a line as `name = value`. Every tap needs a
`--tap`. `--aggressor` is needed when `--aggressors` is above 0 and refused
when it is 0. The options besides those of section 3 are listed below.

| Option | Default | Meaning |
|---|---|---|
| `--tap TAP=SIGN,MAGNITUDE` | | code of each of m1, mh, zero, ph and p1, sign 1 is negative |
| `--dcc-i N`, `--dcc-q N` | | DCC codes of the I and Q clock buffers, 0 to 63 |
| `--trim N` | | termination trim code, 0 to 15 |
| `--aggressors N` | 1 | aggressors, 0 to 2 (section 2.3) |
| `--aggressor-offset UI` | 0 | aggressor edges after the reference tap's even edges |
| `--ui S` | 100e-12 | unit interval |
| `--seed N` | 0x7F | PRBS7 seed of the victim, 1 to 127, decimal or 0x hexadecimal |
| `--startup N` | see below | bits sent ahead of the compared ones, at least 16 |
| `--bits N` | 508 | bits compared after start-up, at least 16 |
| `--points N` | 64 | grid points a UI, 4 to 1024 |
| `--eye-csv PATH` | | folded traces as `lane_measure` writes them |
| `--bathtub-csv PATH` | | rows of `phase_ui,log10_ber_estimate` |
| `--wave PATH` | | far-end waveform, wrdata pairs layout with the vector `far_end` |

The default start-up is the longest pulse record in UI plus 4 bits, so every
compared bit sees the whole channel memory. `--startup` sets it to match a
transistor run's window instead. The figures are defined below.

| Figure | Unit | Definition |
|---|---|---|
| `bits_simulated`, `startup_bits`, `bits_compared` | bits | bits sent, leading bits never compared, bits compared |
| `bit_errors`, `latency_ui` | bits, UI | errors and alignment at the slicer phase, as `lane_measure` defines them |
| `slicer_phase_ui` | UI | edge-recovered slicer phase, half a UI after the mean crossing of the far end |
| `eye_height_mv`, `eye_width_ui` | mV, UI | eye of the far end at the slicer phase, with every aggressor asked for |
| `margin_height_mv`, `margin_early_ui`, `margin_late_ui` | mV, UI, UI | margins at the slicer phase, as `lane_measure` defines them |
| `tap_spacing_pairs` | pairs | adjacent tap pairs in use, 0 for the centre-first preset |
| `tap_spacing_min_ps`, `tap_spacing_max_ps` | ps | smallest and largest adjacent gap, printed when a pair is in use |
| `balanced_dcc_i`, `balanced_dcc_q` | code | balanced code of each pair, printed when the table has rows for its tap |
| `termination_ohms`, `termination_scale` | ohm, ratio | termination at the trim code, and g |
| `pulse_scaled_TAP` | 0 or 1 | 1 when the tap in use took its full-scale pulse scaled |
| `aggressors`, `noise_rms_mv`, `jitter_rms_ps`, `target_ber` | | the assumptions of the estimates |
| `log10_ber_centre_estimate`, `ber_centre_estimate` | | estimate at the slicer phase, the second as mantissa and exponent at any size |
| `eye_width_estimate_ui` | UI | bathtub width at the target |

The eye height goes negative rather than failing when the aggressors close the
eye at the slicer phase, as long as the alignment holds (at most 25 % errors).
The exit status is 0 on success, 1 on a missing or malformed input or a figure
that failed, and 2 on a usage error.

### 6.1 Bench runs of the model

The runs of `lane_model` in the benches, each kept in the run folder under the
name given, are listed below with the figures the bench prints.

| Bench | Run | Options besides the inputs | Bench figures |
|---|---|---|---|
| blocks | `model_two.figures` | `--aggressors 2` | `model_eye_height_two_aggressors_mv`, `model_eye_width_two_aggressors_ui` |
| lane | `model_quiet.figures` | `--aggressors 0`, `--startup`, `--bits` and `--seed` of the transistor run | none, used for the aggressor offset |
| lane | `model_lane.figures` | `--aggressors 1`, the offset found, the same window, `--eye-csv model_eye.csv` | `model_eye_height_mv`, `model_eye_width_ui`, `model_height_error_pct`, `model_width_error_pct`, `model_aggressor_offset_ui`, `model_bit_errors` |

`model_eye_height_two_aggressors_mv` is the stretch row of the eye with two
aggressors. In the lane bench, `model_inputs offset` returns the offset below
from the lane's figures and the quiet run's figures, with S the lane's slicer
start, L and P the latency and slicer phase, and T the UI. The model counts
its sample and its aggressor from the same even edge of tap zero, so that
edge drops out.

```
offset = [ (L_model + P_model) T - S - (L_lane + P_lane) T ] / T
```

`model_inputs agreement` prints the model's eye height and width and their
errors |model - lane| / lane in %, and fails on a closed transistor eye.

## 7 Tests

CTest runs the tests below, each ending with a line `N passed, M failed`.

| Test | Checks |
|---|---|
| `model_signal_path` | step of an ideal channel, a lone one reproducing its pulse (scaled, negated and at its own magnitude), trim scaling, main and half-UI post tap at centre and edges against superposition, DCC slope moving the odd edge and giving the balanced code, spacing worst picks in both orders and at 45% duty, aggressor crosstalk at two offsets, Gaussian tails to Q(40), noise and jitter on known margins, a weak bit first and last, a trapezoid bathtub, and the garbled and missing inputs of `tests/cases/model/` |
| `model_tool` | eye height 2A/3, height margin A/3 and width 5/6 UI of a triangle channel with a one-UI post tap at -1/3, the same eye with `--startup` set, the slicer phase within 1/6 UI before the peak and the margins that follow from it, the printed assumptions and flags, spacing of one adjacent pair, eyes with one and two aggressors, a flat crosstalk of 15 mV from each aggressor taking 30 mV and 60 mV off the eye, and failures with nothing printed |
| `model_inputs` | lone ones from one-UI, three-UI and step records of a first-order channel, an inverted drive, an unsettled record and a UI of no whole steps, the drive from two runs on different grids, the aggressor offset and the agreement from figure files |
| `model_plant` | lookups, best codes and ties, plant readings at the strobe, one tau of settling, stuck comparators, and every table edit on a synthetic set |
| `model_tables` | the committed set read back, round trips, comments and order, every malformed file, and rows and step responses from synthetic block records |
| `logic_loop_LOOP_COPY` | each loop landing on the best code of the committed set, and failing with its DAC reversed or its comparator inputs exchanged |
| `lane_train_tool` | codes, halves, presets, words and trace on known sets, stuck and offset comparators, and usage and input failures |

## 8 Calibration plant

The plant stands in for the calibration blocks when the Verilated logic runs
in `lane_train`, the logic bench and their tests. Its table set is listed
below. A `#` starts a comment, and the first line left is the header.

| File | Header | Rows |
|---|---|---|
| `trim.txt` | `trim_code pad_ohm straight_mv swapped_mv` | codes 0 to 15 in order |
| `duty_i.txt`, `duty_q.txt` | `dcc_code duty_pct straight_mv swapped_mv` | ascending codes, 0 and 63 among them |
| `comparators.txt` | `comparator trip_mv` | `term`, `dcc_i`, `dcc_q` |
| `settling.txt` | `loop tau_ns settle_ns` | `term`, `dcc_i`, `dcc_q` |

`calibration_tables` writes the set from the decks of section 3.1. The trim
rows come from DC sweeps of the 16 codes with the swap low and high, and
`pad_ohm` is the p pad's slope for a 1 mA step of its current. The duty deck
steps both clock pairs through codes 0, 16, 63, 48 and 32 in one run, each
held straight and then swapped, and a row's duty is the mean of its two
windows. The inputs are the mean of each sensor's limiter outputs over those
windows, times the sign of the sensor's filter, which a swap step at a
static clock gives in the settling run. A trip is the mean of the trips
on a rising and a falling ramp, and `tau_ns` and `settle_ns` come from a
full-scale trim step or a swap step.

The plant is stepped once a logic clock of 3.2 ns. Each comparator input
starts settled and then moves toward the table's value V at the present code
and swap state, linear between duty rows. A rising strobe clocks all three
comparators, each reading 1 when its input exceeds its trip, or held stuck at
0 or 1, and the readings hold until the next rising strobe.

```
v(n+1) = V(code, swap) + (v(n) - V(code, swap)) exp(-3.2 ns / tau)
```

No nominal equation remains in the plant. The known-answer set of
`tests/model/table_cases.hpp` (geometric in resistance, linear in duty) serves
`model_plant`, `model_tables` and `lane_train_tool`. The logic bench and the
loop tests read `tests/cases/logic/typical`, which `make logic-tables` copies
from a blocks bench run at the typical corner, and the logic bench stretches
it to the finest and coarsest DAC steps over the corners with constants of
`benches/logic/logic_bench.cpp`.
