# Blocks bench: tap spacing and the stored duty code

The blocks bench (schematic) measures each tap's own edge at the pads as the
crossing of a preset run with the same run in which that tap's sign is
flipped, over the centre-and-edge and edge-first presets.

Its first runs used duty code 51 for I and Q at every corner, the one code
the codes file then held. The spacing read 34.0 to 63.0 ps at the typical
corner, 28.0 to 68.5 ps at slow and 37.2 to 60.7 ps at fast. At the slow
corner the I pair crossed high for 119 ps of its 200 ps period. The clock
buffer's range had been moved so that the bench's 45 % lands near the middle
code, and code 51 overcorrected to about 59 %.

With the per-corner codes now in the codes file the spacing is inside the
44 to 56 ps rows, as listed below.

| Corner | Duty code | Spacing (ps) | Spacing at code 32 (ps) |
|---|---|---|---|
| typical | 31 | 46.3 to 52.1 | 47.0 to 47.5 |
| slow | 29 | 46.0 to 51.9 | 44.7 to 48.6 |
| fast | 32 | 47.0 to 52.2 | 47.0 to 48.9 |
| cold | 33 | 46.1 to 52.2 | 45.4 to 48.8 |

Because code 32 now sits near the correcting code, the 40 and 60 ps that
review R8 expected at the middle code no longer apply, and that figure no
longer checks the bench clock. The shortest gaps are those next to the
-0.5 UI tap at code 5, whose edge comes later than at code 15 (tap_cell
note on the code-dependent delay).
