# Link model signal path

## 1 Design

The link model computes the far-end differential waveform of the lane one bit
at a time from block simulations made at the same corner. Each tap's far-end
pulse response is turned into a step response, every data transition of the
tap is placed at the tap's own edge time for the DCC code in use, and the
steps are summed with the tap weights and the aggressors' crosstalk. The eye
is then measured by the same routine and the same edge-recovered slicer as
the transistor waveforms (`measure_eye` of the measurement library, which
samples half a UI after the mean data crossing), and error rates are
estimated from that waveform with a stated Gaussian noise and jitter.

The model, its readers and the writers of its inputs are built and tested on
synthetic inputs. No bench writes the inputs or runs the model yet, so no
model figure of the lane exists (section 3).

The model is the static C++17 library `link_model`, in namespace `model`, on
top of `measure`. It takes the tap, DCC and trim codes as plain inputs, so the
Verilated logic can drive it, and `lane_model` wraps it for the benches. Every
reader and routine throws `measure::Error` when an input is missing, malformed
or out of range, and no figure is printed unless every figure was computed.

| Header | Main entry points |
|---|---|
| `inputs.hpp` | `Codes`, `tap_code_from_bits`, `read_pulse`, `read_edge_table`, `edges_at`, `read_termination_table`, `termination_at` |
| `tap_timing.hpp` | `place_edges`, `adjacent_spacing`, `balanced_code` |
| `link.hpp` | `step_from_pulse`, `tap_drive`, `termination_scale`, `far_end` |
| `estimate.hpp` | `log10_tail`, `log10_ber`, `bathtub`, `noise_rms_assumed`, `jitter_rms_assumed` |

## 2 Equations

### 2.1 Step response

The pulse p(t) of a tap is the far-end response to a lone one of one UI (T),
less the zeros level. Its step response follows exactly, because
p(t) = s(t) - s(t - T):

```
s(t) = p(t) + p(t - T) + p(t - 2T) + ...        s(t) = 0 before the record
```

The step is piecewise linear between the pulse's sample times shifted by
whole UIs, so it is kept on those points and not resampled. After the record
it holds its last value s(inf).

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
tap (zero, or the first tap in use when zero is off), h_j T / 2 with
h = -2, -1, 0, 1, 2 from m1 to p1. Each odd edge is moved to lie nearest
e_j + T. Duty error therefore shortens one bit of every pair and lengthens the
other, and skew between the pairs moves the Q taps against the I taps. The
adjacent spacing is the set of gaps e_(j+1) - e_j and o_(j+1) - o_j over the
neighbouring taps in use. The balanced code of a pair is the DCC code whose
even bit o_j - e_j is nearest T, read on tap zero for I and on ph (else mh)
for Q, the lower code on a tie.

### 2.3 Far end

Bit 0 is even, zeros are sent before it, and the line holds the last bit
after it. With b_k the bits, b_(-1) = 0, the far end is

```
v(t) = g * sum_j w_j [ -s_j(inf) / 2 + sum_k (b_k - b_(k-1)) s_j(t - t(j, k)) ]
     + sum_a [ -x(inf) / 2 + sum_k (a_k - a_(k-1)) x(t - t0 - (k + d) T) ]
```

The tap weight w_j is +1 or -1 (sign bit 0 or 1) when a pulse was recorded at
the tap's magnitude, and otherwise the full-scale pulse is used with
w_j = +-m / 15. The trim factor g scales the launched voltage from the trim
code of the pulse records to the trim code in use, each termination R in
parallel with the 50 ohm odd-mode impedance of a channel trace:

```
g = (R(trim) || 50) / (R(pulse trim) || 50)
```

