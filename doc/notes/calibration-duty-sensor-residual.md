# duty_sensor: residual at 50 % against the duty budget

The sensor averages each side of a clock pair, so it reads 0 V where the two
sides spend equal time above and below their mean, not where they cross. The
clock buffer's emitter followers rise faster than they fall, and the DCC
offset leaves the two edges of the pair with different shapes, which differ
again by corner. In duty_sensor_tb (schematic, codes 16, 32 and 48) the
straight line through the sensor's output against the measured crossing duty
passes 0 V at 50.54 % on I at the fast corner and at 49.45 % on Q at the
fast_hot_low corner. The architecture (section 5, spacing budget) leaves 0.5
% of duty after correction for the whole loop, so these two exceed it before
the comparator offset is counted.

## 1 Where the loop lands

The bench's residual is the fitted line at 50 %, but the search settles
where the output crosses 0 V, and the output is not a straight line of the
duty over codes 16 to 48. Its slope is 7 to 28 % steeper above code 32 than
below it, most at the fast and fast_mos_slow_rc corners. The table below
gives both for the corner runs behind section 2.2 of "Calibration blocks:
term_replica, duty_sensor and comparator" (schematic). The crossing is
interpolated between the two codes on either side of 0 V, from the printed
`sensor_*_mv_code*` and `sensor_*_duty_pct_code*` figures.

| Corner | I, line at 50 % | I, output crosses 0 V at | Q, line at 50 % | Q, output crosses 0 V at |
|---|---|---|---|---|
| typical | -0.14 % | 50.39 % | -0.06 % | 50.31 % |
| slow | +0.30 % | 49.79 % | +0.41 % | 49.68 % |
| fast | -0.54 % | 50.84 % | -0.47 % | 50.84 % |
| cold | -0.33 % | 50.49 % | -0.26 % | 50.45 % |
| cold_high | -0.36 % | 50.51 % | -0.30 % | 50.49 % |
| fast_hot_low | +0.47 % | 49.67 % | +0.55 % | 49.60 % |
| fast_mos_slow_rc | -0.45 % | 50.76 % | -0.35 % | 50.65 % |
| slow_mos_fast_rc | +0.31 % | 49.77 % | +0.37 % | 49.75 % |

The loop therefore lands up to 0.84 % of duty high at the fast corner and
0.76 % at fast_mos_slow_rc, not 0.54 %, and the corners that fail change.
The fitted line hides this because the curvature moves its intercept.

## 2 Linear filters

Every resistor and capacitor network whose outputs carry no DC current
settles each output at the time average of its input. Filter order, time
constant and a floating capacitor between the two sides change only the
ripple and the settling, not what is read. The time average of v(ki_p) -
v(ki_n), taken from the saved waveforms of the same runs and fitted as the
bench fits the sensor, reads from -0.46 % (fast, I) to +0.62 %
(fast_hot_low, Q) at 50 %. That spread is over 1 %, so no fixed offset in
the sensor can bring every corner inside 0.5 %. The sensor itself adds about
-0.25 mV to the average, 0.05 to 0.11 % of duty over the corners.

The bench reads the sensor before it has settled. At the fast corner the
output over the last 5 ns is about 0.91 times the average of the pair, less
0.26 mV, at every code, so the printed slope (3.46 mV/%) is about 9 % under
the settled one. The residual in percent is not affected, because every code
starts from the same balanced state.

## 3 Attempts

Only the filter was changed. The sensor is left as it was, because no
attempt met the budget.

| Attempt | Change | Result (duty_sensor_tb, schematic) | Cost |
|---|---|---|---|
| 1 | Three poles, each rppd 0.5 um by 19 um (10 kohm), with cap_cmim 0.3, 0.3 and 0.1 pF | fast: I -0.57 %, Q -0.54 %, slope 1.79 and 1.78 mV/% | half the resistive load on the clock, same capacitor area, slower to settle |

Attempt 1 read the same duties as before (45.61, 50.44 and 54.97 % on I at
the fast corner), so the lighter load did not move the clock. The slower
filter had settled to only about 0.47 of the pair's average in 30 ns, and
the sensor's own -0.2 mV then counts for more against the smaller slope. The
fast_hot_low corner was not run, because fast had already failed.

## 4 What would meet the budget

The error is removed only by reading a limited copy of the pair. The current
split of a bipolar pair is close to tanh((v(ki_p) - v(ki_n)) / 52 mV).
Averaged over the same saved waveforms (a calculation, not a simulation),
that weighting reads within 0.39 % of 50 % on the fitted line and crosses 0
V within 0.28 % of 50 % at every corner and on both phases. A nonlinear
element on each side alone does not help, because each side is then weighted
about its own level. With tanh weights from 25 to 200 mV it reads -0.8 to
-2.0 % at the fast corner.

Such a pair breaks two rules of the present sensor. Its bases add load to
the clock pair, on which the I-to-Q skew and the tap spacing depend. Its
loads carry DC current ahead of the comparator's swap, and a load mismatch
of 1 % moves the reading by about 0.25 % of duty, which is the failure the
design review of the architecture rejected (finding R3). The swap would have
to move ahead of the pair, and the comparator's own swap then goes, so the
comparator and the clock loads change with it.

## 5 Fix

Each sensor now reads a limited copy of its pair, with the swap ahead of the
limiter, as section 4 describes. The design, its residual and the half-code
offset that rounds the search are in note "Duty sensor: limited copy and
rounding offset".
