# Lane measurement routines

## 1 Design

The routines turn ngspice waveforms of the lane into its figures: bits
compared, bit errors, eye height and width, edge timing, energy per bit, the
spacing and skew of the clock phases, the setup and hold of every handover,
the levels of chosen nodes and the cost of a run. They are a static C++17
library, `measure`, in namespace `measure`, with no global state and no
third-party dependency, so the bit-by-bit link model can call the same code on
its own waveforms. Every routine throws `measure::Error` when its input is
missing, malformed or too short, and never returns a figure it could not
compute. Two command-line tools wrap them for the benches: `lane_measure` for
the far-end bits, the eye and the energy, and `lane_figures` for the timing
and level figures. `lane_figures` also writes the link model's edge table,
pulse responses and aggressor coupling from short block runs, through the
model's own writers and readers (library `link_model`). A third tool,
`prbs_bits`, prints the sent bits, and `calibration_figures` serves the block
benches of the termination replica, the duty sensors and the comparator.
`pad_figures` reads the return loss and the pad node from AC sweeps of the
tap array.

The library is split into the headers below.

| Header | Main entry points |
|---|---|
| `waveform.hpp` | `struct Waveform { time, value }`, `value_at(wave, t)`, `difference(p, n)`, `check_waveform(wave, label)` |
| `wrdata.hpp` | `read_wrdata(path, Layout, names) -> VectorTable`, `parse_wrdata(istream, source, Layout, names)`, `VectorTable::find(name)` |
| `prbs.hpp` | `prbs7(seed, count) -> std::vector<int>` |
| `edges.hpp` | `find_edges(signal, threshold, hysteresis) -> Edges`, `find_edges(p, n, hysteresis)`, `edges_between(edges, begin, end)`, `fit_clock(edges, ui, start_time) -> ClockFit`, `write_edge_csv(ostream, edges)`, `read_edge_csv(path) -> Edges` |
| `slicer.hpp` | `slice(wave, ui, start_time, phase, threshold)`, `compare_bits(wave, sent, SliceOptions) -> SliceResult` |
| `eye.hpp` | `measure_eye(wave, sent, SliceOptions, EyeOptions) -> Eye` (the edge-recovered slicer), `opening_at(...)`, `write_eye_csv(ostream, wave, sent, eye, SliceOptions)` |
| `energy.hpp` | `make_rail(current, volts) -> Rail`, `rail_energy(rail, begin, end)`, `energy_per_bit(rails, begin, bits, ui)` |
| `timing.hpp` | `paired_gaps(first, second, nominal, window)`, `spacing(...) -> Spread`, `quadrature_skew(first, second, period, window)`, `handover_window(data, capture, window) -> Handover`, `latch_margin(changes, closing, opening, window)`, `data_lead(data, select, period, window)` |
| `levels.hpp` | `minimum_at(wave, times)`, `run_ratio_db(wave, Run)`, `deemphasis_db(wave, runs, Statistic)`, `largest_difference(pairs, begin, end) -> Extreme` |
| `runlog.hpp` | `read_run_times(path) -> RunTimes`, `parse_run_times(istream, source)`, `cpu_seconds_per_bit(times, bits)` |
| `printout.hpp` | `read_figure(path, name)`, `parse_figure(istream, source, name)`, `read_device_values(path, parameter)`, `parse_device_values(istream, source, parameter)`, `pick(values, Pick)` |
| `ghost.hpp` | `ghost_current(collector, taps) -> Ghost` |
| `launch.hpp` | `bit_starts(crossings, pattern, ui, window) -> BitStarts`, `launch_edge(pad, window)`, `record_from(wave, window, launch)` |
| `reflection.hpp` | `read_ac_wrdata(path) -> AcTable`, `parse_ac_wrdata(istream, source)`, `reflection(plus, minus, drive)`, `differential_port(frequency, plus, minus, drive, reference, top) -> PortReading` |
| `calibration.hpp` | `comparator_decisions(...)`, `trip_point(decisions, begin, end)`, `triangle_trips(...) -> Triangle`, `duty_percent(crossings, begin, end)`, `mean_value(wave, begin, end)`, `fit_line(x, y) -> Line`, `search_code(difference, threshold)`, `nearest(values, target)` |

## 2 Conventions

Times are in seconds, voltages in volts and currents in amperes inside the
library. Phases and widths are in UI. The tool converts to mV and pJ on output.

