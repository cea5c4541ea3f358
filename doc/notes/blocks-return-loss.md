# Blocks bench: return loss at the slow corner with the typical trim code

The blocks bench (schematic) measures the differential return loss at the
pads with the tap array at the centre-and-edge preset and a 100 ohm
differential port, from 10 MHz to 5 GHz, with the bench clocks held at their
crossing level and the data held in each state. The worst point is at 5 GHz
in every run. Both data states give the same figure to five digits, because
swapping the state only mirrors the pad pair.

With termination code 9, the typical corner's, at every corner the slow
corner read 9.86 dB against the 10 dB row (typical 11.39 dB, fast 12.48 dB).
With each corner's own trim code from the codes file it reads as below.

| Corner | Trim code | Return loss (dB) |
|---|---|---|
| typical | 8 | 11.52 |
| slow | 2 | 10.62 |
| fast | 13 | 12.16 |
| cold | 4 | 11.09 |

The preset puts 11 and 7 mA on the two pads, which is not the worst state
the driver can hold. With every tap at full scale and one sign, 20 mA flow
through one pad and its data transistors' collector-base junctions sit
0.4 V forward. `tap_pad_tb` measures the tap array in that state, with the
clocks from the clock buffers held high, low and at their crossing, and
reads 10.05 dB (424.0 fF) at the slow corner with the tap cells of these
runs, under the 10.5 dB that the 400 fF budget gives. With the data pairs
at 2 mA per emitter it reads 11.02 dB (374.7 fF). The state, the figures
at every corner and the change are in the note "tap array: pad node in the
worst static state". The blocks bench must set the same state for its
`return_loss` row.
