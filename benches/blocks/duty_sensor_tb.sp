duty_sensor_tb : duty sensors on both clock buffers in the lane's loads, DCC code sweep

* ==============================================================================
* duty_sensor_tb.sp : crossing duty and sensor output against the DCC code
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
* Both buffers take the same code. Each code is held straight, then swapped.
.include benches/blocks/duty_sensor_sweep.sp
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

* ==============================================================================
* Loads, wired as in the lane
* ==============================================================================

* ---- 5 GHz divider on I ------------------------------------------------------
xdiv   ki_p ki_n d1i_p d1i_n d1q_p d1q_n vbn vcc vss cml_div2
xcd1   d1i_p vss cparasitic c=20f                        $ 100 um to retimers and divider
xcd2   d1i_n vss cparasitic c=20f
xcd3   d1q_p vss cparasitic c=20f
xcd4   d1q_n vss cparasitic c=20f

* ---- streams into the latch chains -------------------------------------------
* Static data through the serialiser's 100 ohm into the chains inside
* tap_array, as in clock_buffer_tb.
vep    ep_s 0 {vcc}
ven    en_s 0 {vcc-0.3}
vop    op_s 0 {vcc-0.3}
von    on_s 0 {vcc}
rep    ep_s e_p 100
ren    en_s e_n 100
rop    op_s o_p 100
ron    on_s o_n 100

* ---- taps at the centre-and-edge preset, termination code 9 ------------------
vsm1   s_m1    0 0
vsm1b  s_m1_b  0 {vcc}
vsmh   s_mh    0 {vcc}
vsmhb  s_mh_b  0 0
vs0    s_0     0 {vcc}
vs0b   s_0_b   0 0
vsph   s_ph    0 0
vsphb  s_ph_b  0 {vcc}
vsp1   s_p1    0 0
vsp1b  s_p1_b  0 {vcc}
vmhi   m_hi    0 {vdd}
vmlo   m_lo    0 0
vthi   t_hi    0 {vcc}
xtaps  e_p e_n o_p o_n
+      ki_p ki_n kq_p kq_n pad_p pad_n
+      s_m1 s_m1_b s_mh s_mh_b s_0 s_0_b s_ph s_ph_b s_p1 s_p1_b
+      m_hi m_lo  m_lo m_hi
+      m_hi m_hi  m_hi m_hi
+      m_hi m_hi  m_hi m_hi
+      m_hi m_hi  m_lo m_hi
+      m_hi m_hi  m_hi m_hi
+      t_hi m_lo  m_lo t_hi vbn vdd vcc vss tap_array
rfar   pad_p pad_n 100

* ---- Q/Qb dummy load, as wired in the lane -----------------------------------
xqdp   vcc  kq_p dum vss npn13G2 Nx=2
xqdn   vcc  kq_n dum vss npn13G2 Nx=2
xmdum  dum  vbn  vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=3.4p ps=42.7u pd=21.4u

* ---- clock spines ------------------------------------------------------------
xcsi1  ki_p vss cparasitic c=60f                         $ 300 um to taps and chains
xcsi2  ki_n vss cparasitic c=60f
xcsq1  kq_p vss cparasitic c=60f
xcsq2  kq_n vss cparasitic c=60f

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
tran 2p 128.8n
wrdata sweep.dat v(ki_p) v(ki_n) v(kq_p) v(kq_n) v(xsi.l_p) v(xsi.l_n) v(xsq.l_p) v(xsq.l_n)
+    v(si_p) v(si_n) v(sq_p) v(sq_n)
.endc

.end
