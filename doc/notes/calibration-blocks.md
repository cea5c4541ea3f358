# Calibration blocks: term_replica, duty_sensor and comparator

The termination and duty-cycle loops each compare two static voltages with a
clocked comparator on vcc. The termination replica turns the trim code into a
voltage beside a bench resistor's, and each duty sensor turns a clock pair's
duty into a differential voltage. Every figure below is schematic, from
`signoff sim benches/blocks/calibration.toml BENCH --corner CORNER`, with the
bench named in each section.

## 1 term_replica

### 1.1 Design

The replica is the termination network of one pad at a tenth of the width,
fed from vcc, with 0.5 mA drawn from it by a mirror of the bench reference.
An equal mirror draws 0.5 mA from the 500 ohm bench resistor (`rext`), so
both nodes sit near vcc - 0.25 V. The trim bits come from the logic through
one level_up each, which drives the replica and the termination alike. A
higher code turns legs off and raises the resistance, so the replica node
falls below `rext` once the replica passes 500 ohm. The sizes are listed
below.

| Part | Size | Reason |
|---|---|---|
| Fixed leg | rppd 1 um by 2.01 um, 594 ohm | a tenth of the 10 um leg, 1 % longer to track |
| Bit 0 leg | five rppd 0.5 um by 3.73 um in series | ten times the 1 um leg, heads included |
| Bit 1 leg | five rppd 1 um by 3.73 um in series | ten times the 2 um leg |
| Bit 2 leg | two rppd 0.8 um by 3.73 um in series | ten times the 4 um leg |
| Bit 3 leg | rppd 0.8 um by 3.73 um | ten times the 8 um leg |
| Switches | sg13_hv_pmos, 1, 2, 4 and 8 fingers of 0.46 um by 0.4 um | fingers narrowed to track the 6 um ones |
| Mirrors | sg13_lv_nmos 10 um by 0.5 um, 2 fingers, m = 5, under an hv cascode on vdd | five copies of the bias diode, no bias current |

### 1.2 Results

term_replica_tb sweeps the code from 0 to 15 at DC and prints the replica
less `rext` at each code (`replica_diff_mv_codeN`). It then runs the search
the sequencer runs, from the MSB, and reads the termination leaf at the
code found as the slope of its pad voltage against a 1 mA step at 10 mA, as
term_tb does. The results per corner follow, with the code nearest 50 ohm
for comparison and the worst tracking error over every code (termination
over a tenth of the replica, less one).

| Corner | rext drop (V) | Code found | Termination (ohm) | Error | Nearest code | Its error | Tracking, worst |
|---|---|---|---|---|---|---|---|
| typical | 0.234 | 8 | 49.47 | -1.06 % | 8 | -1.06 % | 0.65 % |
| slow | 0.212 | 2 | 50.23 | +0.46 % | 2 | +0.46 % | 0.84 % |
| fast | 0.250 | 12 | 48.94 | -2.12 % | 13 | +0.78 % | 0.73 % |
| cold | 0.209 | 4 | 49.66 | -0.68 % | 4 | -0.68 % | 1.33 % |
| cold_high | 0.225 | 5 | 50.05 | +0.09 % | 5 | +0.09 % | 0.65 % |
| fast_hot_low | 0.243 | 11 | 49.08 | -1.83 % | 12 | +0.40 % | 0.36 % |
| fast_mos_slow_rc | 0.246 | 6 | 50.06 | +0.11 % | 6 | +0.11 % | 0.69 % |
| slow_mos_fast_rc | 0.221 | 11 | 49.16 | -1.69 % | 12 | +0.38 % | 0.47 % |

The corner runs were made while the comparator still had its 10 kohm
preamp loads. Its gates draw no DC current, and a rerun at the typical corner
with the comparator as it now stands gave the same figures.