Sample k of a waveform is taken at `start_time + (k + phase) * ui`. Sent bit i
is compared with sample i + latency, where the latency is a whole number of UI
found by the slicer. Sent bit 0 (tree input d0, `ser_data[0]`) is the first
bit on the line, and the first `startup_bits` sent bits are never compared.

The PRBS7 generator is a Fibonacci register on x^7 + x^6 + 1. Its seven
stages are bits 6 to 0 of the seed. Each step forms bit 6 XOR bit 5, shifts
the state left by one, places the new bit in bit 0 and emits that new bit.
Seed 0x7F therefore begins `00000010000011`, and the stream obeys
b[n] = b[n-6] XOR b[n-7]. Seeds must be 1 to 127.

ngspice reports the current of a voltage source as flowing into its positive
terminal, so a supply that delivers power reads negative. The power drawn
from a rail is taken as -v(t) i(t), and a source that absorbs power gives a
negative energy rather than being folded to a magnitude.

An edge list holds the threshold crossings of one kind in ascending time.
The edge file has the header `edge,time_s` and one row per edge, `rising,T`
or `falling,T`, each kind in ascending time. Any other label, a missing
header, a time that is not a number or a time that goes back fails the
reader.

Two wrdata layouts are read. The default is pairs (`time value time value`,
one pair per vector, all from one plot). With `set wr_singlescale` the file has
one time column followed by the values. A header line (`set wr_vecnames`)
names the vectors and fixes the layout. Without a header the caller must name
the vectors in column order. Time must not decrease. Repeated time stamps are
accepted, because wrdata prints time with nine significant digits.

## 3 Figures

### 3.1 Bits, eye and energy

The slicer is edge-recovered, and the transistor waveforms and the link model
use it alike. Its clock runs at exactly 1/UI, with its phase fitted to the
threshold crossings of the signal after the start-up bits (their circular
mean). The bits are sampled half a UI after that phase, and the errors, the
eye height and the margins are all taken at that one slicer phase. The phase
is never chosen from the bits it judges, so a narrow eye whose open region
lies away from the slicer phase counts its errors. The figures of
`lane_measure` are defined as follows.

| Figure | Unit | Definition |
|---|---|---|
| `bits_compared` | bits | sent bits after start-up whose sample lies inside the waveform, or exactly `bits` when asked |
| `bit_errors` | bits | compared bits, sampled at the slicer phase and sliced against `threshold`, that differ from the sent bit |
| `latency_ui` | UI | alignment with the lowest error fraction from `min_latency` to `max_latency`, at the slicer phase |
| `slicer_phase_ui` | UI | slicer phase, 0 to 1, half a UI after the mean crossing |
| `eye_height_mv` | mV | lowest sampled one minus highest sampled zero at the slicer phase, over the eye bits, ISI included, negative when they overlap |
| `eye_width_ui` | UI | width of the open region that holds the slicer phase, 0 when the eye is closed there |
| `margin_height_mv` | mV | smaller of lowest one less threshold and threshold less highest zero at the slicer phase, negative when a bit is on the wrong side |
| `margin_early_ui`, `margin_late_ui` | UI | slicer phase less the start of the open region, and its end less the slicer phase, negative when the phase lies outside it |
| `edge_phase_ui` | UI | circular mean of the edge phases after start-up (the recovered clock) |
| `edge_spread_ui` | UI | latest minus earliest edge phase about that mean |
| `energy_pj_per_bit` | pJ/bit | -v i integrated over every rail and a window of whole bits, divided by the bits |

An alignment is accepted only when its error fraction is at most 0.25, when no
other latency matches equally well, and when at least 16 bits are compared.
Otherwise the slicer fails. It also fails when fewer bits than asked can be
compared.

The open region is found by scanning the opening over one UI centred on the
slicer phase, in steps of 1/256 UI, and its ends are interpolated between
steps. A region is open where every one is above and every zero below the
threshold. The eye bits are the compared bits whose whole scan lies inside
the waveform. When the eye is closed at the slicer phase, the margins are
taken to the open region nearest the phase (the earlier one on a tie), so one
of them is negative, and when no phase of the UI is open both are -0.5 UI.

### 3.2 Timing and levels

The figures of `lane_figures` are defined below, where STEM is the name given
by `--name` and GROUP a handover group. Each timing figure is taken over the
measured edges inside the window (after, before], while the reference edges
(the first list of a gap, the capture and latch clocks, the data of a lead)
are taken over the whole record.

