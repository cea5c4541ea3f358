clock_skew_tb : I-to-Q skew of the clock buffers with and without the Q/Qb dummy

* ==============================================================================
* clock_skew_tb.sp : I-to-Q skew against the dummy load on Q/Qb
* ==============================================================================

* ---- supplies and bias -------------------------------------------------------
Vcc    vcc  0  {vcc}
Vdd    vdd  0  {vdd}
Vss    vss  0  0
Vbi    vcc  vcci 0
Vbq    vcc  vccq 0
Iref   vcc  iref 100u
Rref   vcc  iref 1meg
Xbias  iref vbn vss bias
XCwb   vbn  vss cparasitic c=200f                        $ bias spread over the lane

* ---- bench clocks, 45 % crossing duty, Q 50 ps behind I, 50 ohm per side -----
Vip    ip_s 0  pulse({vcc-0.3} {vcc-0.1} 0   20p 20p 70p 200p)
Vin    in_s 0  pulse({vcc-0.1} {vcc-0.3} 0   20p 20p 70p 200p)
Vqp    qp_s 0  pulse({vcc-0.3} {vcc-0.1} 50p 20p 20p 70p 200p)
Vqn    qn_s 0  pulse({vcc-0.1} {vcc-0.3} 50p 20p 20p 70p 200p)
Rip    ip_s cki_p 50
Rin    in_s cki_n 50
Rqp    qp_s ckq_p 50
Rqn    qn_s ckq_n 50

* ---- duty codes, both at mid code --------------------------------------------
.param code_i=32 code_q=32
.param i0={floor(code_i/1)  - 2*floor(code_i/2)}
.param i1={floor(code_i/2)  - 2*floor(code_i/4)}
.param i2={floor(code_i/4)  - 2*floor(code_i/8)}
.param i3={floor(code_i/8)  - 2*floor(code_i/16)}
.param i4={floor(code_i/16) - 2*floor(code_i/32)}
.param i5={floor(code_i/32) - 2*floor(code_i/64)}
.param q0={floor(code_q/1)  - 2*floor(code_q/2)}
.param q1={floor(code_q/2)  - 2*floor(code_q/4)}
.param q2={floor(code_q/4)  - 2*floor(code_q/8)}
.param q3={floor(code_q/8)  - 2*floor(code_q/16)}
.param q4={floor(code_q/16) - 2*floor(code_q/32)}
.param q5={floor(code_q/32) - 2*floor(code_q/64)}
Vi0    dci0   0 {vcc*i0}
Vi1    dci1   0 {vcc*i1}
Vi2    dci2   0 {vcc*i2}
Vi3    dci3   0 {vcc*i3}
Vi4    dci4   0 {vcc*i4}
Vi5    dci5   0 {vcc*i5}
Vi0b   dci0_b 0 {vcc*(1-i0)}
Vi1b   dci1_b 0 {vcc*(1-i1)}
Vi2b   dci2_b 0 {vcc*(1-i2)}
Vi3b   dci3_b 0 {vcc*(1-i3)}
Vi4b   dci4_b 0 {vcc*(1-i4)}
Vi5b   dci5_b 0 {vcc*(1-i5)}
Vq0    dcq0   0 {vcc*q0}
Vq1    dcq1   0 {vcc*q1}
Vq2    dcq2   0 {vcc*q2}
Vq3    dcq3   0 {vcc*q3}
Vq4    dcq4   0 {vcc*q4}
Vq5    dcq5   0 {vcc*q5}
Vq0b   dcq0_b 0 {vcc*(1-q0)}
Vq1b   dcq1_b 0 {vcc*(1-q1)}
Vq2b   dcq2_b 0 {vcc*(1-q2)}
Vq3b   dcq3_b 0 {vcc*(1-q3)}
Vq4b   dcq4_b 0 {vcc*(1-q4)}
Vq5b   dcq5_b 0 {vcc*(1-q5)}

* ---- buffers under test ------------------------------------------------------
Xbuf_i cki_p cki_n ki_p ki_n dci0 dci1 dci2 dci3 dci4 dci5
+      dci0_b dci1_b dci2_b dci3_b dci4_b dci5_b vbn vcci vss clock_buffer
Xbuf_q ckq_p ckq_n kq_p kq_n dcq0 dcq1 dcq2 dcq3 dcq4 dcq5
+      dcq0_b dcq1_b dcq2_b dcq3_b dcq4_b dcq5_b vbn vccq vss clock_buffer

* ==============================================================================
* Loads, wired as in the lane
* ==============================================================================

* ---- 5 GHz divider on I ------------------------------------------------------
Xdiv   ki_p ki_n d1i_p d1i_n d1q_p d1q_n vbn vcc vss cml_div2
XCd1   d1i_p vss cparasitic c=20f                        $ 100 um to retimers and divider
XCd2   d1i_n vss cparasitic c=20f                        $ 100 um to retimers and divider
XCd3   d1q_p vss cparasitic c=20f                        $ 100 um to retimers and divider
XCd4   d1q_n vss cparasitic c=20f                        $ 100 um to retimers and divider

* ---- streams into the latch chains -------------------------------------------
* The latch chains (even Q, Ib, Qb, I, Q and odd Qb, I, Q, Ib, Qb) sit in the
* drawn block inside tap_array and take static data through the serialiser's
* 100 ohm. Their clock pairs switch the full tail either way, which is the
* load the buffers see.
Vep    ep_s 0 {vcc}
Ven    en_s 0 {vcc-0.3}
Vop    op_s 0 {vcc-0.3}
Von    on_s 0 {vcc}
Rep    ep_s e_p 100
Ren    en_s e_n 100
Rop    op_s o_p 100
Ron    on_s o_n 100