The mirrors deliver 0.42 to 0.50 mA rather than 0.5 mA, because their lv
drains sit lower than the bias diode's, but both sides move together. The
comparator input steps by 3.1 to 9.5 mV a code, smallest at the low codes.
The search keeps the largest code at or under 500 ohm, so it lands up to a
step low (note "term_replica: tracking against the termination").

## 2 duty_sensor

### 2.1 Design

Each clock pair (I and Q) feeds two identical two-pole RC filters, one a
side. Their outputs go only to the comparator's gates, so no DC current
flows in any resistor and resistor mismatch adds no offset. The sizes are
listed below.

| Part | Size | Reason |
|---|---|---|
| First pole | rppd 0.5 um by 9.4 um (5 kohm), cap_cmim 19.5 um square (0.6 pF) | 3 ns, a light load on the clock |
| Second pole | rppd 0.5 um by 19 um (10 kohm), cap_cmim 7.8 um square (0.1 pF) | 3 to 4 ns with the comparator's input |

### 2.2 Results

duty_sensor_tb drives both clock buffers from the bench's 45 % clock pairs
as clock_buffer_tb does, sets both DCC codes through level_up, and runs
30 ns at codes 16, 32 and 48 from a balanced start of the filters. The
duty is the crossing duty of the buffer output over the last 5 ns, and the
sensor output the mean of its pair over the same window. The comparators
rest in reset at the sensor outputs. In place of the latch chains and taps,
the buffers carry their spine wiring and one follower pair each, so the
codes differ from the lane's. The slope is the least-squares line of
output against duty, and the residual is that line at 50 %.

| Corner | I duty at 16 / 48 | I slope (mV/%) | I residual | Q duty at 16 / 48 | Q slope (mV/%) | Q residual |
|---|---|---|---|---|---|---|
| typical | 45.53 / 56.05 % | 3.82 | -0.55 mV (-0.14 %) | 45.47 / 56.39 % | 3.83 | -0.22 mV (-0.06 %) |
| slow | 45.49 / 58.23 % | 4.20 | +1.28 mV (+0.30 %) | 45.40 / 58.54 % | 4.26 | +1.73 mV (+0.41 %) |
| fast | 45.60 / 54.97 % | 3.46 | -1.85 mV (-0.54 %) | 45.56 / 55.32 % | 3.43 | -1.62 mV (-0.47 %) |
| cold | 45.14 / 55.08 % | 3.79 | -1.24 mV (-0.33 %) | 45.05 / 55.41 % | 3.77 | -0.98 mV (-0.26 %) |
| cold_high | 45.14 / 55.05 % | 3.75 | -1.33 mV (-0.36 %) | 45.06 / 55.38 % | 3.73 | -1.13 mV (-0.30 %) |
| fast_hot_low | 45.72 / 56.66 % | 4.06 | +1.90 mV (+0.47 %) | 45.68 / 57.02 % | 4.10 | +2.25 mV (+0.55 %) |
| fast_mos_slow_rc | 45.71 / 58.59 % | 3.92 | -1.77 mV (-0.45 %) | 45.62 / 59.08 % | 3.93 | -1.38 mV (-0.35 %) |
| slow_mos_fast_rc | 45.36 / 53.75 % | 3.77 | +1.19 mV (+0.31 %) | 45.31 / 54.05 % | 3.77 | +1.38 mV (+0.37 %) |

The smallest slope, 3.43 mV per %, sets 2 % of duty at 6.8 mV for the
comparator. The residual exceeds the 0.5 % the plan leaves for the corrected
duty at two corners. The output is not straight in the duty, and it crosses
0 V at up to 50.84 % (fast, both phases), which is where the search lands
(note "duty_sensor: residual at 50 % against the duty budget").

## 3 comparator

### 3.1 Design

The comparator is a resistively loaded hv nmos preamp ahead of a StrongARM
latch on vcc, with hv pmos swap switches ahead of the preamp. The latch sides
are shifted to vdd by hv inverters on vdd and held in an lv NOR latch until
the next strobe. The output is high when `inp` is above `inn` with `swap`
low. Strobe and swap come from the logic through level_up. The sizes are
listed below.

