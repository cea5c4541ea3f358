# Tool tests: shared work folder, long lines and garbled arguments

The `lane_measure` tool test wrote every case into one work folder, so an
edge or eye file left by an earlier run satisfied the check of a later run
that wrote none. Each case now runs in an empty folder of its own, and the
edge file is checked row by row against the edge times of the synthetic
waveform, which also covers the `rising` and `falling` labels.

`prbs_bits` read its arguments with `std::stoul`, which stops at the first
character that is not a digit, so `0x7Fz` was read as 0x7F, and a count of 0
printed an empty line with exit 0. Both arguments must now be whole numbers
with nothing after the digits, the seed 1 to 127 and the count at least 1,
and anything else exits 1.

The first run of the new `prbs_bits` test failed on 4,064 bits, because the
test's reader took the tool's output in 512-byte pieces and counted each as
a line. The reader now collects the whole output before splitting it.
