# Lane measurement routines

## 1 Design

The routines turn ngspice waveforms of the lane into its figures: bits
compared, bit errors, eye height and width, edge timing and energy per bit.
They are a static C++17 library, `measure`, in namespace `measure`, with no
global state and no third-party dependency, so the bit-by-bit link model can
call the same code on its own waveforms. Every routine throws `measure::Error`
when its input is missing, malformed or too short, and never returns a figure
it could not compute. The command-line tool `lane_measure` wraps them for the
benches.

The library is split into the headers below.

| Header | Main entry points |
|---|---|
| `waveform.hpp` | `struct Waveform { time, value }`, `value_at(wave, t)`, `difference(p, n)`, `check_waveform(wave, label)` |
| `wrdata.hpp` | `read_wrdata(path, Layout, names) -> VectorTable`, `parse_wrdata(istream, source, Layout, names)`, `VectorTable::find(name)` |
| `prbs.hpp` | `prbs7(seed, count) -> std::vector<int>` |
| `edges.hpp` | `find_edges(signal, threshold, hysteresis) -> Edges`, `find_edges(p, n, hysteresis)`, `edges_between(edges, begin, end)`, `fit_clock(edges, ui, start_time) -> ClockFit` |
| `slicer.hpp` | `slice(wave, ui, start_time, phase, threshold)`, `compare_bits(wave, sent, SliceOptions) -> SliceResult`, `best_phase(wave, sent, SliceOptions)` |
| `eye.hpp` | `measure_eye(wave, sent, SliceOptions, EyeOptions) -> Eye`, `opening_at(...)`, `sampling_margins(eye, phase)`, `write_eye_csv(ostream, wave, sent, eye, SliceOptions)` |
| `energy.hpp` | `make_rail(current, volts) -> Rail`, `rail_energy(rail, begin, end)`, `energy_per_bit(rails, begin, bits, ui)` |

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

Two wrdata layouts are read. The default is pairs (`time value time value`,
one pair per vector, all from one plot). With `set wr_singlescale` the file has
one time column followed by the values. A header line (`set wr_vecnames`)
names the vectors and fixes the layout. Without a header the caller must name
the vectors in column order. Time must not decrease. Repeated time stamps are
accepted, because wrdata prints time with nine significant digits.

## 3 Figures

The figures are defined as follows.

| Figure | Unit | Definition |
|---|---|---|
| `bits_compared` | bits | sent bits after start-up whose sample lies inside the waveform, or exactly `bits` when asked |
| `bit_errors` | bits | compared bits sliced against `threshold` that differ from the sent bit, at the best alignment |
| `latency_ui` | UI | alignment with the lowest error fraction from `min_latency` to `max_latency` |
| `eye_height_mv` | mV | lowest sampled one minus highest sampled zero at the eye centre, over the compared bits, ISI included |
| `eye_width_ui` | UI | widest contiguous phase range over which every one is above and every zero below the threshold |
| `eye_phase_ui` | UI | centre of that range, the best sampling phase |
| `margin_early_ui`, `margin_late_ui` | UI | distance from the sampling phase to the start and end of that range |
| `edge_phase_ui` | UI | circular mean of the edge phases after start-up (the recovered clock) |
| `edge_spread_ui` | UI | latest minus earliest edge phase about that mean |
| `energy_pj_per_bit` | pJ/bit | -v i integrated over every rail and a window of whole bits, divided by the bits |

An alignment is accepted only when its error fraction is at most 0.25, when no
other latency matches equally well, and when at least 16 bits are compared.
Otherwise the slicer fails. It also fails when fewer bits than asked can be
compared.

The eye uses a clock at exactly 1/UI. Its phase is fitted to the threshold
crossings after start-up, and the bits are aligned half a UI from that phase.
The opening is then scanned over one UI centred there, in steps of 1/256 UI,
and the edges of the open range are interpolated between steps. An eye that
is closed at the threshold is sampled where the inner opening is largest, and
its width is 0.

## 4 Command-line tool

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
| `--phase best\|UI` | best | sampling phase of the bit count |
| `--min-latency N`, `--max-latency N` | 0, 64 | alignment window in UI |
| `--threshold V` | 0 | slicing and edge threshold |
| `--hysteresis V` | 0 | edge hysteresis of the clock fit |
| `--step UI` | 1/256 | eye scan step |
| `--margins` | off | print the sampling margins |
| `--edges` | off | print the edge figures |
| `--eye-csv PATH` | | folded traces, rows of `bit,sent,offset_ui,value_v` from -1 to +1 UI |
| `--edge-csv PATH` | | edge list, rows of `edge,time_s` |
| `--supply NAME=VOLTS`, `--supply NAME=VECTOR` | | supply current and its rail voltage, may be repeated |
| `--energy-start S` | start + start-up bits | start of the energy window |
| `--energy-bits N` | all whole bits | length of the energy window |

`--sent` prints `bits_compared`, `bit_errors`, `latency_ui`,
`sample_phase_ui`, `eye_height_mv`, `eye_width_ui` and `eye_phase_ui`.
`--margins` adds `margin_early_ui` and `margin_late_ui`, and `--edges` prints
`edges_rising`, `edges_falling`, `edge_phase_ui` and `edge_spread_ui`. A
`--supply` prints `energy_pj_per_bit` and `energy_bits`.

The exit status is 0 on success, 1 on a missing or malformed file, a missing
vector, a failed alignment, too few bits or a window outside the data, and 2
on a usage error. For example, the far-end eye of a lane run is measured by:

```
lane_measure --file lane.txt --signal 'v(rxp)' --minus 'v(rxn)' \
             --sent sent.txt --startup 150 --supply 'i(vvcc)=v(vcc)'
```

## 5 Build and tests

The library, the tool and the tests are built and run from the top of the
project by:

```
cmake -S . -B build/cpp -DCMAKE_BUILD_TYPE=Release
cmake --build build/cpp -j 2
ctest --test-dir build/cpp --output-on-failure
```

CTest runs two runners, each ending with a line `N passed, M failed`.
`measure_routines` checks every routine on synthetic piecewise-linear NRZ with
uneven time steps and known answers (PRBS7 bits and period, edge times, offset
and post-cursor eyes, errors at the first and last compared bits, the worst
one and zero first and last, energy of known currents), and on the malformed
files in `tests/cases/measure/`. `measure_tool` writes synthetic wrdata files
into the build tree and checks the tool's figures and its failures.