Each aggressor a sends PRBS7 from its own seed, with its edges d UI after the
reference tap's even edges t0, through the crosstalk pulse x. The first
aggressor uses seed 0x35, the lane bench's own aggressor pattern, which is
the victim's PRBS7 (seed 0x7F) 81 bits on. The second is placed as the
victim's neighbour on its other side: it couples through the same record x,
its edges fall at the same offset d, and its seed 0x2C starts the victim's
pattern 40 bits on, so the three patterns lie at least 40 bits apart. The
sum is sampled on a uniform grid of 64 points a UI by default, and every
sample is an exact value of the step responses.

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
that is to feed it. Times in the waveform files are in seconds and voltages
in volts. Benches share no results, so the blocks bench (for its
two-aggressor eye) and the lane bench (for the model's agreement with the
transistors) must each make every input in their own run folder, at their
own corner.

| Input | Format | Option | Written by | Bench run that is to feed it |
|---|---|---|---|---|
| Tap pulse at full scale | wrdata, one vector | `--pulse TAP=PATH` | `lane_figures pulse` | one run a tap, that tap alone sending a lone one through the channel |
| Tap pulse at a magnitude | wrdata, one vector | `--pulse TAP@MAGNITUDE=PATH` | `lane_figures pulse` | the same at the code in use |
| Trim code of the pulse records | integer 0 to 15 | `--pulse-trim N` | the bench | the trim code of those runs |
| Tap edge times against DCC code | edge table | `--edges PATH` | `lane_figures edge-table` | the spacing runs of `benches/lane/blocks.py`, one set a DCC code pair |
| Termination against trim code | termination table | `--termination PATH` | no writer yet | a DC sweep of the termination over its 16 codes, as the trim bench makes |
| Aggressor crosstalk at the victim's far end | wrdata, one vector | `--aggressor PATH` | `lane_figures aggressor` | one run of a lone aggressor one with the victim quiet |

None of this wiring is in place. The blocks bench makes its spacing runs and
prints their spacing figures, but calls no writer above and runs no pulse or
aggressor record, and neither bench runs `lane_model`. Until the benches are
wired, the model has run only on the synthetic inputs of its tests, and the
row `blocks.model_eye_height_two_aggressors_mv` has no figure.

### 3.1 Pulse responses

A pulse file holds exactly one vector, the differential far-end voltage of a
lone one after a run of zeros, in either wrdata layout. Time 0 is the launch
edge of the lone one at the pad (section 3.4). The first sample must lie at
or before time 0, and its value is taken as the zeros level. The record must
settle back to that level within 1% of the pulse's peak by its last sample,
or the step response would be cut short. A pulse is recorded with the tap's
sign bit at 0 and at the corner's corrected DCC codes, because the step is
derived on the assumption that the lone one lasted exactly 1 UI.

`lane_figures pulse` takes the launch edge from the run itself, as the rise
through 0 V of the differential pad voltage, which with the other taps off is
that tap's own contribution. It starts the record at `--after`, which must lie
where the far end has settled at the zeros level, and fails on an unsettled
record.

A tap in use needs a pulse at its own magnitude or at full scale
(magnitude 15). The model prints `pulse_scaled_TAP = 1` for every tap whose
full-scale pulse was scaled, since the tap-cell delay and edge shape of small
codes differ from those at full scale.

The aggressor file has the same form. It holds the victim's far-end response
to a lone one sent by the aggressor with its own swing and de-emphasis, and
time 0 is the aggressor's launch edge at its pad. `lane_figures aggressor`
takes it from the aggressor's pads as for a tap, or as a time given by the
bench.

### 3.2 Edge table

The edge table is plain text. A `#` starts a comment, blank lines are
skipped, and the first line that is left must be the header shown. Each row
gives a tap, a DCC code of its clock pair and the times in ps of the edges at
the pad that start its line bits 0 (even) and 1 (odd), all rows measured
from one origin.

```
# tap edges against the DCC code, typical
tap   dcc_code  even_ps  odd_ps
zero  16        3.1      93.4
zero  32        3.0      103.0
ph    32        52.8     153.1
```

Codes are integers 0 to 63 and may come in any order. Between two rows of a
tap the times are interpolated linearly. A code outside a tap's rows fails,
and a tap in use with no rows fails. A wrong header, a row with another
number of columns, an unknown tap, a code out of range or given twice for one
tap and a time that is not a number all fail the reader, and so does a table
with no rows.

