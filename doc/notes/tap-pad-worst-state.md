# tap array: pad node in the worst static state

Return loss is judged in the worst static state the driver can hold: every
tap at full scale with one sign, so that 20 mA flow through one pad, in both
data states. The data transistors on that pad then conduct with their
collector-base junctions about 0.4 V forward, and the pad node is at its
largest. The node must stay under 400 fF at every corner, which gives 10.5
dB at 5 GHz.

The tap cells' data pairs now run at 2 mA per emitter (1, 1, 5, 3 and 1
emitters for the taps at -1, -0.5, 0, +0.5 and +1 UI, against 1, 1, 10, 6
and 2 before), and the predriver swing is 0.24 V (0.2 V before). The pad
node at the slow corner fell from 424.0 fF (10.05 dB) to 363.0 fF (11.26
dB).

## 1 Bench

`tap_pad_tb` (`benches/blocks/tap.toml`) holds `tap_array` in the worst
state and reads its pads through a differential port. The lane's blocks
bench can set the same state from the following table.

| Input | Setting |
|---|---|
| Tap signs | one sign bit for all five taps, low (positive), through `level_up` as in `lane_tx` |
| Tap magnitudes | 15 on every tap |
| Data | every copy E(-2) to E(+2) and O(-2) to O(+2) at one latch state, vcc and vcc - 0.3 V behind 100 ohm and 20 fF of chain hop, all high (state one) and then all low (state zero) |
| Clocks | both `clock_buffer` blocks at the corner's duty code, their bench inputs held through 50 ohm a side at vcc - 0.1 V and vcc - 0.3 V: I and Q high, then I and Q low, then every input at vcc - 0.2 V (the crossing), 60 fF of spine on each output |
| Termination | the trim code nearest 50 ohm at the corner, from a DC sweep of a copy of the termination held near vcc - 0.5 V by 10 mA, as `term_tb` picks it, through `level_up` |
| Port | 50 ohm from each pad to a 1 V differential AC source, which is the far end's 100 ohm at DC |

Latches held by a static clock can keep either state in an operating point,
so the copies come from sources at the latch levels rather than from the
chains. Each of the six states is an operating point and an AC sweep from
100 MHz to 5 GHz in 50 steps. `pad_figures` (`src/measure`, with its tests)
reads each sweep as the lowest return loss over the sweep and the pad node
at 5 GHz, 2 Im(Y) / w per pad from the differential admittance Y, and prints
the worst state as `worst_state_return_loss_db` and `worst_state_pad_ff`. At
-40 C every solve starts from a stored point of the bench at the cold corner
(`tap_pad_nodeset.sp`), because at cold_high one solve from zero failed.

The clocks held high or low give the largest node at every corner, within
0.12 fF of each other, and the crossing reads 0.1 to 13 fF less. The two
data states mirror each other to 0.01 fF. Both held clock states must
therefore be run, or one of them with the other noted as its mirror.

## 2 Figures

The next table gives the worst state at every corner before the change and
after it (`signoff sim benches/blocks/tap.toml tap_pad_tb --corner CORNER`,
schematic). The differential resistance is that of the pads at 100 MHz, and
the DC swing the pad difference in state one with the port's 100 ohm as
load.

| Corner | Trim code | Pad node, before | Pad node, after | Return loss, before | Return loss, after | Resistance, before / after | DC swing, before / after |
|---|---|---|---|---|---|---|---|
| typical | 8 | 362.7 fF | 315.3 fF | 11.31 dB | 12.43 dB | 99.07 / 99.07 ohm | 0.5034 / 0.5034 V |
| slow | 2 | 424.0 fF | 363.0 fF | 10.05 dB | 11.26 dB | 100.54 / 100.48 ohm | 0.4790 / 0.4788 V |
| fast | 13 | 327.9 fF | 287.2 fF | 12.05 dB | 13.12 dB | 100.87 / 100.87 ohm | 0.5492 / 0.5492 V |
| cold | 4 | 378.8 fF | 330.5 fF | 10.96 dB | 12.05 dB | 99.16 / 99.16 ohm | 0.4543 / 0.4538 V |
| cold_high | 5 | 376.9 fF | 328.9 fF | 10.96 dB | 12.05 dB | 100.19 / 100.19 ohm | 0.4935 / 0.4932 V |
| fast_hot_low | 12 | 383.5 fF | 343.0 fF | 10.85 dB | 11.82 dB | 99.92 / 97.31 ohm | 0.5491 / 0.5504 V |
| fast_mos_slow_rc | 6 | 361.4 fF | 319.3 fF | 11.29 dB | 12.28 dB | 100.38 / 100.38 ohm | 0.5344 / 0.5345 V |
| slow_mos_fast_rc | 12 | 368.8 fF | 316.3 fF | 11.13 dB | 12.36 dB | 100.39 / 100.40 ohm | 0.4775 / 0.4759 V |

