# Lane: no operating point for the whole transmitter

The first lane run at the typical corner stopped before the transient with
"Transient op failed, timestep too small". Dynamic and true gmin stepping and
source stepping all failed, with ngspice naming the input pair of the I clock
buffer. `.option rshunt=1e9`, which serves the block benches, did not help
on the whole lane.

Starting with `uic` and ramped supplies ran, but gave a lane with no tail
current: `bias` holds 20 pF of decoupling on `vbn`, and the 100 uA reference
needs about 100 ns to charge it, so every tail stayed off for the 20 ns run
and the pads sat at 2.47 V.

The lane deck now finds its operating point by ngspice's pseudo-transient
alone (`optran 0 0 0 1n 300n 0`, every source held at its initial value). It
converged in 36 s at the typical corner, with `vbn` at 0.442 V and the pads
at 1.99 and 2.01 V. KLU then runs the transient about 25% faster than the
default solver, with the far-end waveform unchanged to 0.002 mV over a 6 ns
comparison run.
