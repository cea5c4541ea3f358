# CML boundary benches: operating point

`cml_boundary_tb` (clock buffers, both CML dividers, `cml_to_cmos`, the CMOS
tree, eight converters, the serializer and both latch chains) found no
operating point at the typical corner. The plain Newton solve, dynamic and
true gmin stepping, source stepping and the pseudo-transient all failed, the
log showing "The temperature limiting function received NaN" and then
"Timestep too small" at the initial time point in the input pair of the I
clock buffer. The same deck converged at the cold corner by true gmin
stepping, and `cml_capture_tb` (no CMOS tree) converged at typical the same
way.

The following did not help at typical: a `.ic` or a `.nodeset` on the
dividers' slave outputs (both also broke the cold and capture runs), a
`.nodeset` on vbn and iref alone, one on the bias and clock buffer nodes, a
pseudo-transient of 300 ns with and without a 10 ns or 100 ns supply ramp, a
first operating point at a gmin of 1e-9, and more gmin and source steps. A
pseudo-transient that did converge left vbn 20 mV under the reference diode,
because the bias filter (1 kohm, 20 pF) had not settled, and the block
currents in the transient were about 30% low, so that point was not used.

The benches now take `.nodeset` start values for every node from
`cml_boundary_nodeset.sp`, the operating point of `cml_boundary_tb` at the
cold corner. With it the typical point converged at once. A node that no
longer exists is ignored by ngspice, so the file only needs to be written
again when the circuit changes enough that a corner stops converging.

At the crossed corner fast_mos_slow_rc the point still failed with these
values (true gmin and source stepping, then the pseudo-transient), and it
converged from the fast corner's own point. That run is outside the
committed deck, which keeps the cold corner's values.