| Figure | Unit | Definition |
|---|---|---|
| `STEM_min_ps`, `STEM_max_ps` (spacing) | ps | smallest and largest signed gap of every `--gap`, from each second-list edge back to its own first-list edge, the one nearest to it less the nominal spacing |
| `STEM_ps` (skew) | ps | mean gap of second after first, paired as for spacing about a quarter period, less a quarter period |
| `GROUP_setup_ps`, `GROUP_hold_ps` | ps | smallest time from a data edge to the next capture edge (setup), and from a capture edge to the next data edge (hold), over the handovers of the group |
| `STEM_setup_min_ps`, `STEM_hold_min_ps` | ps | smallest setup and hold over every group |
| `STEM_ps` (margin) | ps | smallest distance from a stream change to the nearer end of its latch's opaque interval (closing edge to next opening edge), negative for a change in the transparent interval |
| `STEM_min_v` | V | smallest interpolated value of a vector at the edges given |
| `STEM_min_ps` (lead) | ps | smallest lead, the selecting edge time less the time of the data edge nearest to it within half a clock period |
| `STEM_db` | dB | 20 log10 of the level at the transition of a run over its settled level, worst (smallest) or mean over the runs |
| `STEM_LABEL_max_v` | V | largest positive minus negative of pair LABEL over the window |
| `STEM_max_v`, `STEM_max_pair` | V, pair | largest of those, and the number of its pair counted from 1 in the order given |
| `STEM_seconds_per_bit` | s/bit | user plus system CPU time of the ngspice process, from the `Process CPU time (seconds)` line of its log, over the simulated bit times |
| `STEM_TAP_COLUMN_ua`, `STEM_TAP_COLUMN_pct` | uA, % | current that column e or o of tap cell `xc_TAP` steers to the pads, the magnitude of its output pair's collector current difference, and that current over the tap's full scale |
| `STEM_pct`, `STEM_worst` | %, column | largest of those shares, and the number of its column counted from 1, taps in the order given and e before o |
| `STEM`, `STEM_from` (worst) | as read, figure | lowest or highest of the named figures, and the number of the figure that holds it counted from 1 in the order given, the first of equal values |

A spacing gap is signed, so a crossing out of order reads as a negative or
wrong-sized gap and is never left out. Two second-list edges that pair with
one first-list edge, or a first-list edge skipped between two pairs, fail the
figure. A selecting edge with no data edge within half a clock period saw no
transition and gives no lead, so a column 5 ps late reads -5 ps, not +195 ps.
A lead longer than half a clock period reads as late data on the previous
selecting edge. The latch margin is 0 for a change on the closing edge.

A measured edge whose reference edge lies off the record (before the first or
after the last reference edge) is left out when it is within 1.5 mean
reference intervals of those ends, and fails the figure otherwise. A
reference clock that stops part way therefore fails the figure rather than
passing it on the edges before the stop. A figure with no measured edge
fails.

The de-emphasis fails when a settled level is zero or of the other sign than
the transition level, or when a run's settled point does not come after its
transition.

The ghost current reads the lines `@DEVICE[ic] = NUMBER` that ngspice's
`print @DEVICE[ic]` writes, the device path holding `xc_TAP` followed by
`xqep`, `xqen`, `xqop` or `xqon`. Each of the four devices of every tap must be
found exactly once. A line that begins with `@` and names `[ic]` but has any
other form, a value that is not a number and a device printed twice fail the
figure. The worst pick reads figure lines `NAME = NUMBER`, as `lane_figures`
prints them and as an ngspice `echo` writes them into a log. The name must
stand on exactly one line of its file, and the rest of that line must be one
finite number.

The run cost is taken from the log of the run. The lane bench waits for
ngspice with `os.wait4` and appends the CPU time that the kernel reports for
the process, user plus system, as one line after the ngspice output:

```
Process CPU time (seconds) = 1234.567
```

The line must appear exactly once, after the last `rusage all` printout, and
hold one positive number. A log without it fails, and so does a log that holds
it twice, even with equal values, because a second line means two runs wrote to
one log and neither can be matched to the printout. The printout must still be
present, since it shows that ngspice finished its analyses. Its last
`Total analysis time (seconds)` and `Transient analysis time` lines must be
numbers that are not negative, and the total must not be zero. These two
times are elapsed wall-clock time in ngspice 45, not CPU time, so they are read
only as a check and never enter the figure. The simulated bit times are the
transient stop time over the UI and must be positive.

### 3.3 Calibration blocks

The figures of `calibration_figures` are defined below, where STEM is the
name given by `--name`, NAME a triangle or swap pair and CODE a code.

