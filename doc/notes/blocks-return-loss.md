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

The slow corner keeps 0.6 dB of margin. Its pad node is above the 385 fF
budgeted in the architecture (section 6), so the figure rests on the trim
bringing the real part back to 50 ohm.
