# Second aggressor one bit behind the first

`lane_model --aggressors 2` gave the second aggressor PRBS7 seed 0x5A. That
seed starts the first aggressor's pattern (seed 0x35) one bit late, so the
second aggressor added the first one's crosstalk again one UI later rather
than a pattern of its own. On the doublet coupling of the `model_tool` test
(synthetic inputs, no block run), one and two aggressors printed the same
eye height, 193.411 mV, and the same slicer phase, 0.917633 UI, to six
digits.

The second seed is now 0x2C, which starts the victim's pattern 40 bits on,
while the first aggressor (the lane bench's own, seed 0x35) starts it 81
bits on. The three patterns are at least 40 bits apart. On the same inputs
two aggressors now give 190.316 mV at 0.919301 UI against 193.411 mV for one.
The `model_tool` test checks the count with a flat crosstalk of 15 mV from
each aggressor, which takes 30 mV off the 200 mV eye with one and 60 mV with
two.
