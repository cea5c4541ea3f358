# Lane: CPU time a simulated bit

The first lane cost about 12 CPU seconds a simulated bit, and its typical
run did not finish inside the bench's 60-minute time-out on a machine where
other simulations shared the eight cores. Two causes kept the time steps
short. The XSPICE word source makes ngspice cut trtol to 1, so `.option
trtol` had no effect. The pulse clocks and the aggressor PWL set a
breakpoint at every corner of their waveforms, about 300 in 4 ns, and the
step is cut to a tenth after each.

## Fix

The deck sets the control variable `xtrtol=7` before `tran`, and the bench
clocks and the aggressor are B sources of `pwl(time, ...)`, which set no
breakpoints. Gear integration and the 4 ps maximum step are kept.

## Measurement

Both decks were run for 14 ns at the typical corner on the same leaves and
parents (those of the first lane), side by side, on a machine of this kind
whose eight cores were shared with other simulations, so both figures carry
the same load.

| Deck | Time points (accepted, rejected) | Transient iterations | User CPU | CPU a simulated bit |
|---|---|---|---|---|
| First lane | 14,948 (12,773, 2,286) | 47,287 | 1,796 s | 11.9 s |
| Breakpoint-free sources, xtrtol = 7 | 4,188 (3,938, 395) | 17,583 | 793 s | 3.9 s |

The CPU a bit leaves out the operating point: one 300 ns pseudo-transient
(about 125 s) in the first deck and two in the second, which ran its
operating point once more ahead of the transient. The lane bench now runs
it once, inside `tran`, for 1.5 us (note "Lane: no operating point at the
slow and fast corners"), and prints `cpu_seconds_per_bit` from the process
CPU time of the whole run, operating point included.

## Error

The differential waveforms of the two runs were compared from 2 to 14 ns on
a 0.5 ps grid. At the pads the largest difference is 16.1 mV and the RMS
3.6 mV, and the 29 crossings move by 0.13 ps on average, 0.39 ps at most.
At the far end the largest difference is 11.3 mV and the RMS 2.7 mV, and
the 26 crossings arrive 2.5 ps earlier on average, 3.9 ps at most. The
far-end shift grows through the channel ladder, which is now integrated
with longer steps, and is close to a constant delay. The slicer finds the
latency and the sampling phase from the waveform itself, so a constant
delay does not change the bit count or the eye; the 11 mV is about a tenth
of the typical eye height and is taken as the accuracy of the eye figures
from this deck.

## Whole lane after the boundary change

The lane with the 1.25 Gb/s boundary has more devices, a 1.5 us
pseudo-transient and 404 simulated bit times. In the clean-clone CI run
recorded in the README it cost 4.69, 6.00 and 5.81 CPU seconds a simulated
bit at typical, fast and cold, operating point included, with every core of
the machine busy. That is above the 4 asked, and stands as `lane_cpu` in
`signoff/pending`.

## Operating point by Newton from the stored point

The pseudo-transient costs about 285 CPU s of every lane run. With a
stored point for each corner, written at the same codes, the lane run now
starts Newton from its own solution, and the operating-point deck at
typical took 52 CPU s in all, parsing included. A whole typical lane run
made this way took 1,928 CPU s for its 404 bit times, 4.77 s a bit, on a
machine where seven other simulations shared the eight cores (lane bench,
typical, schematic; its energy run failed, see note "Lane: no operating
point at slow with the new boundary"). The saving is smaller than the
spread that the load gives, so `lane_cpu` stays pending with the CI figures.

In the clean-clone CI run on commit 2a18dbd the lane runs, started by
Newton from their stored points, cost 4.05, 5.04 and 4.83 CPU seconds a
simulated bit at typical, fast and cold, against 4.69, 6.00 and 5.81 with
the pseudo-transient in the CI run before, both with every core busy.

## Where the time goes, and looser tolerances

In a typical lane run of this revision (lane bench, typical, schematic, on a
machine with two to five other simulations running) ngspice accepted 10,825
time points and rejected 531 in the 40.4 ns, a mean step of 3.7 ps against
the 4 ps maximum, with 4.6 Newton iterations a point and 85 % of the
analysis time in device evaluation. The step is therefore held by the
maximum, and the cost is the device count times the iterations a point. The
run cost 1,745 CPU s, 4.32 s a simulated bit, of which the Newton solve
from the stored point took 55 s, most of it in ngspice's handling of the
7,032 nodesets (note "Lane: no operating point at slow with the new
boundary", attempt 19). The stored points now hold 1,568 nodes.

The same deck with `vntol=1e-5` and `abstol=1e-10` (ten and a hundred times
the defaults) took 48,783 iterations against 50,107 and 10,822 accepted
points against 10,825, 2.6 % fewer iterations, so the tolerances were left
at their defaults.

Three changes have now been made and measured: the breakpoint-free sources
with `xtrtol`, the Newton start from a stored point, and the looser
tolerances. In the clean-clone CI run on commit 5cd59fe, with no other
simulation running, the lane cost 3.72, 3.64, 4.93 and 4.59 CPU seconds a
simulated bit at typical, slow, fast and cold, and 4.26, 4.20, 5.41 and
5.24 in the run on 06b43ea, which block simulations shared for its first
30 minutes. Fast and cold stay above 4, and `lane_cpu` stays pending.

## The same lane on two machines, and a longer maximum step

The CI run on commit 98a2d1e gave every figure of the CI run on commit
5f71607, whose circuits and benches are the same, but the lane cost 2.44,
2.54, 3.27 and 3.15 CPU seconds a simulated bit at typical, slow, fast and
cold against 5.00, 5.98, 6.80 and 6.38, and the whole CI took 40 minutes
against 89. The same simulations took about twice the CPU time on the
machine of the earlier run, so the figure depends on the machine as much as
on the lane. A typical lane bench run on the machine of the later run
(`signoff sim signoff/lane.toml lane --corner typical`, commit 98a2d1e), with
up to five other single-thread simulations beside it for part of its time,
cost 2.15 CPU seconds a bit.

The extracted drawn block does not make the lane dearer. The typical lane
deck of that run, cut to 8 ns and run by hand side by side on one machine,
took 189 CPU s with the extracted `tap_edge` (2,129 accepted and 68 rejected
time points, 9,611 iterations) and 195 CPU s with its schematic (2,180, 109
and 10,063). Removing the extraction's 56 floating nets, grounding its
coupling capacitors or leaving out every capacitor changed the cost by under
2 %. In a profile of a 3 ns run of the same deck, the PSP103 model of the
kit's MOS devices took about 40 % of the time and the ngspice program
itself, which holds the HBT model and the matrix solver, about 40 %.

A longer maximum step was measured on the same 8 ns deck: 164, 164 and 166
CPU s at 5, 6 and 8 ps against 189 at 4 ps, with more rejected points
(151, 216 and 287). The whole typical lane at 5 ps, run by hand beside the
CI run, took 42,841 iterations against 46,288 (7 % fewer) and gave 0 errors
of 256, an eye of 105.35 mV and 0.777 UI against 108.43 mV and 0.788 UI at
4 ps. A saving of 7 to 13 % for an eye 3.1 mV and 0.012 UI lower is not
worth the change, and the 4 ps step stays. `lane_cpu` stays in
`signoff/pending`.
