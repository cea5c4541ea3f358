* ==============================================================================
* duty_sensor.sp : swap, limiter and RC filter on one clock pair
* ==============================================================================

.subckt duty_sensor ck_p ck_n swap swap_b out_p out_n vbn vcc vss

* ==============================================================================
* Swap, 1 mA
* ==============================================================================

* Two input pairs run all the time, one straight and one crossed. Cascodes
* steer the straight pair to the shared loads and the crossed pair to cm1
* while swap is low, and the other way round while it is high, so the tails
* and vbn never see the swap. Every device whose base is on ck_p has a 9 %
* shorter emitter, about 2 mV of offset at 27 C. Both pairs then read the
* crossing late by the same amount in either state, so the mean of the two
* search halves keeps that offset. It makes up for the slower input devices
* below, and the loops land 0.2 % under to 0.2 % over 50 % at the four
* corners, not on the nearest code (notes "Duty sensor: limited copy and
* rounding offset" and "Duty sensor: mismatch that follows the clock").
*
* Each input device is four Nx=1 devices in parallel. The kit's models give
* every instance its own 10 % area mismatch whatever its size, and the mean of
* the two halves keeps half the difference between the straight and the
* crossed pair, so only separate instances bring it down (note "Duty sensor:
* mismatch that follows the clock").
xqsp1  x1   ck_p es   vss npn13G2l Nx=1 le=1.0u     $ straight, offset device, 0.12 um2
xqsp2  x1   ck_p es   vss npn13G2l Nx=1 le=1.0u     $ as above
xqsp3  x1   ck_p es   vss npn13G2l Nx=1 le=1.0u     $ as above
xqsp4  x1   ck_p es   vss npn13G2l Nx=1 le=1.0u     $ as above
xqsn1  x2   ck_n es   vss npn13G2l Nx=1 le=1.10u    $ straight
xqsn2  x2   ck_n es   vss npn13G2l Nx=1 le=1.10u    $ as above
xqsn3  x2   ck_n es   vss npn13G2l Nx=1 le=1.10u    $ as above
xqsn4  x2   ck_n es   vss npn13G2l Nx=1 le=1.10u    $ as above
xqxp1  x3   ck_p ex   vss npn13G2l Nx=1 le=1.0u     $ crossed, offset device, 0.12 um2
xqxp2  x3   ck_p ex   vss npn13G2l Nx=1 le=1.0u     $ as above
xqxp3  x3   ck_p ex   vss npn13G2l Nx=1 le=1.0u     $ as above
xqxp4  x3   ck_p ex   vss npn13G2l Nx=1 le=1.0u     $ as above
xqxn1  x4   ck_n ex   vss npn13G2l Nx=1 le=1.10u    $ crossed
xqxn2  x4   ck_n ex   vss npn13G2l Nx=1 le=1.10u    $ as above
xqxn3  x4   ck_n ex   vss npn13G2l Nx=1 le=1.10u    $ as above
xqxn4  x4   ck_n ex   vss npn13G2l Nx=1 le=1.10u    $ as above
xmts   es   vbn  vss  vss sg13_lv_nmos w=10u l=0.5u ng=2 m=5
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                  $ 0.5 mA, five vbn units, under 0.3 V at the cold corner
xmtx   ex   vbn  vss  vss sg13_lv_nmos w=10u l=0.5u ng=2 m=5
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                  $ as xmts

* ---- steering cascodes ---------------------------------------------------------
xqs1   a_n  g1   x1   vss npn13G2 Nx=1                    $ straight to the loads while g1 is high
xqs2   a_p  g1   x2   vss npn13G2 Nx=1
xqs3   cm1  g2   x1   vss npn13G2 Nx=1                    $ straight to cm1 while g2 is high
xqs4   cm1  g2   x2   vss npn13G2 Nx=1
xqx1   a_p  g2   x3   vss npn13G2 Nx=1                    $ crossed to the loads while g2 is high
xqx2   a_n  g2   x4   vss npn13G2 Nx=1
xqx3   cm1  g1   x3   vss npn13G2 Nx=1                    $ crossed to cm1 while g1 is high
xqx4   cm1  g1   x4   vss npn13G2 Nx=1

* ---- loads -----------------------------------------------------------------------
* Both pairs end in cm1 whichever way they are steered, so cm1 does not move
* with the swap.
xrc1   vcc  cm1  vss rppd w=2u l=1.65u                    $ 250 ohm, 1 mA
xra_p  cm1  a_p  vss rppd w=0.6u l=1.11u                  $ 600 ohm, 0.3 V swing at 0.5 mA
xra_n  cm1  a_n  vss rppd w=0.6u l=1.11u                  $ as xra_p

* ---- cascode bases -----------------------------------------------------------------
* The high level sits 0.37 V under vcc, which leaves the conducting input
* devices about 0.25 V of forward Vbc. The low level turns a cascode off by
* 0.25 V, so under 0.1 % of a pair leaks the wrong way. g1 and g2 carry no
* capacitor, because each swap moves their charge between the two levels, and
* a bench that swaps every ns would pull the levels together.
xrg1   vcc  g_hi vss rppd w=0.5u l=5.7u                   $ 3.1 kohm
xrg2   g_hi g_lo vss rppd w=0.5u l=3.8u                   $ 2.1 kohm
xrg3   g_lo vss  vss rppd w=0.5u l=29.5u                  $ 15.5 kohm, 120 uA in the divider
xcgh   g_hi vcc      cap_cmim w=20u l=20u                 $ 0.6 pF
xcgl   g_lo vcc      cap_cmim w=20u l=20u                 $ as xcgh
xmg1h  g1   swap   g_hi vcc sg13_hv_pmos w=4u l=0.4u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u                $ g1 high while swap is low, about 1.5 kohm
xmg1l  g1   swap_b g_lo vcc sg13_hv_pmos w=4u l=0.4u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmg2h  g2   swap_b g_hi vcc sg13_hv_pmos w=4u l=0.4u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u                $ g2 high while swap is high
xmg2l  g2   swap   g_lo vcc sg13_hv_pmos w=4u l=0.4u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ==============================================================================
* Limiter, 1 mA
* ==============================================================================

* The emitters dip by about 0.13 V at every crossing. xre2 keeps the
* cascode's 60 fF of drain off that node, because the charge it draws is split
* by the pair and shifts the output average by 0.15 % of duty without it.
xq2p   l_p  a_p  e2   vss npn13G2 Nx=1                    $ 1 mA per Nx
xq2n   l_n  a_n  e2   vss npn13G2 Nx=1                    $ as xq2p
xrc2   vcc  cm2  vss rppd w=3u l=1.81u                    $ 180 ohm, keeps Vbc of the pair near 0.23 V
xrl_p  cm2  l_p  vss rppd w=1.5u l=1.46u                  $ 300 ohm, 0.3 V swing
xrl_n  cm2  l_n  vss rppd w=1.5u l=1.46u                  $ as xrl_p
xre2   e2   e2t  vss rppd w=1u l=0.6u                    $ 230 ohm, see below
xmc2   e2t  vbc  t2   vss sg13_hv_nmos w=10u l=0.5u ng=2 m=10
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                  $ the emitter reaches 1.5 V at the fast corner
xmt2   t2   vbn  vss  vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                  $ 1 mA from vbn

* ---- cascode bias, as in clock_buffer -------------------------------------------
xrbc   vcc  vbc  vss rppd w=0.5u l=46u                    $ about 24 kohm, 50 uA
xmhc   vbc  vbc  nbc  vss sg13_hv_nmos w=5u l=0.5u ng=1
+      as=1.7p ad=1.7p ps=10.68u pd=10.68u                $ half the clock_buffer stack
xmlc   nbc  nbc  vss  vss sg13_lv_nmos w=5u l=0.5u ng=1
+      as=1.7p ad=1.7p ps=10.68u pd=10.68u                $ vbn density

* ==============================================================================
* Filter
* ==============================================================================

* The outputs drive comparator gates only, so no DC current flows in any
* resistor and each output settles at the time average of its limiter side.
* l_p falls while ck_p is above ck_n with swap low, so out_p - out_n is
* positive when the crossing duty is under 50 %.
xr1p   l_p  m_p  vss rppd w=0.5u l=38.2u                  $ 20 kohm, 1.5 % of the limiter load
xr1n   l_n  m_n  vss rppd w=0.5u l=38.2u                  $ as xr1p
xc1p   m_p  vss      cap_cmim w=8u l=8u                   $ 0.1 pF, first pole 2 ns
xc1n   m_n  vss      cap_cmim w=8u l=8u                   $ as xc1p
xr2p   m_p  out_p vss rppd w=0.5u l=9.4u                  $ 5 kohm into the comparator's input
xr2n   m_n  out_n vss rppd w=0.5u l=9.4u                  $ as xr2p
xc2p   out_p vss     cap_cmim w=8u l=8u                   $ 0.1 pF
xc2n   out_n vss     cap_cmim w=8u l=8u                   $ as xc2p

.ends duty_sensor
