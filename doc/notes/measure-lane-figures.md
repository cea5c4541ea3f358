# Lane timing figures moved into the measurement library

The lane report computed its tap spacing, I-to-Q skew, retimer window,
first-latch margin, DAC drain and data lead in Python, untested, and two of
them could hide a failure (design review, section 3, L11). The data lead took
the last data edge before each selecting edge, so a column 5 ps late read as
195 ps and could never go negative. The spacing sorted the four clock lists
together and kept only the gaps between crossings that came in the expected
order, so a crossing out of order was dropped, and with Q 95 ps behind I it
printed 15 ps for both the smallest and the largest gap.

Every figure is now a routine of the `measure` library, run through
`lane_figures` and tested on known answers. A spacing gap pairs each edge
with its own edge of the other list, the nearest one less the nominal gap,
so it keeps its sign: with the 45% bench clock and Q 95 ps behind I it reads
-5 ps (I falls 5 ps before Q rises) and 95 ps, and Q ahead of I reads
negative. The lead takes the data edge nearest to the selecting edge
within half a clock period, so late data reads negative.

The first run of the new spacing test paired 18 of 20 edges. The routine left
out any edge whose target lay outside the other list's span, and at the ends
of a clean record the target (the edge time less the nominal gap) landed a
rounding error outside it. An edge is now paired whenever its target lies
within half a mean interval of the list, and one that cannot be paired is
left out only within 1.5 intervals of the record's ends. Further out it fails
the figure, so a reference clock that stops part way is reported, not read
as a pass on the edges before the stop.
