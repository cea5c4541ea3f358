# tap_predriver: selector Vce above BVCEO

tap_stress_tb (schematic, static data and clocks, codes 15 and 0) read the
largest collector-emitter voltage of the sign selector at 1.40 V (typical),
1.49 V (fast) and 1.52 V (cold), against BVCEO = 1.4 V. The input followers
shift the data down by one Vbe, so the selector emitters sit two Vbe below
vcc while the collectors sit only 0.35 V below it, and Vce is about
2 Vbe - 0.35 V. The selector bases are driven from the followers (about
100 ohm), so the open-base limit is pessimistic, and the kit model's
vce_max of 1.6 V is not reached.

Not fixed. A cascode on the top of the selector cannot be biased between
the selector's base-collector limit and the output low level, and a shift
smaller than one Vbe needs a compensated resistive divider after the
followers, which costs current and delay.
