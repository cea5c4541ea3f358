* ${title}
* ==============================================================================
* output_stage.sp : clock buffers, latch chains, taps and pads of the lane
* ==============================================================================

.include ${header}
.include ${netlist}
.include ${root}/spice/tap_array.sp
.include ${root}/spice/calibration.sp
${extra_includes}

* ---- supplies and reference --------------------------------------------------
v_vcc   vcc 0 {vcc}
v_vdd   vdd 0 {vdd}
i_ref   vcc iref 100u
r_ref   vcc iref 1meg
xbias   iref vbn 0 bias

* ---- bench clocks ------------------------------------------------------------
${clocks}

* ---- codes -------------------------------------------------------------------
${codes}

xls_m1    tap_m1_4 neg_m1 pos_m1 vdd vcc 0 level_up
xls_mh    tap_mh_4 neg_mh pos_mh vdd vcc 0 level_up
xls_zero  tap_zero_4 neg_zero pos_zero vdd vcc 0 level_up
xls_ph    tap_ph_4 neg_ph pos_ph vdd vcc 0 level_up
xls_p1    tap_p1_4 neg_p1 pos_p1 vdd vcc 0 level_up
xls_t0    term0 trim0 trim0_b vdd vcc 0 level_up
xls_t1    term1 trim1 trim1_b vdd vcc 0 level_up
xls_t2    term2 trim2 trim2_b vdd vcc 0 level_up
xls_t3    term3 trim3 trim3_b vdd vcc 0 level_up
xls_i0    dcci0 dci0 dci0_b vdd vcc 0 level_up
xls_i1    dcci1 dci1 dci1_b vdd vcc 0 level_up
xls_i2    dcci2 dci2 dci2_b vdd vcc 0 level_up
xls_i3    dcci3 dci3 dci3_b vdd vcc 0 level_up
xls_i4    dcci4 dci4 dci4_b vdd vcc 0 level_up
xls_i5    dcci5 dci5 dci5_b vdd vcc 0 level_up
xls_q0    dccq0 dcq0 dcq0_b vdd vcc 0 level_up
xls_q1    dccq1 dcq1 dcq1_b vdd vcc 0 level_up
xls_q2    dccq2 dcq2 dcq2_b vdd vcc 0 level_up
xls_q3    dccq3 dcq3 dcq3_b vdd vcc 0 level_up
xls_q4    dccq4 dcq4 dcq4_b vdd vcc 0 level_up
xls_q5    dccq5 dcq5 dcq5_b vdd vcc 0 level_up

* ---- clock buffers, 5 GHz divider and Q/Qb dummy, wired as in lane_tx --------
xbuf_i  cki_p cki_n ki_p ki_n dci0 dci1 dci2 dci3 dci4 dci5
+       dci0_b dci1_b dci2_b dci3_b dci4_b dci5_b vbn vcc 0 clock_buffer
xbuf_q  ckq_p ckq_n kq_p kq_n dcq0 dcq1 dcq2 dcq3 dcq4 dcq5
+       dcq0_b dcq1_b dcq2_b dcq3_b dcq4_b dcq5_b vbn vcc 0 clock_buffer
xdiv_5  ki_p ki_n d1i_p d1i_n d1q_p d1q_n vbn vcc 0 cml_div2
xqdum_p vcc kq_p dum 0 npn13G2 Nx=2
xqdum_n vcc kq_n dum 0 npn13G2 Nx=2
xmdum   dum vbn 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=3.4p ps=42.7u pd=21.4u

* Wire loads of lane_tx. The divider outputs carry their wires only, because
* the retimers behind them are left out here.
xw_ki_p  ki_p  0 cparasitic c=60f
xw_ki_n  ki_n  0 cparasitic c=60f
xw_kq_p  kq_p  0 cparasitic c=60f
xw_kq_n  kq_n  0 cparasitic c=60f
xw_d1i_p d1i_p 0 cparasitic c=20f
xw_d1i_n d1i_n 0 cparasitic c=20f
xw_d1q_p d1q_p 0 cparasitic c=20f
xw_d1q_n d1q_n 0 cparasitic c=20f
xw_vbn   vbn   0 cparasitic c=200f

* ---- E and O from the 4:2 ----------------------------------------------------
* A 3 mA CML output with its 100 ohm load and 30 fF of wire, as the 4:2 muxes
* drive them in the lane.
${data}
r_e_p e_src_p e_p 100
r_e_n e_src_n e_n 100
r_o_p o_src_p o_p 100
r_o_n o_src_n o_n 100
xw_e_p e_p 0 cparasitic c=30f
xw_e_n e_n 0 cparasitic c=30f
xw_o_p o_p 0 cparasitic c=30f
xw_o_n o_n 0 cparasitic c=30f

* ---- calibration blocks, as in lane_tx ----------------------------------------
r_rext  vcc rext 500
xcal    ki_p ki_n kq_p kq_n trim0 trim1 trim2 trim3 rext
+       cmp_strobe cmp_swap term_cmp dcc_cmp_i dcc_cmp_q vbn vdd vcc 0 calibration
c_term_cmp  term_cmp  0 5f
c_dcc_cmp_i dcc_cmp_i 0 5f
c_dcc_cmp_q dcc_cmp_q 0 5f

* ---- latch chains (in the drawn block), taps, termination and pads ----------
xtaps   e_p e_n o_p o_n
+       ki_p ki_n kq_p kq_n pad_p pad_n
+       pos_m1 neg_m1 pos_mh neg_mh pos_zero neg_zero pos_ph neg_ph pos_p1 neg_p1
+       tap_m1_0 tap_m1_1 tap_m1_2 tap_m1_3
+       tap_mh_0 tap_mh_1 tap_mh_2 tap_mh_3
+       tap_zero_0 tap_zero_1 tap_zero_2 tap_zero_3
+       tap_ph_0 tap_ph_1 tap_ph_2 tap_ph_3
+       tap_p1_0 tap_p1_1 tap_p1_2 tap_p1_3
+       trim0 trim1 trim2 trim3 vbn vdd vcc 0 tap_array

* ---- load --------------------------------------------------------------------
${load}

* ---- analysis ----------------------------------------------------------------
.options method=gear reltol=1e-3 klu ${convergence}
.control
${control}
.endc
.end
