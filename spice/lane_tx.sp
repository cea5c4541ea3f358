* ==============================================================================
* lane_tx.sp : whole transmitter lane, serialiser to pads
* ==============================================================================

.subckt lane_tx
+ d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31
+ rst_n clk_word cki_p cki_n ckq_p ckq_n pad_p pad_n
+ tap_m1_0 tap_m1_1 tap_m1_2 tap_m1_3 tap_m1_4
+ tap_mh_0 tap_mh_1 tap_mh_2 tap_mh_3 tap_mh_4
+ tap_zero_0 tap_zero_1 tap_zero_2 tap_zero_3 tap_zero_4
+ tap_ph_0 tap_ph_1 tap_ph_2 tap_ph_3 tap_ph_4
+ tap_p1_0 tap_p1_1 tap_p1_2 tap_p1_3 tap_p1_4
+ term0 term1 term2 term3
+ dcci0 dcci1 dcci2 dcci3 dcci4 dcci5 dccq0 dccq1 dccq2 dccq3 dccq4 dccq5
+ rext cmp_strobe cmp_swap term_cmp dcc_cmp_i dcc_cmp_q
+ iref vdd vcc vss

* ---- bias --------------------------------------------------------------------
xbias   iref vbn vss bias

* ---- code level shifters ------------------------------------------------------
* A tap's sign bit is high for a negative tap, so the inverted output drives
* the straight selector of its pre-drivers.
xls_m1    tap_m1_4 neg_m1 pos_m1 vdd vcc vss level_up
xls_mh    tap_mh_4 neg_mh pos_mh vdd vcc vss level_up
xls_zero  tap_zero_4 neg_zero pos_zero vdd vcc vss level_up
xls_ph    tap_ph_4 neg_ph pos_ph vdd vcc vss level_up
xls_p1    tap_p1_4 neg_p1 pos_p1 vdd vcc vss level_up
xls_t0    term0 trim0 trim0_b vdd vcc vss level_up
xls_t1    term1 trim1 trim1_b vdd vcc vss level_up
xls_t2    term2 trim2 trim2_b vdd vcc vss level_up
xls_t3    term3 trim3 trim3_b vdd vcc vss level_up
xls_i0    dcci0 dci0 dci0_b vdd vcc vss level_up
xls_i1    dcci1 dci1 dci1_b vdd vcc vss level_up
xls_i2    dcci2 dci2 dci2_b vdd vcc vss level_up
xls_i3    dcci3 dci3 dci3_b vdd vcc vss level_up
xls_i4    dcci4 dci4 dci4_b vdd vcc vss level_up
xls_i5    dcci5 dci5 dci5_b vdd vcc vss level_up
xls_q0    dccq0 dcq0 dcq0_b vdd vcc vss level_up
xls_q1    dccq1 dcq1 dcq1_b vdd vcc vss level_up
xls_q2    dccq2 dcq2 dcq2_b vdd vcc vss level_up
xls_q3    dccq3 dcq3 dcq3_b vdd vcc vss level_up
xls_q4    dccq4 dcq4 dcq4_b vdd vcc vss level_up
xls_q5    dccq5 dcq5 dcq5_b vdd vcc vss level_up

* ---- clock buffers -------------------------------------------------------------
xbuf_i  cki_p cki_n ki_p ki_n dci0 dci1 dci2 dci3 dci4 dci5
+       dci0_b dci1_b dci2_b dci3_b dci4_b dci5_b vbn vcc vss clock_buffer
xbuf_q  ckq_p ckq_n kq_p kq_n dcq0 dcq1 dcq2 dcq3 dcq4 dcq5
+       dcq0_b dcq1_b dcq2_b dcq3_b dcq4_b dcq5_b vbn vcc vss clock_buffer

