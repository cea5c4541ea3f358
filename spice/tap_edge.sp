* ==============================================================================
* tap_edge.sp : the drawn block, both latch chains and the main tap's edges
* ==============================================================================

* Both latch chains, the main tap's two pre-drivers and the main tap's even
* and odd column pair with its keep-alive: everything that sets the main
* tap's edges, drawn as one block (layout/tap_edge.py). It is written flat,
* device by device, so that its nets and devices carry the same names in
* this schematic and in the extracted netlist, and the lane's probes read
* either. Each latch is the cml_latch of units=30, each pre-driver the
* tap_predriver of units=40 and the column pair the tap_cell of nx=10 with
* alive=0.008; the reasons for their sizes are given in those files and
* repeated briefly here. The main tap's DAC stays outside (port tail).
*
* The block carries no wire estimate: its nets get their wiring from the
* extraction. The chain copies that leave it (em2 .. op2) keep their route
* estimates in tap_array.
*
* Even chain clocks: Q, Ib, Qb, I, Q; odd chain: Qb, I, Q, Ib, Qb. Each copy
* is half a UI after the one before. The main tap takes the third latch of
* each chain (e0, o0), and its even column is selected while I is high.

.subckt tap_edge e_p e_n o_p o_n cki_p cki_n ckq_p ckq_n
+ em2_p em2_n em1_p em1_n ep1_p ep1_n ep2_p ep2_n
+ om2_p om2_n om1_p om1_n op1_p op1_n op2_p op2_n
+ sign sign_b pad_p pad_n tail vbn vcc vss

* ==============================================================================
* Even latch chain
* ==============================================================================

* ---- latch le1: e to em2, clocked by ckq_p ----
xle1_rp  vcc     em2_p  vss rppd w=4.5u l=1.46u            $ 100 ohm, 0.3 V swing at 3 mA
xle1_rn  vcc     em2_n  vss rppd w=4.5u l=1.46u            $ as xle1_rp
xle1_qd1 em2_n   e_p  le1_trk vss npn13G2 Nx=2         $ track pair, 1.5 mA per Nx near peak fT
xle1_qd2 em2_p   e_n  le1_trk vss npn13G2 Nx=2         $ as xle1_qd1
xle1_qh1 em2_n   em2_p  le1_hld vss npn13G2 Nx=2         $ hold pair, same density
xle1_qh2 em2_p   em2_n  le1_hld vss npn13G2 Nx=2         $ as xle1_qh1
xle1_qc1 le1_trk ckq_p le1_tail vss npn13G2 Nx=2       $ clock pair, whole tail on each phase
xle1_qc2 le1_hld ckq_n le1_tail vss npn13G2 Nx=2       $ as xle1_qc1
xle1_mt  le1_tail vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=30
+        as=3.4p ad=1.7p ps=21.4u pd=10.7u                 $ 3 mA, 30 units of the vbn mirror

* ---- latch le2: em2 to em1, clocked by cki_n ----
xle2_rp  vcc     em1_p  vss rppd w=4.5u l=1.46u            $ 100 ohm, 0.3 V swing at 3 mA
xle2_rn  vcc     em1_n  vss rppd w=4.5u l=1.46u            $ as xle2_rp
xle2_qd1 em1_n   em2_p  le2_trk vss npn13G2 Nx=2         $ track pair, 1.5 mA per Nx near peak fT
xle2_qd2 em1_p   em2_n  le2_trk vss npn13G2 Nx=2         $ as xle2_qd1
xle2_qh1 em1_n   em1_p  le2_hld vss npn13G2 Nx=2         $ hold pair, same density
xle2_qh2 em1_p   em1_n  le2_hld vss npn13G2 Nx=2         $ as xle2_qh1
xle2_qc1 le2_trk cki_n le2_tail vss npn13G2 Nx=2       $ clock pair, whole tail on each phase
xle2_qc2 le2_hld cki_p le2_tail vss npn13G2 Nx=2       $ as xle2_qc1
xle2_mt  le2_tail vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=30
+        as=3.4p ad=1.7p ps=21.4u pd=10.7u                 $ 3 mA, 30 units of the vbn mirror

