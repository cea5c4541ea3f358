# termination: trim step against the corners and the comparator offset

## 1 Cause

With the first trim (LSB 2.5 % of 1/(50 ohm)) the code nearest 50 ohm sat at
code 2 at the slow corner and code 13 at the fast corner in term_tb
(schematic). A comparator offset of one and a half steps could then drive a
search half to an end code, which flags a good part. The step was also
uneven, 1.7 % at the slow landing code and 2.9 % at the fast one.

## 2 What bounds the step

A larger step narrows the spread of the landing code, but the steps are not
equal. Each leg adds a fixed conductance, so the step in resistance is
largest at the top codes, where only the fixed leg conducts. At the fast
corner the legs are strongest and the landing code is highest, and the step
from code 14 to 15 there reaches the 4.5 % row first. A nominal step of
3.5 % put that step at 4.6 to 4.8 %, so the LSB is now 3.3 % of
1/(50 ohm) at the typical corner.

The landing window is set by the switch share of each leg. The hv pmos
switch moves far more over the corners than rppd does, so a smaller share
narrows the spread of the landing code, while the wider switch adds drain
junction at the pad. The share is 44 %, which keeps the termination under
40 fF at the landing code (note "termination: pad capacitance above its
30 fF share").

## 3 Attempts

Candidate networks were swept in ngspice at DC at all eight corners from a
generated deck that is not kept, with the fixed leg as a free parameter. The
window counts the codes a half lands on with the comparator's 3-sigma offset
of 5.46 mV, taken at the replica level of the old mirrors, and the figures
below are for the fixed legs that kept it inside codes 3 to 12.

| Attempt | LSB, typical | Switch share | Gate feed | Largest step | Termination at the landing code |
|---|---|---|---|---|---|
| 1 | 3.5 to 4.0 % | 25 to 48 % | direct | 4.63 to 5.72 % | not measured |
| 2 | 3.1 to 3.5 % | 12 to 35 % | direct | 4.08 to 5.10 % | not measured |
| 3 | 3.1 to 3.4 % | 20 to 44 % | direct | 4.06 to 4.83 % | 51 to 82 fF |
| 4 | 3.2 and 3.3 % | 28 to 44 % | 20 kohm a pad | 4.22 to 4.58 % | 36 to 53 fF |
| 5 | 3.1 to 3.25 % | 36 to 44 % | 20 kohm a pad, 0.5 um strips | 4.13 to 4.40 % | 37 to 41 fF |

A 12 % share (attempt 2) widened the window to codes 5 to 12, but its
switches are 3.7 times as wide as at 44 %, and it was not taken further. Attempt 5 at 3.25 % and
44 % was built. The replica's larger currents (note "term_replica: mirrors
sized for 1 % at 3 sigma") then raised the comparator input per code, and
the fixed leg and the LSB (3.3 %) were set in term_replica_tb so that both
search halves stay inside codes 3 to 12 with the offset at every corner.

## 4 Results

The trim bench (`signoff sim benches/blocks/output.toml trim`, schematic)
gives the figures below. Its locked corners are also run from
`signoff/lane.toml`, with the same values. The landing code is the one
nearest 50 ohm, and the steps at it are those to the codes either side.

| Corner | Code 0 | Code 15 | Landing code | Its resistance | Steps at it | Smallest step | Largest step |
|---|---|---|---|---|---|---|---|
| typical | 39.0 ohm | 62.2 ohm | 9 | 50.52 ohm | 3.23 / 3.31 % | 2.63 % | 3.76 % |
| slow | 45.8 ohm | 68.4 ohm | 4 | 50.42 ohm | 2.52 / 2.57 % | 2.38 % | 3.00 % |
| fast | 33.8 ohm | 56.7 ohm | 12 | 50.07 ohm | 3.94 / 4.08 % | 2.81 % | 4.37 % |
| cold | 42.9 ohm | 67.6 ohm | 6 | 50.50 ohm | 2.93 / 3.00 % | 2.60 % | 3.58 % |
| cold_high | 42.1 ohm | 67.6 ohm | 6 | 49.80 ohm | 3.01 / 3.09 % | 2.64 % | 3.85 % |
| fast_hot_low | 36.7 ohm | 57.1 ohm | 11 | 49.99 ohm | 3.19 / 3.26 % | 2.52 % | 3.48 % |
| fast_mos_slow_rc | 40.5 ohm | 67.8 ohm | 7 | 50.06 ohm | 3.35 / 3.45 % | 2.83 % | 4.29 % |
| slow_mos_fast_rc | 37.6 ohm | 56.7 ohm | 11 | 50.18 ohm | 2.95 / 3.02 % | 2.37 % | 3.20 % |

Every step is positive and the largest is 4.37 % (fast), 0.13 % under the
row. The halves with the 3-sigma offset land on codes 3 to 12 at every
corner (term_replica_tb), with 2.65 mV to spare at the slow corner's lower
end and 2.66 mV at the fast corner's upper end. The step is not uniform, so
the termination budget takes half the largest landing step, 2.04 % at the
fast corner.