| Figure | Unit | Definition |
|---|---|---|
| `STEM_NAME_rising_mv`, `STEM_NAME_falling_mv` | mV | input, plus less minus, midway between the two strobes either side of the one flip of the decision on the way up and on the way down |
| `STEM_NAME_mv` | mV | mean of those two, which removes the input's lag |
| `STEM_NAME_hysteresis_mv` | mV | rising less falling trip |
| `STEM_NAME_offset_mv` | mV | half the swapped trip less the straight trip, the comparator's own offset |
| `STEM_NAME_after_swap_mv` | mV | mean of the straight and swapped trips, what the two half-searches leave |
| `STEM_decision_ps` | ps | longest time from the clock's rising threshold crossing to the winning latch side's last rise, over the strobes at least `--overdrive` from their trip |
| `STEM_duty_pct_codeCODE` | % | mean high share of the whole clock periods after `--after` |
| `STEM_mv_codeCODE` | mV | time average of the sensor's output pair over the same window |
| `STEM_slope_mv_per_pct`, `STEM_residual_mv`, `STEM_residual_pct` | mV/%, mV, % | least-squares line of output against duty, its value at 50 %, and that value over the slope |
| `STEM_diff_mv_codeCODE` | mV | replica less reference voltage at each trim code |
| `STEM_code` | code | successive approximation from the MSB, a bit kept while the difference is above 0 V |
| `STEM_term_ohm`, `STEM_term_error_pct` | ohm, % | termination at that code, its voltage step over `--step-current`, and its error against `--target` |
| `STEM_code_nearest`, `STEM_term_error_nearest_pct` | code, % | code whose termination is nearest the target, and its error |

A strobe is the clock's rising crossing of `--clock-threshold` up to the next
falling one. The side above `--logic-threshold` a thousandth of the pulse
before its fall is the decision, and a strobe with both or neither side high
fails. A segment whose input turns back, whose decision never flips or flips
twice, or that holds fewer than two strobes fails. A duty period with no
falling crossing or two of them fails, and so does a sensor whose output
falls as the duty rises. The replica sweeps must hold each code from 0 up,
one point each, in a power of two.

### 3.4 Model inputs

The commands `edge-table`, `pulse` and `aggressor` of `lane_figures` write
inputs of the link model in the formats of its README (Link model signal
path, section 3) and print the figures below, where STEM is the name given by
`--name` and TAP a tap. The blocks and lane benches call `edge-table`. They
make the pulses and the aggressor record with `model_inputs` from the spacing
runs instead (Link model signal path, section 3), so `pulse` and `aggressor`
are run by their tests only.

| Figure | Unit | Definition |
|---|---|---|
| `STEM_TAP_even_ps`, `STEM_TAP_odd_ps` | ps | edges of the tap that start line bit 0 and line bit 1, in the time of the run |
| `STEM_launch_ps` | ps | launch edge in the time of the run, measured (`pulse`) or given (`aggressor`) |
| `STEM_peak_mv` | mV | largest excursion of the record from its first sample, with its sign, the first of equal ones |
| `STEM_settled_pct` | % | last sample less the first, over that peak, as a magnitude |
| `STEM_record_ps` | ps | end of the record after the launch edge |

A tap's own edges are the crossings of a spacing run (every tap in use at its
preset sign) with the run in which only that tap's sign is flipped, because
their difference is twice that tap's contribution at the pad. The data
pattern is given bit 0 first and is taken as held before the run. Crossing n
inside the window (after, before] belongs to transition n of the pattern, and
the window must hold exactly as many crossings as the pattern has transitions.
A transition into bit k gives an even edge t - k UI when k is even, and an
odd edge t - (k - 1) UI when k is odd. Transitions of one parity are
averaged, and the pattern must have at least one of each (`0011100` has one
into bit 2 and one into bit 5). Each row carries the DCC code of the tap's
clock pair (I for m1, zero and p1, Q for mh and ph).

The launch edge of a tap is found on the run in which that tap alone sends a
lone one after zeros. Inside the window its differential pad voltage must
rise through 0 V once and then fall once, and the rise is the launch edge, so
a swapped pad pair fails. The record is the far-end vector from the window's
start to its end, both interpolated, with time 0 at the launch edge. Its first
sample is the zeros level, so the window must start where the far end has
settled after the run's start-up. The record fails when it ends before the
launch edge, when its first sample comes after it, when its last sample lies
more than 1 % of the peak from the zeros level, and, for `pulse`, when the
peak is negative (a swapped far-end pair). The aggressor's launch edge is
given on the command line (`--launch`), or found on the aggressor's own pads
(`--pad`) as for a tap.

