# clock_buffer: operating point did not converge

The first run of `clock_buffer_tb` at the typical corner stopped with
"Transient op failed, timestep too small", and every node of the operating
point was NaN. Removing the four chain latches from the load made it
converge, and so did the shunt option alone.

The DAC branches whose two switches are both off leave the cascode drains
floating, and together with the bistable latch loads the Newton iteration
found no start. Every bench that instantiates `clock_buffer` or `cml_div2`
now carries `.option rshunt=1e9`. The shunt (1 Gohm on every node) has no
visible effect on the measured delays.
