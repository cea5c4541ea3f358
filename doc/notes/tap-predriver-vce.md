# tap_predriver: selector Vce above BVCEO

The first tap_stress_tb runs (schematic, static data and clocks, codes 15
and 0) read the largest collector-emitter voltage of the sign selector at
1.40 V (typical), 1.49 V (fast) and 1.52 V (cold), against BVCEO = 1.4 V.
The input followers shift the data down by one Vbe, so the selector emitters
sat two Vbe below vcc while the collectors sat only 0.35 V below it, and Vce
was about 2 Vbe - 0.35 V.

A cascode pair now sits between the selector and the loads. Its bases sit on
a tap of the level-shift resistor 0.2 V below vcc, so the selector
collectors sit one Vbe lower and the selector Vce is about Vbe - 0.2 V. Both
the selector and the cascode keep a forward Vbc near 0.35 V. The cascode
bases draw only base current from the tap, so no separate bias is needed.

tap_stress_tb now scans every HBT of the ten predrivers (followers, both
selector pairs and the cascodes) in both sign states and both data states,
with the taps, DACs, termination, pads and far-end load in place. The
figures below are schematic.

| Corner | Largest predriver Vce | Device |
|---|---|---|
| typical | 1.131 V | xpe0.xqfn (main-tap input follower) |
| slow | 1.049 V | xpe0.xqfn |
| fast | 1.183 V | xpe0.xqfp |
| cold | 1.189 V | xpe0.xqfn |

The largest Vce is now an input follower with its base at the latch low
level (Vce = 0.3 V + Vbe), and the selectors stay below it. No emitter-base
junction is reverse biased by more than 0.52 V. The crossed corners give
1.195 V (cold_high), 1.035 V (fast_hot_low), 1.119 V (fast_mos_slow_rc) and
1.146 V (slow_mos_fast_rc), again on a main-tap follower.

Switching data adds a little. predriver_settle_tb, with the real latch
chains and clock buffers, takes the largest Vce of every predriver HBT over
its run: 1.187 V at typical, 1.244 V at fast, 1.222 V at cold and 1.111 V at
slow (schematic), each on the follower of the main tap's odd predriver.
