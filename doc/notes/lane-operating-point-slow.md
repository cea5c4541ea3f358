# Lane: no operating point at slow with the new boundary

With the 1.25 Gb/s boundary (eight converters, the flip-flops, the 8:4 and
the clock ladder) the lane's pseudo-transient fails again at the slow
corner. Its first Newton solve prints "The temperature limiting function
received NaN", then a singular matrix at the 1.25 GHz divider's follower
node (`x_tx.xdiv_25.fi2`), and stops with "Transient op failed, timestep
too small" within 20 s of CPU time. The typical, fast and cold corners
start from the stored typical point as before, and the typical and cold
trials carried 256 bits with no error.

Attempts on the slow operating-point deck, each with the 1.5 us
pseudo-transient and 1 ns steps unless stated:

1. `gmin=1e-10`: fails at the first step.
2. `gmin=1e-9`: fails at the first step.
3. `rshunt=1e7` with `gmin=1e-9`: fails at the first step.
4. `.nodeset` values from a solved cold point (same process and rails,
   written by the `oppoint` bench at the cold corner) in place of the
   typical point: fails at the first step.
5. Without KLU: passes the first step and was still in the pseudo-transient
   after 15 minutes of CPU time, about three times the cost with KLU, so it
   was not used for the lane.
6. A 0.2 ns pseudo-transient step: passed the first step; stopped before it
   finished to free the cores.

The cause is not found. The slow corner's PRBS, eye and first-latch rows
stay pending, and the lane bench fails there with ngspice's message.