* ---- latch le3: em1 to e0, clocked by ckq_n ----
xle3_rp  vcc     e0_p  vss rppd w=4.5u l=1.46u            $ 100 ohm, 0.3 V swing at 3 mA
xle3_rn  vcc     e0_n  vss rppd w=4.5u l=1.46u            $ as xle3_rp
xle3_qd1 e0_n   em1_p  le3_trk vss npn13G2 Nx=2         $ track pair, 1.5 mA per Nx near peak fT
xle3_qd2 e0_p   em1_n  le3_trk vss npn13G2 Nx=2         $ as xle3_qd1
xle3_qh1 e0_n   e0_p  le3_hld vss npn13G2 Nx=2         $ hold pair, same density
xle3_qh2 e0_p   e0_n  le3_hld vss npn13G2 Nx=2         $ as xle3_qh1
xle3_qc1 le3_trk ckq_n le3_tail vss npn13G2 Nx=2       $ clock pair, whole tail on each phase
xle3_qc2 le3_hld ckq_p le3_tail vss npn13G2 Nx=2       $ as xle3_qc1
xle3_mt  le3_tail vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=30
+        as=3.4p ad=1.7p ps=21.4u pd=10.7u                 $ 3 mA, 30 units of the vbn mirror

* ---- latch le4: e0 to ep1, clocked by cki_p ----
xle4_rp  vcc     ep1_p  vss rppd w=4.5u l=1.46u            $ 100 ohm, 0.3 V swing at 3 mA
xle4_rn  vcc     ep1_n  vss rppd w=4.5u l=1.46u            $ as xle4_rp
xle4_qd1 ep1_n   e0_p  le4_trk vss npn13G2 Nx=2         $ track pair, 1.5 mA per Nx near peak fT
xle4_qd2 ep1_p   e0_n  le4_trk vss npn13G2 Nx=2         $ as xle4_qd1
xle4_qh1 ep1_n   ep1_p  le4_hld vss npn13G2 Nx=2         $ hold pair, same density
xle4_qh2 ep1_p   ep1_n  le4_hld vss npn13G2 Nx=2         $ as xle4_qh1
xle4_qc1 le4_trk cki_p le4_tail vss npn13G2 Nx=2       $ clock pair, whole tail on each phase
xle4_qc2 le4_hld cki_n le4_tail vss npn13G2 Nx=2       $ as xle4_qc1
xle4_mt  le4_tail vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=30
+        as=3.4p ad=1.7p ps=21.4u pd=10.7u                 $ 3 mA, 30 units of the vbn mirror

* ---- latch le5: ep1 to ep2, clocked by ckq_p ----
xle5_rp  vcc     ep2_p  vss rppd w=4.5u l=1.46u            $ 100 ohm, 0.3 V swing at 3 mA
xle5_rn  vcc     ep2_n  vss rppd w=4.5u l=1.46u            $ as xle5_rp
xle5_qd1 ep2_n   ep1_p  le5_trk vss npn13G2 Nx=2         $ track pair, 1.5 mA per Nx near peak fT
xle5_qd2 ep2_p   ep1_n  le5_trk vss npn13G2 Nx=2         $ as xle5_qd1
xle5_qh1 ep2_n   ep2_p  le5_hld vss npn13G2 Nx=2         $ hold pair, same density
xle5_qh2 ep2_p   ep2_n  le5_hld vss npn13G2 Nx=2         $ as xle5_qh1
xle5_qc1 le5_trk ckq_p le5_tail vss npn13G2 Nx=2       $ clock pair, whole tail on each phase
xle5_qc2 le5_hld ckq_n le5_tail vss npn13G2 Nx=2       $ as xle5_qc1
xle5_mt  le5_tail vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=30
+        as=3.4p ad=1.7p ps=21.4u pd=10.7u                 $ 3 mA, 30 units of the vbn mirror

* ==============================================================================
* Odd latch chain
* ==============================================================================

