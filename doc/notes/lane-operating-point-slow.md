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

## Cause

The failure depends on the temperature and not on the seed, and it is not
the self-heating network. The nodes named as singular are the follower sink
of the 1.25 GHz divider (`x_tx.xdiv_25.fi2`) and, with self-heating off, a
master-to-slave output of a serializer flip-flop (`x_tx.xser.fm3_n`), both
parts of the new boundary. The model code was not read, so the device whose
evaluation first gives NaN is not known, and the cause is not found.

## Fix at the other corners, and what stays open

Each of the typical, fast and cold corners now has a stored point of its
own (`benches/lane/oppoint/`, written by `make oppoint`), found by the
pseudo-transient seeded by the typical point. The lane run starts Newton
from the stored point of its corner, which is already its solution, and
converged at once in trial runs at typical, fast and cold. Newton from the
stored point at the energy run's codes (every tap at full scale, balanced
duty codes) gave NaN at typical, so the energy run starts at the preset's
codes and moves to its own at 0.2 ns, during reset; at typical it then
started at once and gave 36.25 pJ a bit (energy deck alone, schematic).

At slow the deck uses gmin stepping down to 1e-9 (attempt 15), both in
`make oppoint` and in the lane run, since Newton does not converge even from
the solved point. `make oppoint OPPOINT_CORNERS=slow` writes the slow point,
but it is not stored yet: the lane run at slow repeats the stepping, and
that run has not been fitted into CI's time. Until it is, the lane bench
stops at slow and the slow rows stay pending. No kit model is edited.

## Lane run at slow outside CI

With the point written by `make oppoint OPPOINT_CORNERS=slow` (attempt 15,
not stored), the lane bench ran once at slow outside CI, with `signoff sim
signoff/lane.toml lane --corner slow`, on a machine whose eight cores were
shared with a CI run and block benches (lane bench, schematic). Its figures
are listed below.

| Figure | Slow |
|---|---|
| Bits compared, bit errors | 256, 0 |
| Far-end eye height, width | 85.7 mV, 0.815 UI |
| vbn and reference diode at the start | 0.466585 V, 0.466660 V |
| Latency, reset release to far end | 81 UI |
| Launch capture setup, hold | 140.4 ps, 529.0 ps |
| 2.5 GHz retime setup, hold | 261.7 ps, 135.2 ps |
| 4:2 margin, first-latch margin | 86.7 ps, 18.4 ps |
| Energy, every tap at full scale | 32.7 pJ a bit |
| CPU time of the lane run, operating point included | 3,069 s (7.60 s a simulated bit) |
| Wall time of the bench | 56 minutes |

The eye is plotted in `doc/img/eye_slow.png`. The run took 56 minutes
against the lane bench's 90-minute limit, and in CI it would share the
cores with the three other lane corners, so the slow point is stored only
once the slow stepping is made shorter or the run is measured inside CI.
