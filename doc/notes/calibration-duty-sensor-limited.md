# Duty sensor: limited copy and rounding offset

Each duty sensor reads a limited copy of its clock pair, so it settles where
the pair's crossing duty is 50 %, not where its time average is zero. It holds
the input swap, a two-stage limiter and the RC filter into the comparator, in
one leaf on vcc drawing 2.3 mA. The comparator behind it keeps its own swap
tied straight. Every figure in this note is schematic and names the run that
made it.

## 1 Design

The input swap is two HBT pairs on the clock pair that run all the time, one
straight and one crossed. HBT cascodes steer one pair to the shared loads and
the other to the common node cm1, and swap exchanges them, so neither the
tails nor vbn see a swap. A second pair limits the stage-one output, and each
of its collectors feeds a two-pole filter whose outputs drive comparator gates
only. No DC current flows in a filter resistor. The ports follow.

| Port | Direction | Use |
|---|---|---|
| ck_p, ck_n | in | clock buffer outputs (CK level) |
| swap, swap_b | in | input swap from level_up, vcc levels, swap high exchanges the inputs |
| out_p, out_n | out | to the comparator's inp and inn |
| vbn | in | bench reference bias |
| vcc, vss | | supplies |

The output out_p - out_n is positive when the crossing duty is under 50 % with
swap low, so a comparator on inp = out_p, inn = out_n reads 1 when the loop
asks for a higher DCC code. The sizes are listed below.

| Part | Size | Reason |
|---|---|---|
| Input pairs | four npn13G2l in parallel a side, le 1.0 um on ck_p, 1.10 um on ck_n (1.045 um until the four-device change) | small load on the clock, the length difference is the rounding offset, four instances average the kit's per-instance mismatch |
| Input tails | lv nmos, five vbn units, 0.5 mA each | no cascode, the emitters sit near 0.25 V at the cold corner |
| Steering cascodes | npn13G2 Nx = 1, bases g1 and g2 | keep Miller capacitance off the clock and the input Vce under 1 V |
| Cascode bases | vcc - 0.37 V on, vcc - 0.62 V off, rppd divider of 120 uA, hv pmos switches | input Vbc about +0.25 V, under 0.1 % leaks the wrong way |
| Stage-one loads | rppd 600 ohm under 250 ohm to vcc | 0.3 V swing, cm1 fixed whichever pair is steered to the loads |
| Limiter | npn13G2 Nx = 1 at 1 mA, 300 ohm loads under 180 ohm | 0.3 V swing, Vbc under 0.25 V, output near vcc - 0.33 V |
| Limiter tail | lv nmos from vbn under an hv cascode, 230 ohm rppd to the emitters | emitters reach 1.5 V at the fast corner, see section 5 |
| Filter | rppd 20 kohm, cap_cmim 0.1 pF, rppd 5 kohm, cap_cmim 0.1 pF | the first resistor loads the limiter by 1.5 % |

The sensor's output sits at vcc - 0.33 V (vcc - 0.34 V at the cold corner),
inside the comparator's input range of 1.2 V to vcc - 0.25 V, so the
comparator is unchanged. comparator_tb reads its trips at that level now.

## 2 Rounding offset

A search half keeps each bit while the comparator asks for a higher code, so
with no comparator offset it ends on the highest code c whose sensed duty is
under 50 %. Take D(c) as the crossing duty at code c, s as one code's step and
d as the amount by which the sensor reads the duty short. The half ends on
the highest c with D(c) - d < 50 %, so the duty left, D(c) - 50 %, lies in
[d - s, d).

A fixed offset o in the DCC DAC adds to the applied and the sensed duty
alike. The half then ends on the highest c with D(c) + o - d < 50 %, and the
duty left, D(c) + o - 50 %, still lies in [d - s, d). With d = 0 the error
stays between one code low and zero whatever o is, so the DAC offset of the
plan does not round the search.

An offset that only the sensor sees, and that follows the clock through the
swap, sets d. Both pairs have their shorter emitter on ck_p, so both read the
crossing late by the same voltage in either swap state, and the mean of the
halves keeps it. With d = s/2 the duty left lies in [-s/2, s/2), which is the
nearest code. The limiter's own residual r adds to the deliberate offset, and
the landing depends on d = r + offset only.

The offset is a Vbe difference, VT ln(1.045^0.85), about 1.0 mV at 27 C. It
rises with temperature, while the residual is largest at the fast and hot
corners, so no single length ratio centres every corner. The ratio was
chosen to make the worst corner's bound, max(d, s - d), smallest.

## 3 Bench method

