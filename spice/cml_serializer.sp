* ==============================================================================
* cml_serializer.sp : 8:4 and 4:2 CML serializer, eight streams to E and O
* ==============================================================================

* The eight 1.25 Gb/s streams l0 to l7 leave in that order in every 800 ps.
* sck and mck are f delayed by the skew ladder, the flip-flops capture on the
* falling edge of mck_p, g is the 1.25 GHz phase 200 ps after f_n rises, ce
* rises 100 ps ahead of co, and the 8:4 outputs r0 and r2 change about 200 ps
* after ce rises.
.subckt cml_serializer
+ l0_p l0_n l1_p l1_n l2_p l2_n l3_p l3_n l4_p l4_n l5_p l5_n l6_p l6_n l7_p l7_n
+ f_p f_n sck_p sck_n mck_p mck_n g_p g_n ce_p ce_n co_p co_n
+ r0_p r0_n r1_p r1_n r2_p r2_n r3_p r3_n e_p e_n o_p o_n vbn vcc vss

* ---- flip-flops, capture on the falling edge of mck_p --------------------------
XF0m   l0_p l0_n mck_p mck_n fm0_p fm0_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XF0s   fm0_p fm0_n sck_n sck_p a0_p a0_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XF1m   l1_p l1_n mck_p mck_n fm1_p fm1_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XF1s   fm1_p fm1_n sck_n sck_p a2_p a2_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XF2m   l2_p l2_n mck_p mck_n fm2_p fm2_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XF2s   fm2_p fm2_n sck_n sck_p fa1_p fa1_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XF3m   l3_p l3_n mck_p mck_n fm3_p fm3_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XF3s   fm3_p fm3_n sck_n sck_p fa3_p fa3_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XF4m   l4_p l4_n mck_p mck_n fm4_p fm4_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XF4s   fm4_p fm4_n sck_n sck_p fb0_p fb0_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XF5m   l5_p l5_n mck_p mck_n fm5_p fm5_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XF5s   fm5_p fm5_n sck_n sck_p fb2_p fb2_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XF6m   l6_p l6_n mck_p mck_n fm6_p fm6_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XF6s   fm6_p fm6_n sck_n sck_p fb1_p fb1_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XF7m   l7_p l7_n mck_p mck_n fm7_p fm7_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XF7s   fm7_p fm7_n sck_n sck_p fb3_p fb3_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz

* ---- 1.25 GHz retiming latches ------------------------------------------------
* Group x (muxes 0 and 2) selects a while g_p is high, group y (muxes 1 and 3)
* while f_p is high, 200 ps later. Each input changes mid-way through the
* other input's turn.
XH0    fb0_p fb0_n f_p f_n b0_p b0_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XH2    fb2_p fb2_n f_p f_n b2_p b2_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XG1    fa1_p fa1_n g_p g_n a1_p a1_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XG3    fa3_p fa3_n g_p g_n a3_p a3_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XH1    fb1_p fb1_n f_p f_n fh1_p fh1_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XH3    fb3_p fb3_n f_p f_n fh3_p fh3_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XK1    fh1_p fh1_n g_n g_p b1_p b1_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz
XK3    fh3_p fh3_n g_n g_p b3_p b3_n vbn vcc vss cml_latch units=5 nx=1  $ 0.5 mA at 1.25 GHz

* ---- 8:4 ------------------------------------------------------------------------
XM0    a0_p a0_n b0_p b0_n g_p g_n r0_p r0_n vbn vcc vss cml_mux21 units=5 nx=1  $ 0.5 mA at 1.25 GHz
XM2    a2_p a2_n b2_p b2_n g_p g_n r2_p r2_n vbn vcc vss cml_mux21 units=5 nx=1  $ 0.5 mA at 1.25 GHz
XM1    a1_p a1_n b1_p b1_n f_p f_n r1_p r1_n vbn vcc vss cml_mux21 units=5 nx=1  $ 0.5 mA at 1.25 GHz
XM3    a3_p a3_n b3_p b3_n f_p f_n r3_p r3_n vbn vcc vss cml_mux21 units=5 nx=1  $ 0.5 mA at 1.25 GHz

