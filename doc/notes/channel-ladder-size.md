# Channel ladder size and run time

The first netlist had a 140 mm trace in 200 sections with the skin and
dielectric branches in every section. It had 17,444 circuit equations, and a
40 ns PRBS transient of the channel alone (ngspice, gear, 4 ps maximum step,
one thread) took 57 s and 1.5 GB. The 1.1 ns trace was also too long for 200
lumped sections: a numpy cascade of the sections was 2.2 dB and 120 degrees off
the analytic line at 20 GHz. The trace was cut to 80 mm with a higher loss per
metre, and the loss branches are lumped at every fourth section with four times
the weight. The same transient then took 13.6 s with 6,759 equations, and the
ngspice .ac is 1.4 dB below the analytic line at 20 GHz, where the loss is
44 dB.