Every table and record is checked by the model's reader before it is written.
Files are written beside their target and renamed, so a command that fails
leaves no file and an appended table is left as it was.

### 3.5 Pad node

The figures of `pad_figures` are defined below, where STEM is the name given
by `--name` and LABEL the label of a `--run`. The port drives the pads from
a differential source of `--drive` volts behind `--reference` ohm, half on
each side, so the reflection is S11dd = 2 (plus - minus) / drive - 1 and the
differential impedance of the pads is reference (1 + S11dd) / (1 - S11dd).

| Figure | Unit | Definition |
|---|---|---|
| `STEM_LABEL_return_loss_db`, `STEM_LABEL_return_loss_hz` | dB, Hz | lowest -20 log10 abs(S11dd) over the sweep up to `--top`, and its frequency |
| `STEM_LABEL_pad_ff` | fF | 2 Im(Y) / (2 pi top) of the differential admittance Y at `--top`, the capacitance of each pad |
| `STEM_LABEL_ohm` | ohm | 1 / Re(Y) at the lowest frequency |
| `STEM_return_loss_db`, `STEM_return_loss_worst` | dB, run | lowest of the runs, and the number of its run counted from 1 in the order given, the first of equal values |
| `STEM_pad_ff`, `STEM_pad_worst` | fF, run | largest of the runs, and its run as above |

The AC file is wrdata with `set wr_singlescale` and `set wr_vecnames`: a
header `frequency NAME NAME ...` that names every vector twice, for its real
and imaginary columns, then one row a frequency. A header of another form,
a row with a missing or extra column or a word that is not a number, a
frequency that does not rise and a missing vector fail. So do a reflection
above 1 in magnitude, which a passive port cannot give and which the pads
swapped or a wrong drive produce, open or shorted pads, and a sweep with no
point at `--top`.

## 4 Command-line tools

### 4.1 lane_measure

`lane_measure` reads one or more wrdata files and prints one figure a line as
`name = number`. It prints nothing on stdout unless every requested figure
was computed. The options are listed below.

| Option | Default | Meaning |
|---|---|---|
| `--file PATH` | | wrdata file, may be repeated |
| `--names A,B,...` | header | vector names in column order, for the `--file` before it |
| `--layout auto\|pairs\|single` | auto | layout of the `--file` before it |
| `--signal NAME` | | vector sliced, or the positive side of a pair |
| `--minus NAME` | | negative side, subtracted from `--signal` |
| `--sent PATH` | | sent bits as 0 and 1 characters, bit 0 first, written together or separated by spaces or commas, `#` starts a comment |
| `--ui S` | 100e-12 | unit interval |
| `--start S` | 0 | time of the first UI boundary |
| `--startup N` | 0 | leading sent bits not compared |
| `--bits N` | 0 (all) | bits to compare |
| `--min-latency N`, `--max-latency N` | 0, 64 | alignment window in UI |
| `--threshold V` | 0 | slicing and edge threshold |
| `--hysteresis V` | 0 | edge hysteresis of the clock fit |
| `--step UI` | 1/256 | eye scan step |
| `--edges` | off | print the edge figures |
| `--eye-csv PATH` | | folded traces about the slicer phase, rows of `bit,sent,offset_ui,value_v` from -1 to +1 UI |
| `--edge-csv PATH` | | edge list, rows of `edge,time_s` |
| `--supply NAME=VOLTS`, `--supply NAME=VECTOR` | | supply current and its rail voltage, may be repeated |
| `--energy-start S` | start + start-up bits | start of the energy window |
| `--energy-bits N` | all whole bits | length of the energy window |

`--sent` prints `bits_compared`, `bit_errors`, `latency_ui`,
`slicer_phase_ui`, `eye_height_mv`, `eye_width_ui`, `margin_height_mv`,
`margin_early_ui` and `margin_late_ui`. There is no option for a fixed or
searched sampling phase. `--edges` prints `edges_rising`, `edges_falling`,
`edge_phase_ui` and `edge_spread_ui`, and a `--supply` prints
`energy_pj_per_bit` and `energy_bits`.

The exit status is 0 on success, 1 on a missing or malformed file, a missing
vector, a failed alignment, too few bits or a window outside the data, and 2
on a usage error. For example, the far-end eye of a lane run is measured by:

```
lane_measure --file lane.txt --signal 'v(rxp)' --minus 'v(rxn)' \
             --sent sent.txt --startup 150 --supply 'i(vvcc)=v(vcc)'
```

`--edge-csv` writes the edge file of section 2 with the edges of `--signal`
after the start-up bits.

### 4.2 lane_figures

`lane_figures COMMAND` computes one figure of section 3.2 from one or more
wrdata files and prints it as `name = number` lines, nothing on stdout unless
every line was computed. Edge lists are named once with `--edges` or
`--edge-csv` and then used as `LABEL+` (rising edges), `LABEL-` (falling
edges) or `LABEL` (both, in time order). The edges of a vector pair are the
crossings of positive minus negative through 0 V. The commands are listed
below, each with its repeatable item.

| Command | Item, may be repeated | Other options | Default stem |
|---|---|---|---|
| `spacing` | `--gap FIRST:SECOND` | `--nominal S` | `spacing` |
| `skew` | `--gap FIRST:SECOND`, once | `--period S` | `skew` |
| `handover` | `--handover GROUP=DATA@CAPTURE` | | `handover` |
| `margin` | `--latch STREAM@CLOSING,OPENING` | | `latch_margin` |
| `minimum` | `--at VECTOR@EDGES` | | `minimum` |
| `lead` | `--lead DATA@SELECT` | `--period S` | `data_lead` |
| `deemphasis` | `--run TRANSITION,SETTLED` (s) or `--bit-run BIT,BIT` | `--signal`, `--minus`, `--start`, `--ui`, `--phase`, `--statistic`, `--peak-window` | `deemphasis` |
| `difference` | `--pair LABEL=POSITIVE,NEGATIVE` | `--after`, `--before` | `difference` |
| `cpu` | | `--log PATH`, `--bits N` or `--stop S` with `--ui S` | `cpu` |
| `ghost` | `--tap LABEL=AMPS` | `--log PATH` | `ghost` |
| `worst` | `--figure NAME=PATH` | `--pick lowest\|highest` | `worst` |
| `edge-table` | `--edges TAP=BASE,FLIPPED` | `--pattern`, `--dcc-i`, `--dcc-q`, `--ui`, `--output` or `--append` | `edge_table` |
| `pulse` | | `--signal`, `--minus`, `--pad`, `--output` | `pulse` |
| `aggressor` | | `--signal`, `--minus`, `--launch` or `--pad`, `--output` | `aggressor` |

The options are listed below. An option that does not apply to the command
is a usage error.

| Option | Default | Meaning |
|---|---|---|
| `--file PATH`, `--names`, `--layout` | | wrdata file as for `lane_measure`, needed by every command but `cpu` |
| `--edges LABEL=P,N`, `--edges LABEL=V` | | edge list of a vector pair, or of one vector against `--threshold` |
| `--edge-csv LABEL=PATH` | | edge list read from an edge file |
| `--threshold V`, `--hysteresis V` | 0, 0 | threshold of single vectors, and edge hysteresis (of the pads too) |
| `--after S`, `--before S` | whole record | window of the measured edges, of `difference`, and of the records of `pulse` and `aggressor` |
| `--name STEM` | per command | stem of the figure names, letters, digits and `_` |
| `--nominal S` | | nominal gap of `spacing` |
| `--period S` | | clock period of `skew` and `lead` |
| `--signal NAME`, `--minus NAME` | | far-end vector of `deemphasis`, `pulse` and `aggressor`, less the negative side |
| `--start S`, `--ui S`, `--phase UI` | 0, 100e-12, 0.5 | bit k of `--bit-run` is taken at start + (k + phase) ui; `--ui` is also the UI of `edge-table` |
| `--pattern BITS` | | data bits of the spacing run, bit 0 first, as 0 and 1 characters |
| `--dcc-i N`, `--dcc-q N` | | DCC codes of the spacing run, 0 to 63, written in the rows of I and Q taps |
| `--output PATH`, `--append PATH` | | new file, or an edge table that the new rows are added to |
| `--pad P,N`, `--pad V` | | pad pair, or one differential vector, whose rise through 0 V is the launch edge of `pulse` and `aggressor` |
| `--launch S` | | launch edge of `aggressor` in the time of the run |
| `--statistic mean\|worst` | worst | statistic of `deemphasis` over the runs |
| `--peak-window S` | 0 | `deemphasis` takes the largest excursion of the settled level's sign from the transition over S, not the sample at the transition |
| `--log PATH` | | ngspice log of `cpu`, with the process CPU time line after the printout, or of `ghost`, with the collector currents |
| `--tap LABEL=AMPS` | | tap cell `xc_LABEL` of `ghost` and its full-scale current |
| `--figure NAME=PATH`, `--pick lowest\|highest` | | figure of `worst` and the file that holds it, and which end is printed |
| `--bits N`, `--stop S` | | simulated bit times, or the transient stop time over `--ui` |

