# cmos_to_cml: hv pair starved its tail

The first cmos_to_cml used an sg13_hv_nmos pair (w = 10 um, l = 0.45 um) with
its gates driven directly at CMOS level. In cmos_to_cml_tb at the typical
corner (schematic) the tail node sat at 52 mV, the pair carried 0.44 mA of the
1 mA mirrored from vbn and the output swing was 0.145 V.

The hv device needs more than 1.1 V of gate drive for 1 mA at this width once
body effect is included. A DC sweep of one device (tt, Vg = 1.14 V, source at
0.2 V) gave 133 uA per 10 um, and 73 uA at the cold corner, so a plain hv pair
would need about 140 um per mA.

The pair is now sg13_lv_nmos (w = 10 um) under sg13_hv_nmos cascodes. The
cascode gate comes from a diode stack (one hv and one lv diode, 100 uA through
an rppd from vcc), which holds the lv drains near 0.45 V. The same bench then
gave 0.30 V of swing at 1.04 mA.