* ---- dividers ------------------------------------------------------------------
* The 5 GHz divider runs on I, so E and O change about 75 ps into the opaque
* half of their first chain latch. The 1.25 GHz divider runs on d1i, which
* puts the 8:4 outputs mid-way through the opaque half of the 2.5 GHz
* retimers. Its followers drive twenty-eight latch and mux clock pairs, so
* they run at 0.6 mA.
xdiv_5  ki_p ki_n d1i_p d1i_n d1q_p d1q_n vbn vcc vss cml_div2
xdiv_25 d1i_p d1i_n d2i_p d2i_n d2q_p d2q_n vbn vcc vss cml_div2 follow=6

* ---- flip-flop clocks and the CMOS clock --------------------------------------------
* The ladder delays d2i to the slaves (sck) and the masters (mck), and drives
* the CMOS clock (lck) from a tap between them. The CMOS clock rises half a
* period from the capture edge, which balances the launch (about 0.5 to
* 1.1 ns over the corners) between the two ends of the flip-flops' window.
xskew   d2i_n d2i_p sck_p sck_n lck_p lck_n mck_p mck_n vbn vcc vss cml_clock_skew
xcvt_ck lck_p lck_n ck125 vdd vcc vss cml_to_cmos

* ---- CMOS tree and converters ---------------------------------------------------
xtree
+ d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31
+ ck125 rst_n s0 s1 s2 s3 s4 s5 s6 s7 clk_word vdd vss cmos_tree
* Stream sk carries d(k), d(k+8), d(k+16) and d(k+24), and within every 800 ps
* the line order is s0, s1, s2 up to s7.
xcvt_0  s0 l0_p l0_n vbn vdd vcc vss cmos_to_cml
xcvt_1  s1 l1_p l1_n vbn vdd vcc vss cmos_to_cml
xcvt_2  s2 l2_p l2_n vbn vdd vcc vss cmos_to_cml
xcvt_3  s3 l3_p l3_n vbn vdd vcc vss cmos_to_cml
xcvt_4  s4 l4_p l4_n vbn vdd vcc vss cmos_to_cml
xcvt_5  s5 l5_p l5_n vbn vdd vcc vss cmos_to_cml
xcvt_6  s6 l6_p l6_n vbn vdd vcc vss cmos_to_cml
xcvt_7  s7 l7_p l7_n vbn vdd vcc vss cmos_to_cml

* ---- serializer: capture on d2i, 8:4 on d2i and d2q, 4:2 on d1i and d1q ---------
xser    l0_p l0_n l1_p l1_n l2_p l2_n l3_p l3_n l4_p l4_n l5_p l5_n l6_p l6_n l7_p l7_n
+       d2i_n d2i_p sck_p sck_n mck_p mck_n d2q_n d2q_p d1i_p d1i_n d1q_n d1q_p
+       r0_p r0_n r1_p r1_n r2_p r2_n r3_p r3_n
+       e_p e_n o_p o_n vbn vcc vss cml_serializer

* ---- latch chains, taps, termination and pads --------------------------------------
* The latch chains (even Q, Ib, Qb, I, Q and odd Qb, I, Q, Ib, Qb) are in the
* drawn block tap_edge, inside tap_array.
xtaps   e_p e_n o_p o_n
+       ki_p ki_n kq_p kq_n pad_p pad_n
+       pos_m1 neg_m1 pos_mh neg_mh pos_zero neg_zero pos_ph neg_ph pos_p1 neg_p1
+       tap_m1_0 tap_m1_1 tap_m1_2 tap_m1_3
+       tap_mh_0 tap_mh_1 tap_mh_2 tap_mh_3
+       tap_zero_0 tap_zero_1 tap_zero_2 tap_zero_3
+       tap_ph_0 tap_ph_1 tap_ph_2 tap_ph_3
+       tap_p1_0 tap_p1_1 tap_p1_2 tap_p1_3
+       trim0 trim1 trim2 trim3 vbn vdd vcc vss tap_array