`lane_figures edge-table` writes the rows of one DCC code pair from one set
of spacing runs, in the form that `spacing_figures` of the blocks bench
already passes them: the base run, with every tap at its preset sign, and one
run a tap with only that tap's sign flipped. A tap's own edge is where the
base run crosses its flipped run. The data pattern (`0011100` in the blocks
bench) gives each tap one transition into an even bit and one into an odd
bit, and the edge of the transition into bit k is moved back by k UI (even)
or k - 1 UI (odd). `--append` adds the rows of another code pair to the same
table. The times are those of the run, whose bench clocks are the same at
every DCC code, so the rows of all code pairs share one origin.

### 3.3 Termination table

The termination table has the header `trim_code ohms` and one row per trim
code, the single-ended resistance of each side at the pad. The trim codes in
use and of the pulse records must both have a row. Codes outside 0 to 15,
repeated codes and resistances that are not positive numbers fail.

### 3.4 Time origins

The model starts bit k of tap j at t(j, k) from the edge table and adds the
tap's step response from that instant, so the step's time 0 and the table's
edge must be the same event. Both writers take it as the instant at which the
tap's own contribution to the differential pad voltage crosses its midpoint:

- in a spacing run, the base run less the run with that tap's sign flipped is
  twice the tap's contribution, so the two runs cross at that instant;
- in a pulse run, the other taps are off and the pad voltage is the tap's
  contribution alone, symmetric about 0 V, so it crosses 0 V at that instant.

The delay from the edge to the far end is therefore carried by the pulse
record and the tap-cell delay by the edge table alone. A pulse record timed
from anywhere else (the bench clock, the data source or the far end) would
shift that tap against the others by the difference. The table's origin
itself is free, because the model works from the gaps between the taps'
edges, and the far-end waveform it builds is in that origin. The aggressors
are placed from the reference tap's even edge (zero, else the first tap in
use), so `--aggressor-offset 0` puts each aggressor's launch edge at its pad
on that edge. The aggressor's launch edge must be taken at its pad in the
same way, as its differential pad voltage crossing 0 V.

## 4 Assumed noise and jitter

The estimates assume the values below, which are constants of the library and
are printed with every estimate.

| Quantity | Value | Reason |
|---|---|---|
| Noise at the slicer input | 1 mV RMS, differential | ngspice's devices are silent in transient, and the terminations' own thermal noise is about 0.1 mV RMS over 10 GHz, so the value stands for receiver and supply noise |
| Jitter of the sampling instant | 1 ps RMS (0.01 UI) | the bench clock carries none, so the value stands for clock source and receiver together |
| Target error rate of the bathtub width | 1e-12 | |

## 5 What is an estimate

Every figure of the model is a model figure. The eye height and width are
measured exactly on the model's waveform, but that waveform rests on the
assumptions below, and the error rates and the bathtub width are estimates.
A model error rate never stands for a count of bits, and the transistor lane
gives the bit counts.

1. The tap cells, pads and channel are linear, so the far end is the sum of
   the taps' responses. Current-steering cells at a fixed DAC current come
   close to this, and the lane comparison on eye height and width checks it.
2. A tap at a magnitude without its own pulse is its full-scale pulse scaled.
3. A change of trim code only scales the launched voltage. The change in the
   pad's RC corner and in reflections is left out.
4. The second aggressor couples like the first.
5. The slicer threshold is 0 V, with no offset.
6. A tap at magnitude 0 sends nothing, so its ghost current is left out.

## 6 lane_model

`lane_model` prints one figure a line as `name = value`. Every tap must be
given with `--tap`, and the aggressor count must agree with `--aggressor`.
The options besides those of section 3 are listed below.

