# comparator: latch memory from a short reset

The first comparator_tb runs (typical, schematic) strobed the comparator at
500 MHz through level_up. level_up rises in about 0.2 ns and falls in about
0.7 ns, so the latch clock was high for 1.5 ns and low for only 0.5 ns. The
decision never changed over a ramp from -8 to +8 mV, in either swap state. A
bench with an ideal clock showed the cause: after a decision the losing
output node was still 0.3 V below vcc when the next evaluation began, and
that head start decided every later strobe the same way.

The strobe now runs at the logic's 312.5 MHz with 1.1 ns high at vdd, which
leaves about 1.5 ns of reset after level_up, and the four reset pmos are
2 um wide instead of 1 um. The triangle then trips within one ramp step of
zero with no mismatch, and the rising and falling trips differ only by the
input's RC lag, which their mean removes.
