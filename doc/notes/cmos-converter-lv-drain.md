# cmos_to_cml: off-side lv drain above 1.32 V

With the cascoded pair, the operating point in cmos_to_cml_tb (typical,
schematic) put the off-side lv drain (mid_n) at 1.35 V while its gate was at
0 V, above the 1.32 V allowed on any sg13_lv terminal pair. The cascode bias
was 1.81 V, and the off cascode carried no current, so its source rose to
about one threshold below the gate.

Two changes brought the node to 0.91 V in the same run: a 20 uA bleed from
vbn on each lv drain keeps the off cascode conducting, and a wider lv diode in
the bias stack lowers the cascode gate to 1.74 V.