The worst point of every sweep is at 5 GHz. At fast_hot_low the lowest pad
sits 0.84 V below vcc, so the conducting data transistors' collector-base
junctions are 0.5 V forward at 125 C, and at 2 mA per emitter they now draw
some current with the pad voltage. The pads then read 2.6 % under their
resistance before the change. Every other corner is within 0.1 %.

## 3 Against term_tb

`term_tb` gave 450.7 fF at the slow corner in the same state with the old
cells, where `tap_pad_tb` gives 424.0 fF. The benches differ in how the taps
are driven. `term_tb` ties both columns of a cell to one predriver, so each
predriver carries twice the data pairs and its output moves with the pads
through both. With that hook-up in `tap_pad_tb` (one trial deck, slow
corner, old cells) the node reads 445.4 fF. Clock levels do not account for
it: `term_tb`'s pinned clocks in place of the buffers gave 424.5 fF. The
lane drives each column from its own predriver, as `tap_array` does, so
`tap_pad_tb` is the figure to judge.

## 4 Attempts

The table below lists every change tried. Trial decks took the circuit of
`tap_pad_tb` in state one with I and Q high (the worst state at every
corner) at the slow corner, and `tap_cell_tb` with the smallest preset codes
at typical (schematic).

| Attempt | Pad node, slow | Other figures | Outcome |
|---|---|---|---|
| 1. Data pairs at 2 mA per emitter, predriver unchanged | 374.7 fF, 11.02 dB | full runs: pad swing 2.7 % low at slow, 3.1 % at slow_mos_fast_rc, 2.8 % at fast_hot_low, where the pads read 95.2 ohm; `tap_array_tb` full-scale peak 1.001 Vppd at slow against 1.043 | dropped for 2 |
| 2. As 1, predriver swing 0.24 V | 363.0 fF, 11.26 dB | full runs, sections 2 and 5 | kept |
| Main tap kept at 10 emitters, +0.5 UI at 3, +1 UI at 1 | 401.1 fF | main tap delay as before | dropped, over 400 fF |
| As the last, main tap at 9 emitters | 395.6 fF | main tap 9.19 ps at code 15 against 9.33 ps, spacing at the ideal clock 0.13 ps narrower | dropped, 4 fF to spare before the drawn straps |
| As the last but one, main predrivers' output 0.1 V lower | 396.8 fF | main tap 0.04 ps later at typical and 0.16 ps later at slow | dropped, slower main tap and 3 fF to spare |
| Data pairs at 7, 4 and 1 emitters (main, +0.5 UI, +1 UI) | 389.7 fF | swing 1.2 % low at slow, 98.3 ohm at fast_hot_low | dropped, swing and margin |
| Data pairs at 7, 4 and 2 emitters | 395.8 fF | swing 0.9 % low at slow, 98.9 ohm at fast_hot_low | dropped, swing and margin |
| Data pairs at 6, 4 and 2 emitters | 390.6 fF | swing 1.3 % low at slow | dropped, swing and margin |
| Attempt 1 with every predriver output 0.1 V lower | 368.3 fF | 99.85 ohm at fast_hot_low, swing still 2.7 % low at slow, tap clock pairs 0.1 V further forward | not taken further, the swing loss is not from forward bias |