| Part | Size | Reason |
|---|---|---|
| Swap switches | sg13_hv_pmos 2 um by 0.4 um | pass 1.2 V to vcc - 0.25 V, gates only behind them |
| Preamp pair | sg13_hv_nmos 80 um by 1 um, 8 fingers | 80 um2, about 1.1 mV sigma |
| Preamp loads | rppd 1 um by 76 um, 20 kohm | gain 11 to 12 at both input levels (cold and fast, DC) |
| Preamp tail | sg13_hv_nmos 4 um by 1 um, m = 4, from an hv diode on an 80 kohm rppd | 80 uA, no lv device on a node that reaches 1.6 V |
| Latch input pair | sg13_hv_nmos 8 um by 1 um, 4 fingers | its offset divided by the preamp gain |
| Latch cross pairs | hv nmos and pmos 3 um by 0.6 um | 1.8 um2 each |
| Reset | hv pmos 2 um by 0.4 um | resets in under 0.5 ns |
| Down shift and hold | hv inverters on vdd, lv NOR latch | no lv gate sees vcc |

### 3.2 Results

comparator_tb strobes the comparator at 312.5 MHz through level_up and feeds
each input from a bench source through 10 kohm and 0.1 pF, as the duty
sensor does. Four windows each ramp the input from -8 to +8 mV and back in
0.5 mV steps, one step a strobe: straight and swapped at the replica's level
(vcc - 0.25 V), then straight and swapped at the filtered clocks' level
(vcc - 1.05 V). A trip is the input midway between the strobes either side
of the decision's flip, and the offset is the mean of the rising and falling
trips, which removes the input's lag. The hysteresis is at least partly that
lag. The decision time is the longest from the latch clock to the winning side at
1 mV or more from the trip. The results per corner follow (no mismatch).

| Corner | Trip, replica level | Hysteresis | Trip, clock level | Hysteresis | Decision time |
|---|---|---|---|---|---|
| typical | 0.00 mV | 2.91 mV | 0.00 mV | 3.91 mV | 900 ps |
| slow | 0.00 mV | 1.96 mV | 0.00 mV | 3.96 mV | 1399 ps |
| fast | 0.00 mV | 2.89 mV | 0.00 mV | 2.89 mV | 611 ps |
| cold | 0.00 mV | 2.93 mV | 0.00 mV | 4.93 mV | 953 ps |
| cold_high | 0.00 mV | 2.91 mV | 0.00 mV | 3.91 mV | 770 ps |
| fast_hot_low | 0.00 mV | 1.92 mV | 0.00 mV | 2.92 mV | 1128 ps |
| fast_mos_slow_rc | 0.00 mV | 2.90 mV | 0.00 mV | 2.90 mV | 804 ps |
| slow_mos_fast_rc | 0.00 mV | 2.93 mV | 0.00 mV | 3.93 mV | 1024 ps |

Eight mismatch samples at the typical corner (`--samples 8`, seeds 1 to 8)
gave the figures below. The offset with the swap is the mean of the
straight and swapped trips, what the two half-searches leave.

| Figure | Replica level | Clock level |
|---|---|---|
| Straight trip, range | -2.0 to +2.25 mV | -2.25 to +2.25 mV |
| Straight trip, sigma | 1.67 mV | 1.71 mV |
| 3 sigma (row) | 5.46 mV, limit 3.6 mV, not met | 5.49 mV, limit 6.8 mV, met |
| Offset with the swap | -0.125 to 0 mV | 0 to +0.25 mV |
| Decision time | 888 to 914 ps | |

The 3 sigma offset is under 2 % of duty in the duty loop but over one trim
step at the slow and cold corners (note "comparator: offset against one
trim step"). The slow corner's 1.4 ns decision takes most of the latch
clock's high time (about 1.7 ns after level_up), so the strobe must not run
faster than the logic's 312.5 MHz. The preamp and its bias draw about 0.1 mA
from vcc.
