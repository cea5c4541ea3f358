# CMOS launch path: delay and spread over budget

cmos_launch_tb (schematic) measures the delay from the 1.25 GHz CK-level
clock crossing at the cml_to_cmos input to the CML crossing at a cmos_to_cml
output, through a third-stage cmos_mux21. The mean of the rising and falling
stream edges was 489 ps at typical, 684 ps at slow, 352 ps at fast and 752 ps
at cold. The budget is 250 ps at typical with at most 150 ps of spread, and
the runs give 400 ps of spread, so neither is met.

The path holds about nine CMOS gate delays (three in cml_to_cmos, three from
ck to y in the mux and two before the pair in cmos_to_cml), each between 40
and 80 ps at typical. cml_to_cmos alone is 214 ps at typical and 381 ps at
cold, because its self-biased first stage runs on a 0.25 V input. Enlarging
the select inverters of the mux saved 25 ps at typical. No fix is in place.

The boundary has since moved to 1.25 Gb/s with a fixed capture phase (note
"CMOS-to-CML boundary at 1.25 Gb/s: timing"), and `cml_core_tb` and
`cml_window_tb` were replaced by `cml_boundary_tb` and `cml_capture_tb`.
