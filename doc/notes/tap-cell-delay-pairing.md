# tap_cell_tb: tap edges paired with the wrong clock crossing

`tap_cell_tb` gives each tap's edge delay as the mean, over six edges, of
the tap's zero crossing minus the crossing of its selecting clock. The clock
crossing was taken as the first one after the tap edge less 90 ps. That
window leaves out the crossing before the selecting one only when the clock
half ahead of the edge is longer than 90 ps less the delay.

The bench clocks the taps with duty code 51, which now overcorrects the
clock (design note "Blocks bench: tap spacing and the stored duty code").
Its crossings alternate 86.5 and 113.5 ps apart at typical, and 80.7 and
119.3 ps apart at fast_mos_slow_rc. There every code-15 edge after the short
half, with a delay under 9.3 ps, was paired with the crossing before, about
80 ps early. The bench then printed 22 to 62 ps at code 15, a spread of
54 ps over the presets' codes and a spacing of 22 to 90 ps. The delays at
code 1 are about 20 ps, which kept their window clear of the earlier
crossing.

Each edge paired 80 ps early adds about 13.4 ps to the mean of six, so the
printed 22, 35, 49 and 62 ps are one to four such edges on a delay near
8.5 ps. The waveforms of the full code set at fast_mos_slow_rc (both signs,
schematic) were written out and measured again off line. With the 90 ps
window they give 34.3 to 62.0 ps, and paired with the last clock crossing
before each tap edge 7.6 to 8.8 ps, each edge within 1.2 ps of the others.

The bench now pairs each tap edge with the last clock crossing before it
(`cross=LAST` up to the tap edge), which needs no assumption on the clock
halves. The figure is a measurement fault, not a circuit behaviour. The
corrected figures are in design note "Tap benches: stored operating point at
-40 C", section 3.

`tap_array_tb` measured its tap delays with the same 90 ps window and now
pairs them in the same way. Both benches have since moved from code 51 to
the duty code of the corner, and their figures at that code are in design
note "Tap benches: duty code of the corner", section 3.
