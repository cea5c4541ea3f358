# Tool test wrote truncated wrdata numbers

The first run of `test_lane_measure` read 467.5 pJ/bit where 30.55 pJ/bit
was expected. Its wrdata writer formatted each time and value pair into a
32-byte buffer, which cut the second number before its exponent, so the vcc
current of -1.15e-01 A was read as -1.15 A. The truncated text was still a
valid number, so the reader could not reject it. The buffer is now 64 bytes,
and the run gives 30.55 pJ/bit.
