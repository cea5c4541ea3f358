# tap_predriver: main and +0.5 UI data settle late at the slow corner

tap_array_tb at the slow corner (schematic) measured how far ahead of the
selecting clock edge each even predriver output had reached 90 % of its
settled value. With the tap table's 4 and 2 mA a column, the main tap gave
11.2 ps and the +0.5 UI tap 8.6 ps against the 15 ps required, while the
1 mA taps gave 15 to 19 ps. The stand-in latch output crosses 30 ps ahead of
the edge and ends its ramp 20 ps ahead, so only a few picoseconds are left
for the predriver, and these two predrivers load the largest data pairs
(Nx 10 and 6).

The main and +0.5 UI predrivers now run at 6 and 3 mA a column (units 60 and
30), which gives 13.8 ps and 12.0 ps at the slow corner. A run at 8 and 5 mA
gave only 14.2 ps and 13.6 ps for 11 mA more, so the rest is the delay of the
follower and selector rather than the load, and it was not kept. The margin
stays short of 15 ps for these two taps at the slow corner.