* ---- calibration: replica, duty sensors and comparators -----------------------------
xcal    ki_p ki_n kq_p kq_n trim0 trim1 trim2 trim3 rext
+       cmp_strobe cmp_swap term_cmp dcc_cmp_i dcc_cmp_q vbn vdd vcc vss calibration

* ---- Q/Qb dummy load -------------------------------------------------------------
* With the 5 GHz divider on I, I/Ib is the heavier pair by about 7.5 fF a side,
* so the dummy sits on Q/Qb.
xqdum_p vcc kq_p dum vss npn13G2 Nx=2                 $ about 7.5 fF of base at 0.1 mA each
xqdum_n vcc kq_n dum vss npn13G2 Nx=2                 $ as xqdum_p
xmdum   dum vbn vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=3.4p ps=42.7u pd=21.4u  $ 0.2 mA, two vbn units

* ---- wire estimates --------------------------------------------------------------
xw_ki_p     ki_p     vss cparasitic c=60f  $ clock spine, 300 um to taps and chains
xw_ki_n     ki_n     vss cparasitic c=60f  $ clock spine, 300 um to taps and chains
xw_kq_p     kq_p     vss cparasitic c=60f  $ clock spine, 300 um to taps and chains
xw_kq_n     kq_n     vss cparasitic c=60f  $ clock spine, 300 um to taps and chains
xw_d1i_p    d1i_p    vss cparasitic c=20f  $ 100 um to the serializer and divider
xw_d1i_n    d1i_n    vss cparasitic c=20f  $ 100 um to the serializer and divider
xw_d1q_p    d1q_p    vss cparasitic c=20f  $ 100 um to the serializer and divider
xw_d1q_n    d1q_n    vss cparasitic c=20f  $ 100 um to the serializer and divider
xw_d2i_p    d2i_p    vss cparasitic c=15f  $ 75 um to the ladder and the serializer
xw_d2i_n    d2i_n    vss cparasitic c=15f  $ 75 um to the ladder and the serializer
xw_lck_p    lck_p    vss cparasitic c=10f  $ 50 um to the converter
xw_lck_n    lck_n    vss cparasitic c=10f  $ 50 um to the converter
xw_d2q_p    d2q_p    vss cparasitic c=15f  $ 75 um to the serializer
xw_d2q_n    d2q_n    vss cparasitic c=15f  $ 75 um to the serializer
xw_ck125    ck125    vss cparasitic c=20f  $ 100 um into the CMOS tree
xw_s0       s0       vss cparasitic c=10f  $ 50 um to the converter
xw_s1       s1       vss cparasitic c=10f  $ 50 um to the converter
xw_s2       s2       vss cparasitic c=10f  $ 50 um to the converter
xw_s3       s3       vss cparasitic c=10f  $ 50 um to the converter
xw_s4       s4       vss cparasitic c=10f  $ 50 um to the converter
xw_s5       s5       vss cparasitic c=10f  $ 50 um to the converter
xw_s6       s6       vss cparasitic c=10f  $ 50 um to the converter
xw_s7       s7       vss cparasitic c=10f  $ 50 um to the converter
xw_l0_p     l0_p     vss cparasitic c=10f  $ 50 um to the flip-flop
xw_l0_n     l0_n     vss cparasitic c=10f  $ 50 um to the flip-flop
xw_l1_p     l1_p     vss cparasitic c=10f  $ 50 um to the flip-flop
xw_l1_n     l1_n     vss cparasitic c=10f  $ 50 um to the flip-flop
xw_l2_p     l2_p     vss cparasitic c=10f  $ 50 um to the flip-flop
xw_l2_n     l2_n     vss cparasitic c=10f  $ 50 um to the flip-flop
xw_l3_p     l3_p     vss cparasitic c=10f  $ 50 um to the flip-flop
xw_l3_n     l3_n     vss cparasitic c=10f  $ 50 um to the flip-flop
xw_l4_p     l4_p     vss cparasitic c=10f  $ 50 um to the flip-flop
xw_l4_n     l4_n     vss cparasitic c=10f  $ 50 um to the flip-flop
xw_l5_p     l5_p     vss cparasitic c=10f  $ 50 um to the flip-flop
xw_l5_n     l5_n     vss cparasitic c=10f  $ 50 um to the flip-flop
xw_l6_p     l6_p     vss cparasitic c=10f  $ 50 um to the flip-flop
xw_l6_n     l6_n     vss cparasitic c=10f  $ 50 um to the flip-flop
xw_l7_p     l7_p     vss cparasitic c=10f  $ 50 um to the flip-flop
xw_l7_n     l7_n     vss cparasitic c=10f  $ 50 um to the flip-flop
xw_vbn      vbn      vss cparasitic c=200f $ bias spread over the lane
xw_pos_m1   pos_m1   vss cparasitic c=5f   $ static sign route
xw_neg_m1   neg_m1   vss cparasitic c=5f   $ static sign route
xw_pos_mh   pos_mh   vss cparasitic c=5f   $ static sign route
xw_neg_mh   neg_mh   vss cparasitic c=5f   $ static sign route
xw_pos_zero pos_zero vss cparasitic c=5f   $ static sign route
xw_neg_zero neg_zero vss cparasitic c=5f   $ static sign route
xw_pos_ph   pos_ph   vss cparasitic c=5f   $ static sign route
xw_neg_ph   neg_ph   vss cparasitic c=5f   $ static sign route
xw_pos_p1   pos_p1   vss cparasitic c=5f   $ static sign route
xw_neg_p1   neg_p1   vss cparasitic c=5f   $ static sign route
xw_trim0    trim0    vss cparasitic c=5f   $ static trim route
xw_trim1    trim1    vss cparasitic c=5f   $ static trim route
xw_trim2    trim2    vss cparasitic c=5f   $ static trim route
xw_trim3    trim3    vss cparasitic c=5f   $ static trim route
xw_dci0     dci0     vss cparasitic c=5f   $ static duty code route
xw_dci0_b   dci0_b   vss cparasitic c=5f   $ static duty code route
xw_dci1     dci1     vss cparasitic c=5f   $ static duty code route
xw_dci1_b   dci1_b   vss cparasitic c=5f   $ static duty code route
xw_dci2     dci2     vss cparasitic c=5f   $ static duty code route
xw_dci2_b   dci2_b   vss cparasitic c=5f   $ static duty code route
xw_dci3     dci3     vss cparasitic c=5f   $ static duty code route
xw_dci3_b   dci3_b   vss cparasitic c=5f   $ static duty code route
xw_dci4     dci4     vss cparasitic c=5f   $ static duty code route
xw_dci4_b   dci4_b   vss cparasitic c=5f   $ static duty code route
xw_dci5     dci5     vss cparasitic c=5f   $ static duty code route
xw_dci5_b   dci5_b   vss cparasitic c=5f   $ static duty code route
xw_dcq0     dcq0     vss cparasitic c=5f   $ static duty code route
xw_dcq0_b   dcq0_b   vss cparasitic c=5f   $ static duty code route
xw_dcq1     dcq1     vss cparasitic c=5f   $ static duty code route
xw_dcq1_b   dcq1_b   vss cparasitic c=5f   $ static duty code route
xw_dcq2     dcq2     vss cparasitic c=5f   $ static duty code route
xw_dcq2_b   dcq2_b   vss cparasitic c=5f   $ static duty code route
xw_dcq3     dcq3     vss cparasitic c=5f   $ static duty code route
xw_dcq3_b   dcq3_b   vss cparasitic c=5f   $ static duty code route
xw_dcq4     dcq4     vss cparasitic c=5f   $ static duty code route
xw_dcq4_b   dcq4_b   vss cparasitic c=5f   $ static duty code route
xw_dcq5     dcq5     vss cparasitic c=5f   $ static duty code route
xw_dcq5_b   dcq5_b   vss cparasitic c=5f   $ static duty code route

.ends lane_tx
