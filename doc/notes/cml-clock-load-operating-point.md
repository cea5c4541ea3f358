# clock_load_tb: no operating point at the slow corner

`clock_load_tb` stopped at the slow corner with "Transient op failed,
timestep too small" after the npn13G2 self-heating node returned NaN, once
the lane's I/Ib dummy pair had been added to the bench. Gmin and source
stepping both failed, and every node was NaN.

The bench now sets the bias node and the emitters of the tap clock pairs and
of the dummy pair near their working levels with `.nodeset`, next to the
latch and divider states it already set. The slow corner then solves and
gives 223.8 fF on I/Ib and 215.7 fF on Q/Qb a side (schematic). The
nodesets only move the start of the solve, not the solution.