* ---- 2.5 GHz retiming latches ---------------------------------------------------
* Every latch opens 100 ps after the one ahead of it closes its input, so
* each handover has about 100 ps each side. The odd side takes one latch more
* because co is 100 ps behind ce.
XRea   r0_p r0_n co_n co_p ea_p ea_n vbn vcc vss cml_latch units=15  $ 1.5 mA at 2.5 GHz
XReb   r1_p r1_n co_p co_n eb_p eb_n vbn vcc vss cml_latch units=15  $ 1.5 mA at 2.5 GHz
XRoa1  r2_p r2_n co_n co_p oa1_p oa1_n vbn vcc vss cml_latch units=15  $ 1.5 mA at 2.5 GHz
XRoa   oa1_p oa1_n ce_p ce_n oa_p oa_n vbn vcc vss cml_latch units=15  $ 1.5 mA at 2.5 GHz
XRob1  r3_p r3_n co_p co_n ob1_p ob1_n vbn vcc vss cml_latch units=15  $ 1.5 mA at 2.5 GHz
XRob   ob1_p ob1_n ce_n ce_p ob_p ob_n vbn vcc vss cml_latch units=15  $ 1.5 mA at 2.5 GHz

* ---- 4:2 ------------------------------------------------------------------------
Xe     ea_p ea_n eb_p eb_n ce_p ce_n e_p e_n vbn vcc vss cml_mux21 units=30  $ 3 mA, drives a chain and its wire
Xo     oa_p oa_n ob_p ob_n co_p co_n o_p o_n vbn vcc vss cml_mux21 units=30  $ 3 mA, drives a chain and its wire