The swing that attempt 1 lost comes from the emitter resistance of the
smaller data pairs. At 10 mA on five emitters it drops about 40 mV more of
the predriver's 0.2 V than ten emitters did at the wcs corners, so the
transistor whose base is low keeps a few percent of the tap. A 0.24 V swing
restores it to within 0.3 % at every corner, and the lower base on that side
takes a further 12 fF off the pad node at slow.

A capacitor from a pad to a low-impedance node was not tried, because it
adds to the node seen from the line.

## 5 Other figures

Every figure below is schematic, from one run of the named bench at each
corner. "Before" is the design ahead of this change at the same duty code.

### 5.1 tap_cell_tb

| Corner | Design | Ghost, worst tap | Delay at code 15 | -0.5 UI at code 5 | Spread, presets' codes | Spacing, ideal clock | Code 1 minus code 15 | DAC drain, lowest |
|---|---|---|---|---|---|---|---|---|
| typical | before | 0.794 % | 8.02 to 9.32 ps | 11.41 ps | 3.40 ps | 47.91 to 52.71 ps | 18.8 ps | 0.597 V |
| typical | after | 0.787 % | 8.02 to 8.70 ps | 11.37 ps | 3.35 ps | 47.33 to 52.66 ps | 18.8 ps | 0.597 V |
| slow | before | 0.804 % | 10.36 to 11.89 ps | 14.37 ps | 3.99 ps | 47.53 to 53.13 ps | 21.7 ps | 0.589 V |
| slow | after | 0.801 % | 10.36 to 11.11 ps | 14.31 ps | 3.93 ps | 46.79 to 53.08 ps | 21.6 ps | 0.588 V |
| fast | before | 0.780 % | | | 2.65 ps | 48.57 to 52.17 ps | 16.0 ps | 0.652 V |
| fast | after | 0.773 % | 6.25 to 6.98 ps | 8.89 ps | 2.64 ps | 48.09 to 52.16 ps | 16.0 ps | 0.652 V |
| cold | before | 0.769 % | 8.79 to 10.17 ps | 12.59 ps | 3.78 ps | 47.58 to 53.09 ps | 21.4 ps | 0.338 V |
| cold | after | 0.763 % | 8.79 to 9.53 ps | 12.51 ps | 3.71 ps | 47.01 to 53.02 ps | 21.4 ps | 0.338 V |
| cold_high | after | 0.776 % | 8.66 to 9.40 ps | 11.99 ps | 3.33 ps | 47.41 to 52.72 ps | 20.5 ps | 0.579 V |
| fast_hot_low | after | 0.789 % | 7.51 to 8.21 ps | 10.25 ps | 2.75 ps | 47.96 to 52.14 ps | 15.9 ps | 0.673 V |
| fast_mos_slow_rc | after | 0.773 % | 7.79 to 8.49 ps | 10.75 ps | 2.96 ps | 47.74 to 52.38 ps | 17.7 ps | 0.598 V |
| slow_mos_fast_rc | after | 0.810 % | 8.21 to 8.93 ps | 11.86 ps | 3.64 ps | 47.07 to 52.84 ps | 19.8 ps | 0.588 V |

The typical and fast rows before the change are those of the note "Tap
benches: duty code of the corner". The crossed corners were run before only
at duty code 51 (note "Tap benches: stored operating point at -40 C"), so
they have no row before. At slow and cold every tap at every code
is faster or within 0.01 ps of its delay before, the ghost tap and the DAC
drain are unchanged, and the spread over the presets' codes is 0.01 to 0.07
ps smaller. The narrowest spacing at the ideal clock is 0.5 to 0.7 ps
narrower. It is set by the main tap at code 15 against the -0.5 UI tap at
code 5, and the main tap is now 0.6 to 0.8 ps faster while the -0.5 UI tap,
which keeps its one emitter, is not (review case of the delay spread). The
spacing rows keep 2.8 ps or more to their 44 ps limit in this bench.

### 5.2 tap_array_tb

The next table compares the array at the presets, with real clock buffers
and latch chains. The typical row before the change is that of the note
"Tap benches: duty code of the corner".