The exit status is as for `lane_measure`: 0 on success, 1 on a missing or
malformed file, a missing vector or a figure that failed, and 2 on a usage
error, an undefined edge label included. The figures of the lane report are
computed by calls such as these:

```
lane_figures spacing --file lane.dat --after 6.5e-9 --name tap_spacing \
    --edges 'ki=v(x_tx.ki_p),v(x_tx.ki_n)' --edges 'kq=v(x_tx.kq_p),v(x_tx.kq_n)' \
    --gap ki+:kq+ --gap kq+:ki- --gap ki-:kq- --gap kq-:ki+ --nominal 50e-12
lane_figures skew --file lane.dat --after 6.5e-9 --name i_to_q_skew \
    --edges 'ki=v(x_tx.ki_p),v(x_tx.ki_n)' --edges 'kq=v(x_tx.kq_p),v(x_tx.kq_n)' \
    --gap ki+:kq+ --period 200e-12
lane_figures handover --file lane.dat --after 6.5e-9 \
    --edges 'r0=v(x_tx.r0_p),v(x_tx.r0_n)' --edges 'd1i=v(x_tx.d1i_p),v(x_tx.d1i_n)' \
    --handover retimer=r0@d1i-
lane_figures margin --file lane.dat --after 6.5e-9 --name first_latch_margin \
    --edges 'e=v(x_tx.e_p),v(x_tx.e_n)' --edges 'kq=v(x_tx.kq_p),v(x_tx.kq_n)' \
    --latch e@kq-,kq+
lane_figures minimum --file lane.dat --after 6.5e-9 --name dac_drain \
    --edges 'ki=v(x_tx.ki_p),v(x_tx.ki_n)' --at 'v(x_tx.xtaps.tail_0)@ki'
lane_figures lead --file lane.dat --after 6.5e-9 --name data_lead \
    --edges 'ye=v(x_tx.xtaps.yep_0),v(x_tx.xtaps.yen_0)' \
    --edges 'ki=v(x_tx.ki_p),v(x_tx.ki_n)' --lead ye@ki+ --period 200e-12
lane_figures deemphasis --file far.dat --signal 'v(rx_p)' --minus 'v(rx_n)' \
    --start 2e-9 --bit-run 40,52 --bit-run 90,101 --name deemphasis_range
lane_figures difference --file vce.dat --name vce \
    --pair 'q1=v(x1.c),v(x1.e)' --pair 'q2=v(x2.c),v(x2.e)'
lane_figures cpu --log lane.log --stop 5.3e-08 --ui 1e-10
lane_figures ghost --log pad_one.log --name ghost_current \
    --tap m1=1e-3 --tap mh=1e-3 --tap 0=10e-3 --tap ph=6e-3 --tap p1=2e-3
lane_figures worst --pick lowest --name return_loss_db \
    --figure return_loss_db_one=pad_one.log --figure return_loss_db_zero=pad_zero.log
lane_figures edge-table --file cae_base.dat --after 0.35e-9 --pattern 0011100 \
    --file cae_m1.dat --edges m1=vd_cae_base,vd_cae_m1 \
    --file cae_zero.dat --edges zero=vd_cae_base,vd_cae_zero \
    --dcc-i 31 --dcc-q 33 --output edges.txt
lane_figures pulse --file lone_zero.dat --after 0.5e-9 --name pulse_zero \
    --signal 'v(rx_p)' --minus 'v(rx_n)' --pad 'v(pad_p),v(pad_n)' --output zero.dat
lane_figures aggressor --file lone_aggressor.dat --after 0.5e-9 --launch 1.0e-9 \
    --signal 'v(rx_p)' --minus 'v(rx_n)' --output aggressor.dat
```

### 4.3 prbs_bits

`prbs_bits SEED COUNT` prints COUNT bits of PRBS7 from SEED on one line,
separated by spaces. SEED is decimal, or hexadecimal after `0x`, from 1 to
127, and COUNT is a decimal count of at least 1. Any other argument, trailing
characters included, exits 1 with no output, and a wrong number of arguments
exits 2.

### 4.4 calibration_figures