duty_sensor_tb drives both clock buffers from the bench's 45 % pairs through
50 ohm as clock_buffer_tb does, with the lane's loads on their outputs (the
5 GHz divider on I, both latch chains with static data, the tap array at the
centre-and-edge preset, the Q dummy and the spines), a sensor on each pair and
a comparator behind each sensor, resting in reset. Both DCC codes and swap
come from the logic's levels through level_up, on the schedule of
benches/blocks/duty_schedule.py, in one transient of 128.8 ns. The bench
clocks sit at their crossing for the first 100 ps, so every HBT starts near
the temperature it runs at. The self-heating time constants are 5 to 7 ns,
and an operating point at a static clock left the buffer's duty 0.3 % off for
tens of ns.

Each code is held straight for 2.4 ns and swapped for 2.2 ns, from code 0 up
to 31 and then from 63 down to 32. calibration_figures duty takes the last
0.45 ns of each segment. The crossing duty is the mean over its whole periods
and the comparator input is the average of the limiter outputs over the same
periods. With no DC current in the filter, the settled filter output equals
that average. Holding each code straight and then swapped keeps the filter
near balance, and then the average differs from the settled output only by
the filter's 1.5 % load on the limiter, which scales the reading and leaves
its zero crossing in place.

## 4 Results

The blocks bench closes both duty loops through the Verilated logic on the
table that its own duty deck writes at each corner, and reads the crossing
duty at the codes found. The table below gives those runs (schematic, no
mismatch, `signoff sim`, the commit named in each row). The typical, slow and
fast rows read the duty on a 20 ns run at the found codes; the cold row,
made before that run existed, reads it on the 1.05 ns spacing run, which
reads 0.3 to 0.4 % high (note "Duty at the found codes: self-heating after
the operating point").

| Corner | Commit | Halves I, Q | Codes I, Q | Crossing duty I, Q |
|---|---|---|---|---|
| typical | ef72eac | 29/28, 29/28 | 29, 29 | 50.11 %, 50.09 % |
| slow | 86a90b9 | 27/27, 27/27 | 27, 27 | 50.11 %, 50.05 % |
| fast | 86a90b9 | 29/28, 28/28 | 29, 28 | 49.93 %, 49.53 % |
| cold | 6a4ea2b | 30/30, 30/30 | 30, 30 | 50.30 %, 50.23 % (spacing run) |

Every pair lands within 0.5 % of 50 %. The fast corner's Q pair lands
0.47 % short, because its straight half reads zero almost exactly at code 29
(-0.02 mV), so both halves keep code 28: the rounding offset is smallest
where the limiter's residual is largest, as section 2 expects.

Over eight mismatch samples at typical (blocks bench on commit 86a90b9,
seeds of `signoff sim --samples 8`) the loops land the I pair on codes 22 to
40. Sample 8 lands at code 40, where its straight half reads zero near
51.3 % and its swapped half near 50.4 % of duty (its duty table), so an
offset of about 0.85 % of duty follows the clock through the swap. In the
CI run on commit f80c12d, with the table at five codes, the same sample
lands at code 40 with a tap spacing of 43.86 to 55.90 ps, under the 44 ps
of `tap_spacing_min_mismatch`, and the other seven samples lie within 44.68
to 53.79 ps.

The figures of this section are of the sensor with one input device a side.
Each input device is now four in parallel, which takes that offset away
(note "Duty sensor: mismatch that follows the clock", which gives the new
landing at every corner).

## 5 Attempts

The first sensor steered one of two tails by switching its gate between vbn
and vss. Every swap moved the gate charge of a 1 mA tail onto vbn, and at one
swap a ns in the bench vbn fell to nothing within 30 ns (light bench,
typical). The tails now run all the time and the cascodes steer.

The first cascode bases had their own capacitors. Each swap moved their
charge between the two levels, and at one swap every 1.2 ns the two levels
drew together until both pairs reached the loads. The bases now carry no
capacitor, and the divider runs at 120 uA.

With the limiter tail's cascode drain on the emitters, the limiter read the
duty 0.15 % high at the typical corner (light bench, static codes 28 and 30,
no self-heating, equal emitters). The emitters dip by about 0.13 V at every
crossing, and the charge drawn from the cascode's 60 fF is split by the pair.
230 ohm between the emitters and the cascode cut the error to 0.02 %. A
limiter at 2 mA cut it to 0.06 %, and a faster first stage made it worse.

Holds of 1.2 ns left the swap's level_up edge inside the averaging window,
because level_up falls in about 0.7 ns. Holds of 2.0 ns were enough at the
typical corner, but at the cold corner the step from code 31 to 32 left the
duty 0.05 % off after 1.8 ns, while the DAC branch of bit 5 settled. The
sweep now reaches code 32 from 33.
