# Tails run above their nominal current

Every NMOS tail mirrors the vbn reference at l = 0.5u, and the tail drains
sit about 0.3 V above the reference drain. In `cml_latch_tb` at the typical
corner the 1.5 mA retiming latch drew 1.66 mA (1.76 mA at the fast corner,
1.50 mA at the cold corner), and `cml_mux21_tb` measured 3.40 mA for a 3 mA
mux. The single-ended swing rises with it, to 0.33 to 0.35 V.

This is not fixed. A longer tail (l = 1u at twice the width) or a cascode
would bring the current back to nominal, but both differ from the lane's
mirror rule, so the choice is left open. The core draws about 11% more than
its nominal current because of it.
