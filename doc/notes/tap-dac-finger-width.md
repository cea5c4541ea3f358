# tap_dac: full-scale current 50 % high

The first tap_dac gave 15.6 mA at code 15 for a 10 mA tap (schematic, typical
corner, DC sweep of the DAC alone with its output held at 0.3 V). The cells
used few wide fingers while the reference diode used 5 um fingers, and the
kit's sg13_lv model changes the current at equal W/L by up to half again
between 5 um and 20 um fingers. The local diode and the PMOS copy added a
further 6 to 8 % through their unequal drain voltages.

Every cell and the local diode now use the same 6.67 um finger, and the PMOS
copy into the local diode is 4:5. The 4:5 ratio also absorbs the short-channel
output conductance, because the cells sit near 0.65 V against 0.37 V on the
diode. After the fix the same DC run gives 10.2 mA at code 15 and 68 uA at
code 1 at 0.65 V (typical), and 9.2 mA at the cold corner.