* ---- latch lo1: o to om2, clocked by ckq_n ----
xlo1_rp  vcc     om2_p  vss rppd w=4.5u l=1.46u            $ 100 ohm, 0.3 V swing at 3 mA
xlo1_rn  vcc     om2_n  vss rppd w=4.5u l=1.46u            $ as xlo1_rp
xlo1_qd1 om2_n   o_p  lo1_trk vss npn13G2 Nx=2         $ track pair, 1.5 mA per Nx near peak fT
xlo1_qd2 om2_p   o_n  lo1_trk vss npn13G2 Nx=2         $ as xlo1_qd1
xlo1_qh1 om2_n   om2_p  lo1_hld vss npn13G2 Nx=2         $ hold pair, same density
xlo1_qh2 om2_p   om2_n  lo1_hld vss npn13G2 Nx=2         $ as xlo1_qh1
xlo1_qc1 lo1_trk ckq_n lo1_tail vss npn13G2 Nx=2       $ clock pair, whole tail on each phase
xlo1_qc2 lo1_hld ckq_p lo1_tail vss npn13G2 Nx=2       $ as xlo1_qc1
xlo1_mt  lo1_tail vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=30
+        as=3.4p ad=1.7p ps=21.4u pd=10.7u                 $ 3 mA, 30 units of the vbn mirror

* ---- latch lo2: om2 to om1, clocked by cki_p ----
xlo2_rp  vcc     om1_p  vss rppd w=4.5u l=1.46u            $ 100 ohm, 0.3 V swing at 3 mA
xlo2_rn  vcc     om1_n  vss rppd w=4.5u l=1.46u            $ as xlo2_rp
xlo2_qd1 om1_n   om2_p  lo2_trk vss npn13G2 Nx=2         $ track pair, 1.5 mA per Nx near peak fT
xlo2_qd2 om1_p   om2_n  lo2_trk vss npn13G2 Nx=2         $ as xlo2_qd1
xlo2_qh1 om1_n   om1_p  lo2_hld vss npn13G2 Nx=2         $ hold pair, same density
xlo2_qh2 om1_p   om1_n  lo2_hld vss npn13G2 Nx=2         $ as xlo2_qh1
xlo2_qc1 lo2_trk cki_p lo2_tail vss npn13G2 Nx=2       $ clock pair, whole tail on each phase
xlo2_qc2 lo2_hld cki_n lo2_tail vss npn13G2 Nx=2       $ as xlo2_qc1
xlo2_mt  lo2_tail vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=30
+        as=3.4p ad=1.7p ps=21.4u pd=10.7u                 $ 3 mA, 30 units of the vbn mirror

* ---- latch lo3: om1 to o0, clocked by ckq_p ----
xlo3_rp  vcc     o0_p  vss rppd w=4.5u l=1.46u            $ 100 ohm, 0.3 V swing at 3 mA
xlo3_rn  vcc     o0_n  vss rppd w=4.5u l=1.46u            $ as xlo3_rp
xlo3_qd1 o0_n   om1_p  lo3_trk vss npn13G2 Nx=2         $ track pair, 1.5 mA per Nx near peak fT
xlo3_qd2 o0_p   om1_n  lo3_trk vss npn13G2 Nx=2         $ as xlo3_qd1
xlo3_qh1 o0_n   o0_p  lo3_hld vss npn13G2 Nx=2         $ hold pair, same density
xlo3_qh2 o0_p   o0_n  lo3_hld vss npn13G2 Nx=2         $ as xlo3_qh1
xlo3_qc1 lo3_trk ckq_p lo3_tail vss npn13G2 Nx=2       $ clock pair, whole tail on each phase
xlo3_qc2 lo3_hld ckq_n lo3_tail vss npn13G2 Nx=2       $ as xlo3_qc1
xlo3_mt  lo3_tail vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=30
+        as=3.4p ad=1.7p ps=21.4u pd=10.7u                 $ 3 mA, 30 units of the vbn mirror

* ---- latch lo4: o0 to op1, clocked by cki_n ----
xlo4_rp  vcc     op1_p  vss rppd w=4.5u l=1.46u            $ 100 ohm, 0.3 V swing at 3 mA
xlo4_rn  vcc     op1_n  vss rppd w=4.5u l=1.46u            $ as xlo4_rp
xlo4_qd1 op1_n   o0_p  lo4_trk vss npn13G2 Nx=2         $ track pair, 1.5 mA per Nx near peak fT
xlo4_qd2 op1_p   o0_n  lo4_trk vss npn13G2 Nx=2         $ as xlo4_qd1
xlo4_qh1 op1_n   op1_p  lo4_hld vss npn13G2 Nx=2         $ hold pair, same density
xlo4_qh2 op1_p   op1_n  lo4_hld vss npn13G2 Nx=2         $ as xlo4_qh1
xlo4_qc1 lo4_trk cki_n lo4_tail vss npn13G2 Nx=2       $ clock pair, whole tail on each phase
xlo4_qc2 lo4_hld cki_p lo4_tail vss npn13G2 Nx=2       $ as xlo4_qc1
xlo4_mt  lo4_tail vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=30
+        as=3.4p ad=1.7p ps=21.4u pd=10.7u                 $ 3 mA, 30 units of the vbn mirror