* ---- taps at the centre-and-edge preset, termination code 9 ------------------
Vsm1   s_m1    0 0
Vsm1b  s_m1_b  0 {vcc}
Vsmh   s_mh    0 {vcc}
Vsmhb  s_mh_b  0 0
Vs0    s_0     0 {vcc}
Vs0b   s_0_b   0 0
Vsph   s_ph    0 0
Vsphb  s_ph_b  0 {vcc}
Vsp1   s_p1    0 0
Vsp1b  s_p1_b  0 {vcc}
Vmhi   m_hi    0 {vdd}
Vmlo   m_lo    0 0
Vthi   t_hi    0 {vcc}
Xtaps  e_p e_n o_p o_n
+      ki_p ki_n kq_p kq_n pad_p pad_n
+      s_m1 s_m1_b s_mh s_mh_b s_0 s_0_b s_ph s_ph_b s_p1 s_p1_b
+      m_hi m_lo  m_lo m_hi
+      m_hi m_hi  m_hi m_hi
+      m_hi m_hi  m_hi m_hi
+      m_hi m_hi  m_lo m_hi
+      m_hi m_hi  m_hi m_hi
+      t_hi m_lo  m_lo t_hi vbn vdd vcc vss tap_array
Rfar   pad_p pad_n 100

* ---- Q/Qb dummy load, as wired in the lane -----------------------------------
* The bench resistors only connect or remove the dummy between two runs.
.param dummy=1
Rdp    kq_p dum_p {1e-3 + (1-dummy)*1e12}
Rdn    kq_n dum_n {1e-3 + (1-dummy)*1e12}
XQdp   vcc  dum_p dum vss npn13G2 Nx=2
XQdn   vcc  dum_n dum vss npn13G2 Nx=2
XMdum  dum  vbn  vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=3.4p ps=42.7u pd=21.4u

* ---- clock spines ------------------------------------------------------------
XCsi1  ki_p vss cparasitic c=60f                         $ 300 um to taps and chains
XCsi2  ki_n vss cparasitic c=60f                         $ 300 um to taps and chains
XCsq1  kq_p vss cparasitic c=60f                         $ 300 um to taps and chains
XCsq2  kq_n vss cparasitic c=60f                         $ 300 um to taps and chains

* Off DAC branches leave floating nodes, and the operating point only
* converges with a small shunt conductance on every node.
.option rshunt=1e9

.control
set num_threads=1

* ---- both buffers at mid code, with and without the dummy --------------------
foreach state 1 0
  alterparam dummy=$state
  reset
  tran 2p 1.25n
  let di = v(ki_p) - v(ki_n)
  let dq = v(kq_p) - v(kq_n)
  meas tran tir when di=0 rise=1 td=0.95n
  meas tran tif when di=0 fall=1 td=0.95n
  meas tran tqr when dq=0 rise=1 td=0.95n
  meas tran tqf when dq=0 fall=1 td=0.95n
  let skew_rise = tqr - tir
  if skew_rise < 0
    let skew_rise = skew_rise + 200p
  end
  let skew_fall = tqf - tif
  if skew_fall < 0
    let skew_fall = skew_fall + 200p
  end
  let skew = (skew_rise + skew_fall) / 2 * 1e12 - 50
  echo "skew_iq_ps_dummy_$state = $&skew"
end

* ---- largest Vce and reverse Veb in the I buffer -----------------------------
let vce_in1  = v(xbuf_i.s1_n) - v(xbuf_i.e1)
let vce_in2  = v(xbuf_i.s1_p) - v(xbuf_i.e1)
let vce_lim1 = v(xbuf_i.s2_n) - v(xbuf_i.e2)
let vce_lim2 = v(xbuf_i.s2_p) - v(xbuf_i.e2)
let vce_out1 = v(vcc) - v(ki_p)
let vce_out2 = v(vcc) - v(ki_n)
let veb_in1  = v(xbuf_i.e1) - v(cki_p)
let veb_in2  = v(xbuf_i.e1) - v(cki_n)
let veb_lim1 = v(xbuf_i.e2) - v(xbuf_i.s1_p)
let veb_lim2 = v(xbuf_i.e2) - v(xbuf_i.s1_n)
meas tran vce1 max vce_in1  from=1.0n to=1.2n
meas tran vce2 max vce_in2  from=1.0n to=1.2n
meas tran vce3 max vce_lim1 from=1.0n to=1.2n
meas tran vce4 max vce_lim2 from=1.0n to=1.2n
meas tran vce5 max vce_out1 from=1.0n to=1.2n
meas tran vce6 max vce_out2 from=1.0n to=1.2n
meas tran veb1 max veb_in1  from=1.0n to=1.2n
meas tran veb2 max veb_in2  from=1.0n to=1.2n
meas tran veb3 max veb_lim1 from=1.0n to=1.2n
meas tran veb4 max veb_lim2 from=1.0n to=1.2n
let vce = vector(6)
let vce[0] = vce1
let vce[1] = vce2
let vce[2] = vce3
let vce[3] = vce4
let vce[4] = vce5
let vce[5] = vce6
let veb = vector(4)
let veb[0] = veb1
let veb[1] = veb2
let veb[2] = veb3
let veb[3] = veb4
let vce_max = vecmax(vce)
let veb_max = vecmax(veb)
echo "buffer_vce_max_v = $&vce_max"
echo "buffer_veb_reverse_max_v = $&veb_max"
.endc
.end
