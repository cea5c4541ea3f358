# tap_dac: full scale moved with the drain voltage

The first tap_dac switched plain l = 0.5u sg13_lv cells at their gates. A DC
sweep of the main DAC alone (schematic, typical corner) gave 10.20 mA at
0.65 V and 8.35 mA at 0.30 V on its output, about 5 % per 0.1 V, so the
settled tap current followed the tail voltage of its clock pair. The cells
also hung their whole drain capacitance, on or off, on the tail.

Each bit now has its own sg13_lv cascode (l = 0.13u, 10u per 100 uA in
3.33u fingers) above cells at twice the earlier W/L (40u/0.5u per 100 uA in
6.67u fingers), and the bit is switched at the cascode gate. The local
reference diode carries the same cascode and takes its gate from the top, so
its drain sits at the cells' drain voltage, and the PMOS copy into it is
trimmed to 9:10. The cascode gate comes from a 1u/2u diode at 20 uA, which
leaves the cells about 0.1 V at the cold corner and 0.19 V at typical. A
cascode at 5u per 100 uA (half the drain capacitance) was tried in the same
DC sweep and lost 10 % between 0.3 and 0.5 V at the cold corner, because the
narrow fingers need a much larger Vgs there, so it was not used.

`tap_dac_tb` takes the range of each DAC drain from the five taps clocked by
the real clock buffers (duty code 51), at codes 15 and 1 and with both
columns' data high and then low, and then sweeps one DAC of each size alone
over that range. The figures below are schematic.

| Corner | Drain range, code 15 | Drain range, code 1 | Largest change over the range | Smallest drain at a clock crossing |
|---|---|---|---|---|
| typical | 0.571 to 0.657 V | 0.701 to 0.750 V | 0.51 % | 0.581 V |
| cold | 0.316 to 0.400 V | 0.434 to 0.486 V | 1.14 % | 0.327 V |
| slow | 0.565 to 0.635 V | 0.711 to 0.759 V | 0.43 % | 0.576 V |

The limit is a change under 3 % and a drain above 0.15 V at every crossing.
At the fast corner the bench's operating point failed in gmin and source
stepping and the transient operating point had not finished when these
figures were taken, so that corner has no figure yet.
The full scale itself still follows the reference: the main DAC gives
10.05 mA at typical and 9.04 mA at the cold corner.