* ---- latch lo5: op1 to op2, clocked by ckq_n ----
xlo5_rp  vcc     op2_p  vss rppd w=4.5u l=1.46u            $ 100 ohm, 0.3 V swing at 3 mA
xlo5_rn  vcc     op2_n  vss rppd w=4.5u l=1.46u            $ as xlo5_rp
xlo5_qd1 op2_n   op1_p  lo5_trk vss npn13G2 Nx=2         $ track pair, 1.5 mA per Nx near peak fT
xlo5_qd2 op2_p   op1_n  lo5_trk vss npn13G2 Nx=2         $ as xlo5_qd1
xlo5_qh1 op2_n   op2_p  lo5_hld vss npn13G2 Nx=2         $ hold pair, same density
xlo5_qh2 op2_p   op2_n  lo5_hld vss npn13G2 Nx=2         $ as xlo5_qh1
xlo5_qc1 lo5_trk ckq_n lo5_tail vss npn13G2 Nx=2       $ clock pair, whole tail on each phase
xlo5_qc2 lo5_hld ckq_p lo5_tail vss npn13G2 Nx=2       $ as xlo5_qc1
xlo5_mt  lo5_tail vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=30
+        as=3.4p ad=1.7p ps=21.4u pd=10.7u                 $ 3 mA, 30 units of the vbn mirror

* ==============================================================================
* Main tap pre-drivers, units=40 (4 mA a column)
* ==============================================================================

* ---- even pre-driver: e0 to yep, yen ----
xpe_qfp vcc e0_p pe_a_p vss npn13G2 Nx=1                $ input follower, one Vbe down
xpe_qfn vcc e0_n pe_a_n vss npn13G2 Nx=1                $ as xpe_qfp
xpe_rfp pe_a_p vss vss rppd w=2u l=29u                     $ follower load, 0.4 mA
xpe_rfn pe_a_n vss vss rppd w=2u l=29u                     $ as xpe_rfp
xpe_qs1 pe_c_n pe_a_p pe_tail_s vss npn13G2 Nx=4          $ straight selector, 0.7 mA per Nx
xpe_qs2 pe_c_p pe_a_n pe_tail_s vss npn13G2 Nx=4          $ as xpe_qs1
xpe_qx1 pe_c_p pe_a_p pe_tail_x vss npn13G2 Nx=4          $ crossed selector, same size
xpe_qx2 pe_c_n pe_a_n pe_tail_x vss npn13G2 Nx=4          $ crossed selector, same size
xpe_qcp yep pe_cb pe_c_p vss npn13G2 Nx=4              $ cascode, keeps the selector Vce under BVCEO
xpe_qcn yen pe_cb pe_c_n vss npn13G2 Nx=4              $ as xpe_qcp
xpe_rcm1 vcc pe_cb vss rppd w=8u l=1.91u                   $ 70 ohm, 0.2 V for the cascode bases
xpe_rcm2 pe_cb pe_top vss rppd w=8u l=1.36u               $ 53 ohm, the other 0.15 V
xpe_rlp pe_top yep vss rppd w=8u l=2.36u               $ 87 ohm, 0.24 V swing
xpe_rln pe_top yen vss rppd w=8u l=2.36u               $ as xpe_rlp
xpe_mws pe_tail_s sign pe_mid vss sg13_hv_nmos w=180u l=0.45u ng=20 ad=30.6p as=61.2p pd=200.4u ps=400.8u  $ sign switch, about 50 mV drop
xpe_mwx pe_tail_x sign_b pe_mid vss sg13_hv_nmos w=180u l=0.45u ng=20 ad=30.6p as=61.2p pd=200.4u ps=400.8u  $ as xpe_mws
xpe_mt pe_mid vbn vss vss sg13_lv_nmos w=240u l=0.5u ng=48 ad=40.8p as=81.6p pd=256.4u ps=512.8u  $ 40 units of 69 uA in 5u fingers
xpe_rbs pe_tail_s vss vss rppd w=2u l=110u                 $ bleed, 14 kohm on the deselected tail
xpe_rbx pe_tail_x vss vss rppd w=2u l=110u                 $ as xpe_rbs