* ---- wire estimates -------------------------------------------------------------
* Floorplan of 160 um x 120 um at 0.2 fF/um: 25 um between a latch pair,
* 50 um from a latch to the next stage, 100 um to the 4:2, and the clock
* spines across the array.
XWfm0p fm0_p vss cparasitic c=5f    $ 25 um, master to slave
XWfm0n fm0_n vss cparasitic c=5f    $ 25 um, master to slave
XWfm1p fm1_p vss cparasitic c=5f    $ 25 um, master to slave
XWfm1n fm1_n vss cparasitic c=5f    $ 25 um, master to slave
XWfm2p fm2_p vss cparasitic c=5f    $ 25 um, master to slave
XWfm2n fm2_n vss cparasitic c=5f    $ 25 um, master to slave
XWfm3p fm3_p vss cparasitic c=5f    $ 25 um, master to slave
XWfm3n fm3_n vss cparasitic c=5f    $ 25 um, master to slave
XWfm4p fm4_p vss cparasitic c=5f    $ 25 um, master to slave
XWfm4n fm4_n vss cparasitic c=5f    $ 25 um, master to slave
XWfm5p fm5_p vss cparasitic c=5f    $ 25 um, master to slave
XWfm5n fm5_n vss cparasitic c=5f    $ 25 um, master to slave
XWfm6p fm6_p vss cparasitic c=5f    $ 25 um, master to slave
XWfm6n fm6_n vss cparasitic c=5f    $ 25 um, master to slave
XWfm7p fm7_p vss cparasitic c=5f    $ 25 um, master to slave
XWfm7n fm7_n vss cparasitic c=5f    $ 25 um, master to slave
XWa0p  a0_p  vss cparasitic c=10f   $ 50 um, flip-flop to 8:4
XWa0n  a0_n  vss cparasitic c=10f   $ 50 um, flip-flop to 8:4
XWa2p  a2_p  vss cparasitic c=10f   $ 50 um, flip-flop to 8:4
XWa2n  a2_n  vss cparasitic c=10f   $ 50 um, flip-flop to 8:4
XWfa1p fa1_p vss cparasitic c=5f    $ 25 um, flip-flop to latch
XWfa1n fa1_n vss cparasitic c=5f    $ 25 um, flip-flop to latch
XWfa3p fa3_p vss cparasitic c=5f    $ 25 um, flip-flop to latch
XWfa3n fa3_n vss cparasitic c=5f    $ 25 um, flip-flop to latch
XWfb0p fb0_p vss cparasitic c=5f    $ 25 um, flip-flop to latch
XWfb0n fb0_n vss cparasitic c=5f    $ 25 um, flip-flop to latch
XWfb1p fb1_p vss cparasitic c=5f    $ 25 um, flip-flop to latch
XWfb1n fb1_n vss cparasitic c=5f    $ 25 um, flip-flop to latch
XWfb2p fb2_p vss cparasitic c=5f    $ 25 um, flip-flop to latch
XWfb2n fb2_n vss cparasitic c=5f    $ 25 um, flip-flop to latch
XWfb3p fb3_p vss cparasitic c=5f    $ 25 um, flip-flop to latch
XWfb3n fb3_n vss cparasitic c=5f    $ 25 um, flip-flop to latch
XWfh1p fh1_p vss cparasitic c=5f    $ 25 um, latch to latch
XWfh1n fh1_n vss cparasitic c=5f    $ 25 um, latch to latch
XWfh3p fh3_p vss cparasitic c=5f    $ 25 um, latch to latch
XWfh3n fh3_n vss cparasitic c=5f    $ 25 um, latch to latch
XWa1p  a1_p  vss cparasitic c=10f   $ 50 um, latch to 8:4
XWa1n  a1_n  vss cparasitic c=10f   $ 50 um, latch to 8:4
XWa3p  a3_p  vss cparasitic c=10f   $ 50 um, latch to 8:4
XWa3n  a3_n  vss cparasitic c=10f   $ 50 um, latch to 8:4
XWb0p  b0_p  vss cparasitic c=10f   $ 50 um, latch to 8:4
XWb0n  b0_n  vss cparasitic c=10f   $ 50 um, latch to 8:4
XWb1p  b1_p  vss cparasitic c=10f   $ 50 um, latch to 8:4
XWb1n  b1_n  vss cparasitic c=10f   $ 50 um, latch to 8:4
XWb2p  b2_p  vss cparasitic c=10f   $ 50 um, latch to 8:4
XWb2n  b2_n  vss cparasitic c=10f   $ 50 um, latch to 8:4
XWb3p  b3_p  vss cparasitic c=10f   $ 50 um, latch to 8:4
XWb3n  b3_n  vss cparasitic c=10f   $ 50 um, latch to 8:4
XWr0p  r0_p  vss cparasitic c=10f   $ 50 um, 8:4 to retimer
XWr0n  r0_n  vss cparasitic c=10f   $ 50 um, 8:4 to retimer
XWr1p  r1_p  vss cparasitic c=10f   $ 50 um, 8:4 to retimer
XWr1n  r1_n  vss cparasitic c=10f   $ 50 um, 8:4 to retimer
XWr2p  r2_p  vss cparasitic c=10f   $ 50 um, 8:4 to retimer
XWr2n  r2_n  vss cparasitic c=10f   $ 50 um, 8:4 to retimer
XWr3p  r3_p  vss cparasitic c=10f   $ 50 um, 8:4 to retimer
XWr3n  r3_n  vss cparasitic c=10f   $ 50 um, 8:4 to retimer
XWoa1p oa1_p vss cparasitic c=5f    $ 25 um, latch to latch
XWoa1n oa1_n vss cparasitic c=5f    $ 25 um, latch to latch
XWob1p ob1_p vss cparasitic c=5f    $ 25 um, latch to latch
XWob1n ob1_n vss cparasitic c=5f    $ 25 um, latch to latch
XWeap  ea_p  vss cparasitic c=20f   $ 100 um, retimer to 4:2
XWean  ea_n  vss cparasitic c=20f   $ 100 um, retimer to 4:2
XWebp  eb_p  vss cparasitic c=20f   $ 100 um, retimer to 4:2
XWebn  eb_n  vss cparasitic c=20f   $ 100 um, retimer to 4:2
XWoap  oa_p  vss cparasitic c=20f   $ 100 um, retimer to 4:2
XWoan  oa_n  vss cparasitic c=20f   $ 100 um, retimer to 4:2
XWobp  ob_p  vss cparasitic c=20f   $ 100 um, retimer to 4:2
XWobn  ob_n  vss cparasitic c=20f   $ 100 um, retimer to 4:2
XWfp   f_p   vss cparasitic c=20f   $ 100 um over four latches and two muxes
XWfn   f_n   vss cparasitic c=20f   $ 100 um over four latches and two muxes
XWsckp sck_p  vss cparasitic c=20f   $ 100 um spine over eight slaves
XWsckn sck_n  vss cparasitic c=20f   $ 100 um spine over eight slaves
XWmckp mck_p  vss cparasitic c=20f   $ 100 um spine over eight masters
XWmckn mck_n  vss cparasitic c=20f   $ 100 um spine over eight masters
XWgp   g_p   vss cparasitic c=30f   $ 150 um spine over four latches and two muxes
XWgn   g_n   vss cparasitic c=30f   $ 150 um spine over four latches and two muxes
XWcep  ce_p  vss cparasitic c=20f   $ 100 um over three latches and the 4:2
XWcen  ce_n  vss cparasitic c=20f   $ 100 um over three latches and the 4:2
XWcop  co_p  vss cparasitic c=20f   $ 100 um over four latches and the 4:2
XWcon  co_n  vss cparasitic c=20f   $ 100 um over four latches and the 4:2
XWep   e_p   vss cparasitic c=30f   $ 150 um to the even chain
XWen   e_n   vss cparasitic c=30f   $ 150 um to the even chain
XWop   o_p   vss cparasitic c=30f   $ 150 um to the odd chain
XWon   o_n   vss cparasitic c=30f   $ 150 um to the odd chain

.ends cml_serializer
