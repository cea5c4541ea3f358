# ngspice rusage prints elapsed time, not CPU time

`cpu_seconds_per_bit` first divided the `Total analysis time (seconds)` of the
lane log's `rusage all` printout by the simulated bit times. To check what
that line counts, an RC deck (1 kohm, 1 pF, a 1 ns pulse, `tran 1p 200n`)
was run in ngspice 45 pinned to one core, once alone and once beside a busy
loop on the same core. Alone it printed 1.24 s of analysis time. Beside the
loop it printed 2.86 s, with a transient analysis time of 2.85 s and a total
elapsed time of 2.87 s, while the process used 1.14 s of user and 0.28 s of
system time. `rusage totalcputime` prints the elapsed time as well.

The analysis times in the log are therefore elapsed time. They equal the CPU
cost only when the run has a core to itself, and overstate it when other
simulations share the cores.

## Process CPU time

The figure now uses the CPU time of the ngspice process. The lane bench
reaps each ngspice run with `os.wait4`, which returns the user and system
time the kernel charged to that process, and appends their sum to the run's
log after ngspice exits:

```
Process CPU time (seconds) = 1234.567
```

`cpu_seconds_per_bit` is this time over the simulated bit times. The routine
fails when the line is missing, garbled, negative or zero, when it comes
before the last `rusage all` printout, and when it appears more than once.
A repeated line is refused even with equal values, because each run writes
exactly one and a second means the log holds more than one run. The
`rusage all` printout is still required, as the record that ngspice finished
its analyses, and its elapsed times are checked but not printed.

The case logs `rusage_good.log` and the `rusage_process_*.log` files hold an
analysis time about twice the process CPU time, as on a shared machine, so a
routine that still read the analysis time would miss the known answer by a
factor of 2. The routine and tool tests were run on these logs and on
repeated, misplaced, negative and non-numeric lines built in the test. The
bench itself was not run for this change.
