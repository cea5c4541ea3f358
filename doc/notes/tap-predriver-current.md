# tap_predriver: current above its budget

The ten predrivers drew 26 mA against the 18 mA budgeted (1, 1, 4, 2 and
1 mA a column for the taps at -1, -0.5, 0, +0.5 and +1 UI). The main and
+0.5 UI predrivers had been raised to 6 and 3 mA of tail current for
settling, and the input followers added a quarter of each tail on top.

The parameter units now counts the whole current of a predriver in 100 uA:
the tail mirror takes about 69 % of it, each input follower a tenth, and
the two tail bleeds about 3 %. The budget is met with units 10, 10, 40, 20
and 10, the values of the tap table, so tap_array must pass 40 and 20 to the
main and +0.5 UI predrivers in place of 60 and 30. The loads were raised
with the smaller tail to keep the 0.2 V swing.

tap_stress_tb reads the current of all ten predrivers from their own vcc
source (schematic, every sign and data state gives the same figure).

| Corner | Ten predrivers |
|---|---|
| typical | 16.5 mA |
| slow | 15.7 mA |
| fast | 17.7 mA |
| cold | 14.4 mA |

Note that the smaller main and +0.5 UI predrivers settle later than the 6
and 3 mA ones did. The settling figures are kept in the note "tap_predriver:
main and +0.5 UI data settle late at the slow corner".
