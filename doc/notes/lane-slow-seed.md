# Lane: slow operating point seeded from the typical point

## Problem

In the CI run on commit f80c12d the lane bench stopped at the slow corner
before its transient: dynamic and true gmin stepping both failed from the
stored slow point (`benches/lane/oppoint/slow.nodeset`, written by `make
oppoint` on commit 5d1b03a), the transient operating point that followed
failed with "timestep too small", and the kit's HBT models reported NaN
from their temperature limiting function. Every lane row at slow was left
unmeasured, among them the eye rows of the specification.

## Cause

`make oppoint` had found that slow point by gmin stepping from the typical
point (732 CPU seconds of true gmin stepping), and gmin stepping from the
slow point itself does not retrace that path. A copy of the CI's slow lane
deck run to its operating point alone (outside the bench, while CI ran)
failed from the slow point, failed from the slow point with plain Newton
and the pseudo-transient (`optran 1 0 0`), and converged from the typical
point by true gmin stepping, with vbn at 0.46657 V.

## Fix

The lane runs at slow are seeded from the typical point and step gmin down
as before, which is the route by which `make oppoint` found the slow point.
No slow point is stored any more, and `make oppoint` writes the typical,
fast and cold points.
