* ==============================================================================
* tap_array.sp : five taps, termination and pads
* ==============================================================================

* Wire loads come from a compact floorplan: the five tap cells sit in one row
* between the two pads, each predriver pair above its cell and each DAC below.
* Metal 3 and 4 at 0.15 fF/um with neighbours gives the values below.

.subckt tap_array e_p e_n o_p o_n
+ cki_p cki_n ckq_p ckq_n pad_p pad_n
+ s_m1 s_m1_b s_mh s_mh_b s_0 s_0_b s_ph s_ph_b s_p1 s_p1_b
+ m_m1_0 m_m1_1 m_m1_2 m_m1_3 m_mh_0 m_mh_1 m_mh_2 m_mh_3
+ m_0_0 m_0_1 m_0_2 m_0_3 m_ph_0 m_ph_1 m_ph_2 m_ph_3
+ m_p1_0 m_p1_1 m_p1_2 m_p1_3 t0 t1 t2 t3 vbn vdd vcc vss

* ==============================================================================
* Drawn block: both latch chains and the main tap
* ==============================================================================

* tap_edge holds the two latch chains, the main tap's pre-drivers and its
* column pair, and hands the other copies out to the pre-drivers below.
xedge   e_p e_n o_p o_n cki_p cki_n ckq_p ckq_n
+       em2_p em2_n em1_p em1_n ep1_p ep1_n ep2_p ep2_n
+       om2_p om2_n om1_p om1_n op1_p op1_n op2_p op2_n
+       s_0 s_0_b pad_p pad_n tail_0 vbn vcc vss tap_edge

* ==============================================================================
* Predrivers
* ==============================================================================

