* ==============================================================================
* cmos_mux21.sp : retimed 2:1 mux, a on ck low, b on ck high
* ==============================================================================

* The drive parameter scales the output inverter only: 1 for the first two
* tree stages, 3 for the stage that feeds the CML converters.
.subckt cmos_mux21 a b ck y vdd vss drive=1

* ---- clock buffers ---------------------------------------------------------------
xmckbp   ckb       ck        vdd      vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ ten gates and the select
xmckbn   ckb       ck        vss      vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ half the pmos
xmckip   cki       ckb       vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same load as ckb
xmckin   cki       ckb       vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half the pmos
* The select takes ckb and a gate-delayed copy of ck, so both select devices
* switch together and the output edge does not depend on the data.
xmcktn   ck        vdd       ckt      vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ always on, delay matched to the ckb inverter
xmcktp   ck        vss       ckt      vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ always on, delay matched to the ckb inverter

* ---- flip-flop fa, rising edge ------------------------------------------------
xmfainn  a         ckb       fa_master vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ master input gate
xmfainp  a         cki       fa_master vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ master input gate
xmfamp   fa_master_b fa_master vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ unit inverter
xmfamn   fa_master_b fa_master vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit inverter
xmfamkp  fa_master_k fa_master_b vdd      vdd  sg13_lv_pmos  w=0.3u   l=0.26u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
xmfamkn  fa_master_k fa_master_b vss      vss  sg13_lv_nmos  w=0.3u   l=0.26u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
xmfamkgn fa_master_k cki       fa_master vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper gate
xmfamkgp fa_master_k ckb       fa_master vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ keeper gate
xmfasln  fa_master_b cki       fa_slave vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ slave input gate
xmfaslp  fa_master_b ckb       fa_slave vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ slave input gate
xmfasp   a_held    fa_slave  vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ unit inverter
xmfasn   a_held    fa_slave  vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit inverter
xmfaskp  fa_slave_k a_held    vdd      vdd  sg13_lv_pmos  w=0.3u   l=0.26u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
xmfaskn  fa_slave_k a_held    vss      vss  sg13_lv_nmos  w=0.3u   l=0.26u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
xmfaskgn fa_slave_k ckb       fa_slave vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper gate
xmfaskgp fa_slave_k cki       fa_slave vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ keeper gate

* ---- flip-flop fb, rising edge ------------------------------------------------
xmfbinn  b         ckb       fb_master vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ master input gate
xmfbinp  b         cki       fb_master vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ master input gate
xmfbmp   fb_master_b fb_master vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ unit inverter
xmfbmn   fb_master_b fb_master vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit inverter
xmfbmkp  fb_master_k fb_master_b vdd      vdd  sg13_lv_pmos  w=0.3u   l=0.26u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
xmfbmkn  fb_master_k fb_master_b vss      vss  sg13_lv_nmos  w=0.3u   l=0.26u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
xmfbmkgn fb_master_k cki       fb_master vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper gate
xmfbmkgp fb_master_k ckb       fb_master vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ keeper gate
xmfbsln  fb_master_b cki       fb_slave vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ slave input gate
xmfbslp  fb_master_b ckb       fb_slave vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ slave input gate
xmfbsp   b_held    fb_slave  vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ unit inverter
xmfbsn   b_held    fb_slave  vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit inverter
xmfbskp  fb_slave_k b_held    vdd      vdd  sg13_lv_pmos  w=0.3u   l=0.26u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
xmfbskn  fb_slave_k b_held    vss      vss  sg13_lv_nmos  w=0.3u   l=0.26u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
xmfbskgn fb_slave_k ckb       fb_slave vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper gate
xmfbskgp fb_slave_k cki       fb_slave vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ keeper gate

* ---- half-period latch on b, open while ck is low -------------------------------
xmlinn   b_held    ckb       b_latch  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ latch input gate
xmlinp   b_held    cki       b_latch  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ latch input gate
xmlop    b_latch_b b_latch   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ unit inverter
xmlon    b_latch_b b_latch   vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit inverter
xmlkp    b_latch_k b_latch_b vdd      vdd  sg13_lv_pmos  w=0.3u   l=0.26u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
xmlkn    b_latch_k b_latch_b vss      vss  sg13_lv_nmos  w=0.3u   l=0.26u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
xmlkgn   b_latch_k cki       b_latch  vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper gate
xmlkgp   b_latch_k ckb       b_latch  vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ keeper gate
* One more inverter delays b_late past the select change at the falling edge.
xmldp    b_late    b_latch_b vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ unit inverter
xmldn    b_late    b_latch_b vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit inverter

* ---- output select, clocked inverters -----------------------------------------
xmsap1   sel_a_p   a_held    vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ stacked, four times the unit
xmsap2   y_b       ckt       sel_a_p  vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ stacked, four times the unit
xmsan2   y_b       ckb       sel_a_n  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ stacked, four times the unit
xmsan1   sel_a_n   a_held    vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ stacked, four times the unit
xmsbp1   sel_b_p   b_late    vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ stacked, four times the unit
xmsbp2   y_b       ckb       sel_b_p  vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ stacked, four times the unit
xmsbn2   y_b       ckt       sel_b_n  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ stacked, four times the unit
xmsbn1   sel_b_n   b_late    vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ stacked, four times the unit

* ---- output driver -------------------------------------------------------------
xmyp     y         y_b       vdd      vdd  sg13_lv_pmos  w={1.2u*drive} l=0.13u  ng=1 as={1.2u*drive*0.34u} ad={1.2u*drive*0.34u} ps={2*1.2u*drive+0.68u} pd={2*1.2u*drive+0.68u}  $ next-stage flop inputs and wire at drive 1
xmyn     y         y_b       vss      vss  sg13_lv_nmos  w={0.6u*drive} l=0.13u  ng=1 as={0.6u*drive*0.34u} ad={0.6u*drive*0.34u} ps={2*0.6u*drive+0.68u} pd={2*0.6u*drive+0.68u}  $ half the pmos

.ends cmos_mux21