| Option | Default | Meaning |
|---|---|---|
| `--tap TAP=SIGN,MAGNITUDE` | | code of each of m1, mh, zero, ph and p1, sign 1 is negative |
| `--dcc-i N`, `--dcc-q N` | | DCC codes of the I and Q clock buffers, 0 to 63 |
| `--trim N` | | termination trim code, 0 to 15 |
| `--aggressors N` | 1 | aggressors, 0 to 2 (section 2.3) |
| `--aggressor-offset UI` | 0 | aggressor edges after the reference tap's even edges |
| `--ui S` | 100e-12 | unit interval |
| `--seed N` | 0x7F | PRBS7 seed of the victim, 1 to 127, decimal or 0x hexadecimal |
| `--bits N` | 508 | bits compared after start-up, at least 16 |
| `--points N` | 64 | grid points a UI |
| `--eye-csv PATH` | | folded traces as `lane_measure` writes them |
| `--bathtub-csv PATH` | | rows of `phase_ui,log10_ber_estimate` |
| `--wave PATH` | | far-end waveform, wrdata pairs layout with the vector `far_end` |

The start-up is the longest pulse record in UI plus 4 bits, so every compared
bit sees the whole channel memory. The figures are defined below.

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

The stretch row `blocks.model_eye_height_two_aggressors_mv` is to be the
`eye_height_mv` of a run with `--aggressors 2`, which also prints
`aggressors = 2`. The eye height is taken at the slicer phase recovered from
the far end with both aggressors, and it goes negative rather than failing
when they close the eye there, as long as the alignment holds (at most 25 %
errors).

The exit status is 0 on success, 1 on a missing or malformed input or a
figure that failed, and 2 on a usage error. A lane run at the centre-and-edge
preset is modelled by, for example:

```
lane_model --pulse m1=m1.dat --pulse mh=mh.dat --pulse zero=zero.dat \
           --pulse ph=ph.dat --pulse p1=p1.dat --pulse m1@9=m1_9.dat --pulse ph@11=ph_11.dat \
           --pulse-trim 8 --edges edges.txt --termination termination.txt \
           --aggressor aggressor.dat \
           --tap m1=1,9 --tap mh=0,15 --tap zero=0,15 --tap ph=1,11 --tap p1=1,15 \
           --dcc-i 31 --dcc-q 33 --trim 8
```

## 7 Tests

CTest runs the tests below, each ending with a line `N passed, M failed`.

| Test | Checks |
|---|---|
| `model_signal_path` | step of an ideal channel, a lone one reproducing its pulse (scaled, negated and at its own magnitude), trim scaling, main and half-UI post tap at centre and edges against superposition, DCC slope moving the odd edge and giving the balanced code, spacing worst picks in both orders and at 45% duty, aggressor crosstalk at two offsets, Gaussian tails to Q(40), noise and jitter on known margins, a weak bit first and last, a trapezoid bathtub, and the garbled and missing inputs of `tests/cases/model/` |
| `model_tool` | eye height 2A/3, height margin A/3 and width 5/6 UI of a triangle channel with a one-UI post tap at -1/3, the slicer phase within 1/6 UI before the peak and the margins that follow from it, the printed assumptions and flags, spacing of one adjacent pair, eyes with one and two aggressors, a flat crosstalk of 15 mV from each aggressor taking 30 mV and 60 mV off the eye, and failures with nothing printed |

## 8 Calibration plant

The logic bench closes both calibration loops of the Verilated logic around
a plant of its own (`plant.hpp`), stepped once a logic clock. Its values are
nominal and are not yet taken from block simulations. The equations are
listed below.

| Quantity | Equation | Nominal values |
|---|---|---|
| Pad termination | R = R0 (1 + spread) / (1 + s code) | R0 = 60 ohm, s = 2.5 % |
| Replica input | (10 R - 500 ohm) I, filtered with tau | I = 0.5 mA, tau = 5 ns |
| Duty | D = D_in + d (code - 12) | D_in = 45 %, d = 0.3125 % a code |
| Sensor input | V (1 - 2 D), filtered with tau | V = 0.4 V, tau = 40 ns |
| Comparator | sign of (+/- input + offset) at the rising strobe | offset per case, or stuck |

The duty DAC of the clock buffers spans 0.28 to 0.44 % a code over the
corners (`clock_buffer_tb`), so the nominal slope is a stand-in until the
plant is fed from the blocks bench.