* ---- odd pre-driver: o0 to yop, yon ----
xpo_qfp vcc o0_p po_a_p vss npn13G2 Nx=1                $ input follower, one Vbe down
xpo_qfn vcc o0_n po_a_n vss npn13G2 Nx=1                $ as xpo_qfp
xpo_rfp po_a_p vss vss rppd w=2u l=29u                     $ follower load, 0.4 mA
xpo_rfn po_a_n vss vss rppd w=2u l=29u                     $ as xpo_rfp
xpo_qs1 po_c_n po_a_p po_tail_s vss npn13G2 Nx=4          $ straight selector, 0.7 mA per Nx
xpo_qs2 po_c_p po_a_n po_tail_s vss npn13G2 Nx=4          $ as xpo_qs1
xpo_qx1 po_c_p po_a_p po_tail_x vss npn13G2 Nx=4          $ crossed selector, same size
xpo_qx2 po_c_n po_a_n po_tail_x vss npn13G2 Nx=4          $ crossed selector, same size
xpo_qcp yop po_cb po_c_p vss npn13G2 Nx=4              $ cascode, keeps the selector Vce under BVCEO
xpo_qcn yon po_cb po_c_n vss npn13G2 Nx=4              $ as xpo_qcp
xpo_rcm1 vcc po_cb vss rppd w=8u l=1.91u                   $ 70 ohm, 0.2 V for the cascode bases
xpo_rcm2 po_cb po_top vss rppd w=8u l=1.36u               $ 53 ohm, the other 0.15 V
xpo_rlp po_top yop vss rppd w=8u l=2.36u               $ 87 ohm, 0.24 V swing
xpo_rln po_top yon vss rppd w=8u l=2.36u               $ as xpo_rlp
xpo_mws po_tail_s sign po_mid vss sg13_hv_nmos w=180u l=0.45u ng=20 ad=30.6p as=61.2p pd=200.4u ps=400.8u  $ sign switch, about 50 mV drop
xpo_mwx po_tail_x sign_b po_mid vss sg13_hv_nmos w=180u l=0.45u ng=20 ad=30.6p as=61.2p pd=200.4u ps=400.8u  $ as xpo_mws
xpo_mt po_mid vbn vss vss sg13_lv_nmos w=240u l=0.5u ng=48 ad=40.8p as=81.6p pd=256.4u ps=512.8u  $ 40 units of 69 uA in 5u fingers
xpo_rbs po_tail_s vss vss rppd w=2u l=110u                 $ bleed, 14 kohm on the deselected tail
xpo_rbx po_tail_x vss vss rppd w=2u l=110u                 $ as xpo_rbs

* ==============================================================================
* Main tap column pair, nx=10 (10 mA full scale)
* ==============================================================================

* The even column conducts while cki_p is high; a high selected input pulls
* current from pad_n.
xqce   even cki_p tail vss npn13G2 Nx=10     $ full tap current, 1 mA per Nx
xqco   odd  cki_n tail vss npn13G2 Nx=10     $ as xqce
xqep   pad_n yep even vss npn13G2 Nx=5       $ 2 mA per Nx, keeps the pad node under 400 fF
xqen   pad_p yen even vss npn13G2 Nx=5       $ as xqep
xqop   pad_n yop odd  vss npn13G2 Nx=5       $ as xqep
xqon   pad_p yon odd  vss npn13G2 Nx=5       $ as xqep

* ---- keep-alive, 0.8 % of the tap on each column ----
xmhe   even even ke vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ diode, drops 0.75 V ahead of the lv sink
xmho   odd  odd  ko vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ as xmhe
xmke   ke vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=16.68u ps=16.68u   $ 80 uA, 10u per 100 uA
xmko   ko vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=16.68u ps=16.68u   $ as xmke

.ends tap_edge
