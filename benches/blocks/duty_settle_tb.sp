duty_settle_tb : duty sensor filters after full-scale steps, light clock loads

* ==============================================================================
* duty_settle_tb.sp : comparator input settling behind both duty sensors
* ==============================================================================

* ---- supplies and bias ----------------------------------------------------------
vvcc   vcc  0  {vcc}
vvdd   vdd  0  {vdd}
vvss   vss  0  0
iref   vcc  iref 100u
rref   vcc  iref 1meg
xbias  iref vbn vss bias
xcwb   vbn  vss cparasitic c=200f                        $ bias spread over the lane

* ---- bench clocks, 45 % crossing duty, Q 50 ps behind I, 50 ohm per side -------
* The clocks of clock_buffer_tb, held at their crossing for the first 100 ps
* so that every HBT starts near the temperature it runs at.
vip    ip_s 0  pwl(0 {vcc-0.2} 100p {vcc-0.2} 110p {vcc-0.3} 130p {vcc-0.1} 200p {vcc-0.1}
+                  220p {vcc-0.3} 310p {vcc-0.3} r=110p)
vin    in_s 0  pwl(0 {vcc-0.2} 100p {vcc-0.2} 110p {vcc-0.1} 130p {vcc-0.3} 200p {vcc-0.3}
+                  220p {vcc-0.1} 310p {vcc-0.1} r=110p)
vqp    qp_s 0  pwl(0 {vcc-0.2} 150p {vcc-0.2} 160p {vcc-0.3} 180p {vcc-0.1} 250p {vcc-0.1}
+                  270p {vcc-0.3} 360p {vcc-0.3} r=160p)
vqn    qn_s 0  pwl(0 {vcc-0.2} 150p {vcc-0.2} 160p {vcc-0.1} 180p {vcc-0.3} 250p {vcc-0.3}
+                  270p {vcc-0.1} 360p {vcc-0.1} r=160p)
rip    ip_s cki_p 50
rin    in_s cki_n 50
rqp    qp_s ckq_p 50
rqn    qn_s ckq_n 50

* ---- DCC code and swap from the logic, through level_up ---------------------------
.include benches/blocks/duty_settle_sweep.sp
rc0    code0_s b0 200
rc1    code1_s b1 200
rc2    code2_s b2 200
rc3    code3_s b3 200
rc4    code4_s b4 200
rc5    code5_s b5 200
rswp   swap_s  swp 200
xlu0   b0 d0 d0_b vdd vcc vss level_up
xlu1   b1 d1 d1_b vdd vcc vss level_up
xlu2   b2 d2 d2_b vdd vcc vss level_up
xlu3   b3 d3 d3_b vdd vcc vss level_up
xlu4   b4 d4 d4_b vdd vcc vss level_up
xlu5   b5 d5 d5_b vdd vcc vss level_up
xlswp  swp swap swap_b vdd vcc vss level_up

* ---- buffers ----------------------------------------------------------------------
xbuf_i cki_p cki_n ki_p ki_n d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b vbn vcc vss clock_buffer
xbuf_q ckq_p ckq_n kq_p kq_n d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b vbn vcc vss clock_buffer

* ---- clock loads ------------------------------------------------------------------
* The spines and one follower pair a phase stand in for the chains and taps,
* to keep the long holds short to run. The filters settle the same way behind
* any clock load, and duty_sensor_tb carries the lane's loads.
xcsi1  ki_p vss cparasitic c=60f                          $ 300 um to taps and chains
xcsi2  ki_n vss cparasitic c=60f
xcsq1  kq_p vss cparasitic c=60f
xcsq2  kq_n vss cparasitic c=60f
xqip   vcc  ki_p dmi vss npn13G2 Nx=2
xqin   vcc  ki_n dmi vss npn13G2 Nx=2
xmdi   dmi  vbn  vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=3.4p ps=42.7u pd=21.4u
xqqp   vcc  kq_p dmq vss npn13G2 Nx=2
xqqn   vcc  kq_n dmq vss npn13G2 Nx=2
xmdq   dmq  vbn  vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=3.4p ps=42.7u pd=21.4u

* ==============================================================================
* Sensors and their comparators
* ==============================================================================

xsi    ki_p ki_n swap swap_b si_p si_n vbn vcc vss duty_sensor
xsq    kq_p kq_n swap swap_b sq_p sq_n vbn vcc vss duty_sensor

* The sensors swap ahead of their limiters, so each comparator's own swap is
* tied straight. The comparators rest in reset and only load the filters.
vstb   stb 0 0
xlstb  stb clk clk_b vdd vcc vss level_up
xcmpi  si_p si_n vss vcc clk cmp_i vbn vdd vcc vss comparator
xcmpq  sq_p sq_n vss vcc clk cmp_q vbn vdd vcc vss comparator

* The filters start balanced, as a settled loop leaves them.
.ic v(xsi.m_p)={vcc-0.4} v(xsi.m_n)={vcc-0.4} v(si_p)={vcc-0.4} v(si_n)={vcc-0.4}
.ic v(xsq.m_p)={vcc-0.4} v(xsq.m_n)={vcc-0.4} v(sq_p)={vcc-0.4} v(sq_n)={vcc-0.4}

* Off DAC branches leave floating nodes, and the operating point only
* converges with a small shunt conductance on every node.
.option rshunt=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(ki_p) v(ki_n) v(kq_p) v(kq_n) v(xsi.l_p) v(xsi.l_n) v(xsq.l_p) v(xsq.l_n)
+    v(si_p) v(si_n) v(sq_p) v(sq_n)
tran 2p 406n
wrdata settle.dat v(ki_p) v(ki_n) v(kq_p) v(kq_n) v(xsi.l_p) v(xsi.l_n) v(xsq.l_p) v(xsq.l_n)
+    v(si_p) v(si_n) v(sq_p) v(sq_n)
.endc

.end
