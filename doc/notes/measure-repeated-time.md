# Repeated time stamps in ngspice wrdata files

An RC-filtered PRBS7 deck (50 ohm and 0.7 pF per side, `tran 2p`, run once
in ngspice 45 to check the reader on real output) gave 18 rows out of 16,332
whose time equals that of the row before, all near 26.093 ns. The cause is
that wrdata prints time with nine significant digits, so steps shorter than
about 0.1 fs print as one stamp. The reader accepts non-decreasing time, the
interpolation takes the segment that starts at the last repeated stamp, the
edge finder times a crossing between two equal stamps at that stamp, and the
energy integral walks the current's own segments, so such rows add nothing
and divide by nothing. On that run `lane_measure` gave 260 bits compared, no
errors, an eye of 599.6 mV and 0.969 UI, and 25 pJ/bit from a 2.5 V, 100 mA
source. These figures come from that RC deck alone, which holds no kit
device and is no bench of the lane.
