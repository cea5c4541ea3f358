# clock_buffer: duty range follows the rppd and MIM corners

The duty range of the DCC DAC is not the same at every corner. In
`clock_buffer_tb` (schematic, both buffers loaded as in the lane) the duty
slope is 0.28% a code at the `slow_mos_fast_rc` corner (40.4 to 58.1% over
the 64 codes) and 0.43% a code at the slow and `fast_mos_slow_rc` corners
(38.1 to 65.5%), against 0.31% in the plan.

The DAC offset is a current step into the first-stage loads, and the
crossings move by that voltage step over the stage's slew rate, so the time
moved per code scales with R1 C1 and the unit current over the tail. Fast
rppd and MIM shrink the range, slow ones stretch it. The same spread was
present before the range was moved, because the fixed units only shift it.

This was not changed. At every corner the correcting code keeps at least 27
codes to either end, so the narrowest range still leaves 8.1% of duty above
50% and 9.6% below it for the comparator offset and input error, and the
widest step (0.44%) leaves at most 0.22% of duty error after correction,
inside the 0.5% budgeted. A unit current derived from an rppd reference
would make the range track R1, and is left open.