| Corner | Design | Delay at code 15 | -0.5 UI at code 5 | Spread, presets' codes | Spacing, ideal clock | Full-scale peak | DAC drain, lowest |
|---|---|---|---|---|---|---|---|
| typical | before | 10.08 to 10.52 ps | 13.10 ps | 3.02 ps | 47.38 to 52.50 ps | 1.068 Vppd | 0.598 V |
| typical | after | 9.19 to 9.51 ps | 12.34 ps | 3.14 ps | 47.10 to 52.56 ps | 1.071 Vppd | 0.598 V |
| slow | before | 13.26 to 13.61 ps | 16.80 ps | 3.54 ps | 46.73 to 53.11 ps | 1.043 Vppd | 0.589 V |
| slow | after | 11.95 to 12.32 ps | 15.73 ps | 3.78 ps | 46.44 to 53.15 ps | 1.042 Vppd | 0.588 V |
ARRAYROWS
Every edge comes 0.7 to 1.3 ps sooner, but the taps at code 15 gain more
than the -0.5 UI tap at code 5, so the spread grows by 0.12 to 0.24 ps and
the narrowest spacing loses 0.28 to 0.29 ps. The vcc current at full scale
is unchanged (87.2 mA at typical, 84.3 mA at slow).

### 5.3 tap_dac_tb

`tap_dac_tb` still runs duty code 51 (note "Tap benches: duty code of the
corner"). Its figures are those of the note "Tap benches: stored operating
point at -40 C" to 3 mV and 0.06 % of change.

| Corner | Drain range, code 15 | Drain range, code 1 | Largest change over the range | DAC drain, lowest | Main DAC at code 15 |
|---|---|---|---|---|---|
| typical | 0.571 to 0.657 V | 0.700 to 0.750 V | 0.51 % | 0.581 V | 10.05 mA |
| slow | 0.565 to 0.635 V | 0.711 to 0.759 V | 0.44 % | 0.576 V | 9.70 mA |
| fast | 0.625 to 0.724 V | 0.737 to 0.797 V | 0.55 % | 0.632 V | 10.79 mA |
| cold | 0.316 to 0.400 V | 0.434 to 0.486 V | 1.08 % | 0.327 V | 9.03 mA |

### 5.4 predriver_settle_tb

The settling at each corner's duty code, before and after, is in the note
"tap_predriver: main and +0.5 UI data settle late at the slow corner". The
latest column at the slow corner settles 9.5 ps ahead of its edge after the
change against 1.8 ps before, still under the 15 ps asked.

### 5.5 tap_stress_tb

The bench now also scans the six HBTs of every tap cell. Its clocks are
pinned with the even columns selected.

| Corner | Largest predriver Vce | Largest tap Vce, before | Largest tap Vce, after |
|---|---|---|---|
| typical | 1.131 V | 1.023 V | 1.075 V |
| slow | 1.049 V | 0.946 V | 1.012 V |
| fast | 1.183 V | 1.072 V | 1.112 V |
| cold | 1.189 V | 1.061 V | 1.113 V |
| cold_high | 1.195 V | 1.088 V | 1.143 V |
| fast_hot_low | 1.035 V | 0.913 V | 0.967 V |
| fast_mos_slow_rc | 1.119 V | 1.021 V | 1.066 V |
| slow_mos_fast_rc | 1.146 V | 1.024 V | 1.081 V |

The predriver figures are the same before and after. The largest tap Vce is
on a data transistor of the +1 UI or +0.5 UI tap whose base is low, on the
high pad, and rises by 0.04 to 0.07 V, because the column emitters sit lower
at the higher current density.
## 6 Lane

`tap_array` needs no change: the tap cell takes its data-pair size from
`nx`, and the predriver's loads are its own, so no port, parameter or wire
load of the lane moves. The clock pairs keep their size, so the loads on
I/Ib and Q/Qb are unchanged. The nodes of the tap cells and predrivers sit
at new levels (column emitters about 60 mV lower, predriver low outputs
40 mV lower), so the lane's stored operating points must be written again
at every corner (`make oppoint`). The blocks bench judges return loss at the
centre-and-edge preset with the clocks at their crossing, which is neither
the worst data state nor the worst clock state, and must take the state of
section 1.