* units is each pre-driver's whole current in 100 uA: 1, 1, 4, 2 and 1 mA a
* column, 18 mA in all; the main tap's two (4 mA) are in tap_edge. At this budget the main and +0.5 UI data settle late at
* the slow corner (note "tap_predriver: main and +0.5 UI data settle late at
* the slow corner").

xpe_m1  em2_p em2_n yep_m1 yen_m1 s_m1 s_m1_b vbn vcc vss tap_predriver units=10
xpo_m1  om2_p om2_n yop_m1 yon_m1 s_m1 s_m1_b vbn vcc vss tap_predriver units=10
xpe_mh  em1_p em1_n yep_mh yen_mh s_mh s_mh_b vbn vcc vss tap_predriver units=10
xpo_mh  om1_p om1_n yop_mh yon_mh s_mh s_mh_b vbn vcc vss tap_predriver units=10
xpe_ph  ep1_p ep1_n yep_ph yen_ph s_ph s_ph_b vbn vcc vss tap_predriver units=20
xpo_ph  op1_p op1_n yop_ph yon_ph s_ph s_ph_b vbn vcc vss tap_predriver units=20
xpe_p1  ep2_p ep2_n yep_p1 yen_p1 s_p1 s_p1_b vbn vcc vss tap_predriver units=10
xpo_p1  op2_p op2_n yop_p1 yon_p1 s_p1 s_p1_b vbn vcc vss tap_predriver units=10

* ==============================================================================
* Tap cells and DACs
* ==============================================================================

* Taps -1 and +1 take Ib as ck_p, tap -0.5 takes Qb, tap 0 I (in tap_edge)
* and tap +0.5 Q, so each even copy is selected while its latch holds.
xc_m1   yep_m1 yen_m1 yop_m1 yon_m1 cki_n cki_p pad_p pad_n tail_m1 vbn vcc vss tap_cell nx=1
xc_mh   yep_mh yen_mh yop_mh yon_mh ckq_n ckq_p pad_p pad_n tail_mh vbn vcc vss tap_cell nx=1
xc_ph   yep_ph yen_ph yop_ph yon_ph ckq_p ckq_n pad_p pad_n tail_ph vbn vcc vss tap_cell nx=6
xc_p1   yep_p1 yen_p1 yop_p1 yon_p1 cki_n cki_p pad_p pad_n tail_p1 vbn vcc vss tap_cell nx=2

xd_m1   tail_m1 m_m1_0 m_m1_1 m_m1_2 m_m1_3 vbn vdd vss tap_dac fs=10
xd_mh   tail_mh m_mh_0 m_mh_1 m_mh_2 m_mh_3 vbn vdd vss tap_dac fs=10
xd_0    tail_0  m_0_0  m_0_1  m_0_2  m_0_3  vbn vdd vss tap_dac fs=100
xd_ph   tail_ph m_ph_0 m_ph_1 m_ph_2 m_ph_3 vbn vdd vss tap_dac fs=60
xd_p1   tail_p1 m_p1_0 m_p1_1 m_p1_2 m_p1_3 vbn vdd vss tap_dac fs=20

* ==============================================================================
* Termination and pads
* ==============================================================================

xterm   pad_p pad_n t0 t1 t2 t3 vcc vss termination
xpad_p  pad_p vcc vss pad
xpad_n  pad_n vcc vss pad

* ==============================================================================
* Wire loads
* ==============================================================================

* ---- latch chain to predrivers -----------------------------------------------
* Each copy that leaves the drawn block keeps the chain's 20 fF hop estimate
* and 50 um of route (8 fF) to its pre-driver. The main tap's copies e0 and
* o0 and its pre-driver outputs are inside tap_edge, whose extraction gives
* their wiring.
xw_em2p em2_p vss cparasitic c=28f            $ chain hop and 50 um of route
xw_em2n em2_n vss cparasitic c=28f            $ chain hop and 50 um of route
xw_em1p em1_p vss cparasitic c=28f            $ chain hop and 50 um of route
xw_em1n em1_n vss cparasitic c=28f            $ chain hop and 50 um of route
xw_ep1p ep1_p vss cparasitic c=28f            $ chain hop and 50 um of route
xw_ep1n ep1_n vss cparasitic c=28f            $ chain hop and 50 um of route
xw_ep2p ep2_p vss cparasitic c=28f            $ chain hop and 50 um of route
xw_ep2n ep2_n vss cparasitic c=28f            $ chain hop and 50 um of route
xw_om2p om2_p vss cparasitic c=28f            $ chain hop and 50 um of route
xw_om2n om2_n vss cparasitic c=28f            $ chain hop and 50 um of route
xw_om1p om1_p vss cparasitic c=28f            $ chain hop and 50 um of route
xw_om1n om1_n vss cparasitic c=28f            $ chain hop and 50 um of route
xw_op1p op1_p vss cparasitic c=28f            $ chain hop and 50 um of route
xw_op1n op1_n vss cparasitic c=28f            $ chain hop and 50 um of route
xw_op2p op2_p vss cparasitic c=28f            $ chain hop and 50 um of route
xw_op2n op2_n vss cparasitic c=28f            $ chain hop and 50 um of route

* ---- predrivers to tap bases -------------------------------------------------
xw_yem1p yep_m1 vss cparasitic c=3f          $ 20 um of route
xw_yem1n yen_m1 vss cparasitic c=3f          $ 20 um of route
xw_yom1p yop_m1 vss cparasitic c=3f          $ 20 um of route
xw_yom1n yon_m1 vss cparasitic c=3f          $ 20 um of route
xw_yemhp yep_mh vss cparasitic c=3f          $ 20 um of route
xw_yemhn yen_mh vss cparasitic c=3f          $ 20 um of route
xw_yomhp yop_mh vss cparasitic c=3f          $ 20 um of route
xw_yomhn yon_mh vss cparasitic c=3f          $ 20 um of route
xw_yephp yep_ph vss cparasitic c=3f          $ 20 um of route
xw_yephn yen_ph vss cparasitic c=3f          $ 20 um of route
xw_yophp yop_ph vss cparasitic c=3f          $ 20 um of route
xw_yophn yon_ph vss cparasitic c=3f          $ 20 um of route
xw_yep1p yep_p1 vss cparasitic c=3f          $ 20 um of route
xw_yep1n yen_p1 vss cparasitic c=3f          $ 20 um of route
xw_yop1p yop_p1 vss cparasitic c=3f          $ 20 um of route
xw_yop1n yon_p1 vss cparasitic c=3f          $ 20 um of route

* ---- clocks along the row ----------------------------------------------------
xw_ckip cki_p vss cparasitic c=23f           $ 150 um along three cells
xw_ckin cki_n vss cparasitic c=23f           $ 150 um along three cells
xw_ckqp ckq_p vss cparasitic c=15f           $ 100 um along two cells
xw_ckqn ckq_n vss cparasitic c=15f           $ 100 um along two cells

* ---- DAC to tail -------------------------------------------------------------
xw_tm1  tail_m1 vss cparasitic c=2f          $ 10 um of route
xw_tmh  tail_mh vss cparasitic c=2f          $ 10 um of route
xw_t0   tail_0  vss cparasitic c=2f          $ 10 um of route
xw_tph  tail_ph vss cparasitic c=2f          $ 10 um of route
xw_tp1  tail_p1 vss cparasitic c=2f          $ 10 um of route

* ---- pad bus across the row --------------------------------------------------
xw_padp pad_p vss cparasitic c=30f           $ 200 um of bus
xw_padn pad_n vss cparasitic c=30f           $ 200 um of bus

* ---- static controls and bias ------------------------------------------------
xw_sm1   s_m1   vss cparasitic c=15f         $ 100 um of route
xw_sm1b  s_m1_b vss cparasitic c=15f         $ 100 um of route
xw_smh   s_mh   vss cparasitic c=15f         $ 100 um of route
xw_smhb  s_mh_b vss cparasitic c=15f         $ 100 um of route
xw_s0    s_0    vss cparasitic c=15f         $ 100 um of route
xw_s0b   s_0_b  vss cparasitic c=15f         $ 100 um of route
xw_sph   s_ph   vss cparasitic c=15f         $ 100 um of route
xw_sphb  s_ph_b vss cparasitic c=15f         $ 100 um of route
xw_sp1   s_p1   vss cparasitic c=15f         $ 100 um of route
xw_sp1b  s_p1_b vss cparasitic c=15f         $ 100 um of route
xw_mm10  m_m1_0 vss cparasitic c=15f         $ 100 um of route
xw_mm11  m_m1_1 vss cparasitic c=15f         $ 100 um of route
xw_mm12  m_m1_2 vss cparasitic c=15f         $ 100 um of route
xw_mm13  m_m1_3 vss cparasitic c=15f         $ 100 um of route
xw_mmh0  m_mh_0 vss cparasitic c=15f         $ 100 um of route
xw_mmh1  m_mh_1 vss cparasitic c=15f         $ 100 um of route
xw_mmh2  m_mh_2 vss cparasitic c=15f         $ 100 um of route
xw_mmh3  m_mh_3 vss cparasitic c=15f         $ 100 um of route
xw_m00   m_0_0  vss cparasitic c=15f         $ 100 um of route
xw_m01   m_0_1  vss cparasitic c=15f         $ 100 um of route
xw_m02   m_0_2  vss cparasitic c=15f         $ 100 um of route
xw_m03   m_0_3  vss cparasitic c=15f         $ 100 um of route
xw_mph0  m_ph_0 vss cparasitic c=15f         $ 100 um of route
xw_mph1  m_ph_1 vss cparasitic c=15f         $ 100 um of route
xw_mph2  m_ph_2 vss cparasitic c=15f         $ 100 um of route
xw_mph3  m_ph_3 vss cparasitic c=15f         $ 100 um of route
xw_mp10  m_p1_0 vss cparasitic c=15f         $ 100 um of route
xw_mp11  m_p1_1 vss cparasitic c=15f         $ 100 um of route
xw_mp12  m_p1_2 vss cparasitic c=15f         $ 100 um of route
xw_mp13  m_p1_3 vss cparasitic c=15f         $ 100 um of route
xw_t0c   t0     vss cparasitic c=15f         $ 100 um of route
xw_t1c   t1     vss cparasitic c=15f         $ 100 um of route
xw_t2c   t2     vss cparasitic c=15f         $ 100 um of route
xw_t3c   t3     vss cparasitic c=15f         $ 100 um of route
xw_vbn   vbn    vss cparasitic c=20f         $ 130 um along every block

.ends tap_array
