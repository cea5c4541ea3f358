# cml_to_cmos: delay well above the launch budget

In cmos_from_cml_tb (typical, schematic) the first AC-coupled version, with
two self-biased inverters of 2/1 um, gave 248 ps from the input crossing to
the CMOS clock edge. Probing the stages showed about 50 to 80 ps per stage.
The first stage is the slowest, because it is driven by only 0.25 V of swing
and its output current is small around the trip point.

Wider first stages (12/6 um, 380 fF coupling) and three stages in place of
four brought it to about 200 ps, and a 24/12 um first stage gave no further
gain. The final runs read 214 ps at typical and 381 ps at cold, with the duty
falling from 47.4% at typical to 44.9% at cold. This is not met, and the
launch path as a whole is covered in cmos-launch-spread.md.
