# Lane: no operating point at slow with the new boundary

With the 1.25 Gb/s boundary (eight converters, the flip-flops, the 8:4 and
the clock ladder) the lane's pseudo-transient failed again at the slow
corner. Its first Newton solve printed "The temperature limiting function
received NaN", then a singular matrix at the 1.25 GHz divider's follower
node (`x_tx.xdiv_25.fi2`), and stopped with "Transient op failed, timestep
too small" within 20 s of CPU time. The typical, fast and cold corners
started from the stored typical point as before.

## Attempts

Each attempt ran the slow operating-point deck with the 1.5 us
pseudo-transient and 1 ns steps unless stated.

1. `gmin=1e-10`: fails at the first step.
2. `gmin=1e-9`: fails at the first step.
3. `rshunt=1e7` with `gmin=1e-9`: fails at the first step.
4. `.nodeset` values from a solved cold point (same process and rails,
   written by the `oppoint` bench at the cold corner) in place of the
   typical point: fails at the first step.
5. Without KLU: passes the first step and was still in the pseudo-transient
   after 15 minutes of CPU time, about three times the cost with KLU.
6. A 0.2 ns pseudo-transient step: passed the first step; stopped before it
   finished to free the cores.
7. The slow deck at other temperatures, seeded by the typical point: it
   converges at 27 C and 60 C (285 and 289 CPU s) and fails in the same way
   at 90 C, 95 C and 125 C, also when seeded by the solved 60 C point.
8. Self-heating switched off in a copy of the deck (`selft=0` on every
   npn13G2): still NaN at 125 C, now first at a serializer flip-flop output
   (`x_tx.xser.fm3_n`). The self-heating network is not the cause.
9. A direct Newton solve (`optran 1 0 0`) seeded by a point of another
   corner: at 95 C and 125 C it had not converged after 7 minutes of CPU
   time, and at fast and cold it gave NaN and then poisoned the
   pseudo-transient that followed.
10. The pseudo-transient with 0.5 ns steps at 125 C: fails at the first
    step. With 0.2 ns steps it passes the first step, and gives NaN later,
    stopping with "Transient op failed, timestep too small" after 1,309 CPU s.
11. A ladder of direct Newton solves at the slow process and rails, each
    seeded by the one before: 60 C to 70 C and to 80 C (59 CPU s each), and
    80 C to 85 C (87 CPU s) converge. From 85 C neither 88 C nor 90 C had
    converged after 5 minutes of CPU time, and neither had 90 C without KLU.
12. Newton, then gmin and source stepping, then the pseudo-transient
    (`optran 1 1 1`) at 125 C, seeded by the typical point and by the 85 C
    point: after 25 minutes of CPU time both had printed NaN, singular
    matrices and "Dynamic gmin stepping failed", and were stopped.
13. A plain transient with `uic` at 125 C, started from the 85 C point's
    node voltages for 1.5 us with 1 ns steps, runs without NaN (203 CPU s)
    and ends with `vbn` 0.09 mV from the reference diode (0.11 mV in the
    first lane's slow point). Only floating stack nodes of the CMOS muxes
    still drift there. Its end state is not a solved operating point,
    and the internal nodes of the MOS models (9,447 in the typical point)
    were given no initial values and started from zero.
14. Newton from the end of that transient at 125 C, with `rshunt` at
    1e9, 1e8 and 1e7 ohm: none had converged after 10 minutes of CPU time.
15. Newton, then gmin stepping down to 1e-9 (`optran 1 1 0`, `gmin=1e-9`),
    seeded by the typical point, as the block benches do: Newton and the
    dynamic stepping failed, true gmin stepping completed, and the point
    was found after 1,912 CPU s, with `vbn` 0.075 mV from the reference
    diode. The `blocks` bench's boundary deck (the whole `lane_tx` without
    the channel) finds its slow point the same way in 528 CPU s.
16. Newton from that solved point at 125 C, at the default gmin and at
    1e-9: neither had converged after 3 minutes of CPU time, so at slow the
    lane run must repeat the gmin stepping. Seeded by the solved point, the
    stepping of attempt 15 again took 1,938 CPU s, as long as from the
    typical point.

17. A uic transient from the stored slow point (`.ic` in place of
    `.nodeset`, `tran ... uic`), with 1 ps and with 100 ps print steps:
    "Timestep too small" at the initial timepoint, in an npn13G2 of the
    5 GHz divider and of the I clock buffer, within 50 CPU s. The internal
    nodes of the devices take no initial condition and start from zero.
18. The stored point held as `.ic` without uic (the operating point solved
    with every stored node clamped): not finished after 15 minutes of CPU
    time, and stopped.
19. A profile of that run and of gmin stepping from the stored point
    (`perf record` on the ngspice process) put almost all the time in one
    loop of ngspice itself and not in the device models: for each node that
    has a nodeset (or a clamped initial condition), a search over every node
    of the circuit for its matrix entry, in each Newton iteration in which
    the nodesets are held. With the 7,032 stored nodes of the lane, and 21,141
    equations, one such iteration costs about 4 CPU s against 0.03 s for a
    transient iteration; the typical lane's Newton solve from its stored
    point spent 55 s on 14 iterations.
20. Gmin stepping at slow (as attempt 15) with a seed that leaves out the
    channel's 4,346 nodes (linear, and solved at once): converged in 731 CPU
    s instead of 1,912.
21. Gmin stepping at slow with a seed that also leaves out the temperature
    rise (`t`) and substrate (`s1`) nets of every npn13G2 and the thermal
    net (`dt`) of every resistor, 1,570 nodes in all: converged in 116 CPU s.
    Seeded by its own result, 133 s; seeded by the typical point cut the
    same way, 259 s. Newton alone from its own result still fails (33 s,
    NaN and a singular matrix at `x_tx.xdiv_25.fi2`), so gmin stepping
    stays at slow. The point found has the 1.25 GHz divider and two
    serializer flip-flops in the other of their two states than the point
    of attempt 15; the lane's clocks all come from that divider, so both
    states are the lane's own.
22. A seed of only the 172 top-level nodes and the bias: dynamic and true
    gmin stepping failed, and the pseudo-transient that followed stopped
    with "timestep too small", in 234 CPU s. The seed is needed, not only
    its cost.

## Cause

The failure depends on the temperature and not on the seed, and it is not
the self-heating network. The nodes named as singular are the follower sink
of the 1.25 GHz divider (`x_tx.xdiv_25.fi2`) and, with self-heating off, a
master-to-slave output of a serializer flip-flop (`x_tx.xser.fm3_n`), both
parts of the new boundary. The model code was not read, so the device whose
evaluation first gives NaN is not known, and that cause is not found.

The cost of the slow point, which kept it out of CI, had a cause of its own
that is found (attempt 19): the nodesets. ngspice holds every nodeset in
each Newton iteration of the first phase of every solve, and for each one
searches all nodes, so the cost grows with the product of the two counts.

## Fix

Each corner has a stored point (`benches/lane/oppoint/`, written by `make
oppoint`), found from the typical point: by the pseudo-transient at
typical, fast and cold, and by gmin stepping down to 1e-9 at slow. The
generator leaves out the channel and the devices' thermal and substrate
nets (attempt 21), so each point holds about 1,570 nodes. The lane run
starts Newton from the stored point of its corner at typical, fast and cold,
and gmin stepping from it at slow, both in the lane run and in the energy
run. The energy run starts at the preset's codes and moves to its own at
0.2 ns, during reset, because Newton from the stored point at other codes
gave NaN at typical. No kit model is edited.
