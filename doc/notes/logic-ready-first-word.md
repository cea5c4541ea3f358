# Logic: ready ahead of the first data word

`ready` was set by the sequencer on the same edge as `data_enable`. The first
PRBS7 word then passes two flops, the generator's word register and the
`ser_data` register, so the line carried two zero words after `ready` rose.
A reader of the line that starts at `ready`, as the training tool's word
file and the lane bench's recorded words do, would compare the PRBS7
sequence against two idle words first. The old logic bench hid this,
because it skipped leading zero words before comparing.

## Fix

`tx_logic` delays the sequencer's `ready` by the same two flops, so `ready`
and STATUS bit 0 rise on the edge that puts the first PRBS7 word on
`ser_data`. Bring-up grows by one word clock, to 1,795 word clocks (model:
logic bench, case `bringup_typical`). The case `prbs7_sequence` now compares
from the word at which `ready` rises, and `lane_train`'s test compares its
127 words with PRBS7 from seed 0x7F in line order.
