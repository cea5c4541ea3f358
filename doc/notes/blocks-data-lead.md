# Blocks bench: tap data lead at the slow corner with a stale duty code

The blocks bench (schematic) measures, for each tap column, the time from
the pre-driver output crossing to the clock edge that selects that column,
with the real latch chains and clock buffers.

With duty code 51 at every corner, the smallest lead at the slow corner was
11.7 ps, under the 15 ps that the architecture asks for (section 5). Code 51
gave a crossing duty near 59 % there, so the two half periods differed by
about 38 ps. With the slow corner's own code (29) the smallest lead is
24.7 ps, and 30.3, 35.0 and 26.7 ps at the typical, fast and cold
corners. The lead depends on the duty code as much as on the pre-drivers,
so it must be read at the code the logic will load.