`calibration_figures COMMAND` prints the figures of section 3.3, as
`lane_figures` does and with its exit status. Every wrdata file is read with
its header. The commands and their options are listed below.

| Command | Options |
|---|---|
| `comparator` | `--file`, `--clock`, `--set`, `--reset`, `--plus`, `--minus` (vectors), `--clock-threshold V`, `--logic-threshold V`, `--overdrive V` (default 1 mV), `--triangle NAME=BEGIN,PEAK,END` (repeated), `--swap NAME=STRAIGHT,SWAPPED` (repeated) |
| `sensor` | `--run CODE=PATH` (repeated), `--clock-p`, `--clock-n`, `--out-p`, `--out-n` (vectors), `--after S` |
| `replica` | `--file PATH`, `--step-file PATH` (two DC sweeps over the code), `--replica`, `--reference`, `--termination` (vectors), `--step-current A`, `--target OHM` |

### 4.5 pad_figures

`pad_figures --run LABEL=PATH ...` prints the figures of section 3.4, as
`lane_figures` does and with its exit status. The other options are
`--plus` and `--minus` (vectors, `v(pad_p)` and `v(pad_n)` by default),
`--drive` (1 V), `--reference` (100 ohm), `--top` (5e9 Hz) and `--name`
(`pad`).

## 5 Build and tests

The library, the tool and the tests are built and run from the top of the
project by:

```
cmake -S . -B build/cpp -DCMAKE_BUILD_TYPE=Release
cmake --build build/cpp -j 2
ctest --test-dir build/cpp --output-on-failure
```

CTest runs the tests below. The C++ runners and the report test end with a
line `N passed, M failed`, and every tool test runs each case in an empty
folder of its own, so no output of an earlier run can pass it.

| Test | Checks |
|---|---|
| `measure_routines` | every routine of section 3.1 on synthetic piecewise-linear NRZ with uneven time steps and known answers (PRBS7 bits and period, edge times, an open eye narrowed by notches at its recovered slicer phase with boundaries 0.3 and 0.7 UI into the record, a narrow eye off the slicer phase that must count its five errors, offset and post-cursor eyes, an eye closed by one bit, errors at the first and last compared bits, the worst one and zero first and last, energy of known currents), and the malformed files in `tests/cases/measure/` |
| `measure_figures` | every routine of section 3.2 on edge lists and waveforms with known answers, unequal values in both orders wherever a worst is picked, out-of-order and late edges, stopped clocks, the edge files and run logs of `tests/cases/measure/` (printout and process CPU time line good, missing, garbled, zero and repeated), figure and device lines good, missing, garbled and repeated, and ghost currents with a device missing or found twice |
| `measure_tool` | `lane_measure` figures and failures on synthetic wrdata files, the slicer phase against the edge phase, errors of a narrow eye off the slicer phase, `--start`, `--energy-start` and the labels and times of the edge file |
| `figures_tool` | every `lane_figures` command on one synthetic lane or on written logs and figure files, its windows, names and failures |
| `model_inputs_tool` | launch edges, bit starts and records on known edges and waveforms (either tap sign, averaged transitions, a window, swapped pads, two lone ones), edge tables of three taps at two code pairs read back and interpolated by the model, a table appended twice, pulses with tails of 0.8 and 1.2 % of the peak, records cut short, swapped pairs, an aggressor doublet timed as given and from its pads, and missing, garbled and misused inputs, none of which leaves a file |
| `prbs_tool` | `prbs_bits` bits and garbled arguments |
| `calibration_figures` | decisions, trips, hysteresis and the slowest strobe of synthetic comparator strobes with known trips of either sign, the slowest strobe first and last, duty of 45 and 55 % clocks, averages and line fits, the replica search with and without a threshold and clipped at both ends, the nearest value in both orders, and strobes, segments, periods, fits and searches that must fail |
| `lane_report` | the lane report on synthetic run folders, every figure it prints, and that a failed run leaves no eye and prints nothing |
| `pad_figures` | return loss, pad capacitance and resistance of synthetic pads (400 and 425 fF matched, 120 ohm, a 2 V drive, a lower top), the worst reflection first and last, the pads swapped, half the drive, open and shorted pads, no point at the top, unequal and empty vectors, the AC reader on good and garbled tables, and the tool with the larger node first and last, a missing, garbled or swapped file and usage errors |
| `lane_job` | `make lane` with a stand-in `signoff`, which must stop when the run failed or wrote no eye, even with an old eye on disk |
