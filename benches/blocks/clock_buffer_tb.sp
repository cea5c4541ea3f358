clock_buffer_tb : I and Q buffers into the lane's clock loads, duty code sweep

* ==============================================================================
* clock_buffer_tb.sp : duty codes, skew and levels of both clock buffers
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

* ---- duty codes, set from the control section --------------------------------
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
XQdp   vcc  kq_p dum vss npn13G2 Nx=2
XQdn   vcc  kq_n dum vss npn13G2 Nx=2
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
let codes  = vector(5)
let duty_i = vector(5)
let duty_q = vector(5)
let index  = 0
let base_i = 0
let base_q = 0
let best_i = 0
let best_q = 0
let error_i = 100
let error_q = 100
let trial_i = 0
let trial_q = 0
let gap = vector(4)

* ---- duty against code, both buffers at the same code ------------------------
foreach code 0 12 32 48 63
  alterparam code_i=$code
  alterparam code_q=$code
  reset
  tran 2p 1.25n
  let di = v(ki_p) - v(ki_n)
  let dq = v(kq_p) - v(kq_n)
  meas tran tir when di=0 rise=1 td=0.95n
  meas tran tif when di=0 fall=1 td=0.95n
  meas tran tqr when dq=0 rise=1 td=0.95n
  meas tran tqf when dq=0 fall=1 td=0.95n
  let high_i = tif - tir
  if high_i < 0
    let high_i = high_i + 200p
  end
  let high_q = tqf - tqr
  if high_q < 0
    let high_q = high_q + 200p
  end
  let pct_i = high_i / 2p
  let pct_q = high_q / 2p
  echo "duty_i_code_$code = $&pct_i"
  echo "duty_q_code_$code = $&pct_q"
  let codes[index]  = $code
  let duty_i[index] = pct_i
  let duty_q[index] = pct_q
  let index = index + 1

* Spacing of the four phases, taken from I rising. Code 12 steers equal DAC
* current to both sides, so it shows the bench clock uncorrected.
  if $code = 12
    let a = tqr - tir
    let b = tif - tir
    let c = tqf - tir
    if a < 0
      let a = a + 200p
    end
    if b < 0
      let b = b + 200p
    end
    if c < 0
      let c = c + 200p
    end
    let gap[0] = a
    let gap[1] = b - a
    let gap[2] = c - b
    let gap[3] = 200p - c
    let smin = vecmin(gap) * 1e12
    let smax = vecmax(gap) * 1e12
    echo "spacing_balanced_min_ps = $&smin"
    echo "spacing_balanced_max_ps = $&smax"
  end
  if $code = 32
    let a = tqr - tir
    let b = tif - tir
    let c = tqf - tir
    if a < 0
      let a = a + 200p
    end
    if b < 0
      let b = b + 200p
    end
    if c < 0
      let c = c + 200p
    end
    let gap[0] = a
    let gap[1] = b - a
    let gap[2] = c - b
    let gap[3] = 200p - c
    let smin = vecmin(gap) * 1e12
    let smax = vecmax(gap) * 1e12
    echo "spacing_mid_min_ps = $&smin"
    echo "spacing_mid_max_ps = $&smax"
  end
end

* ---- slope over the range ----------------------------------------------------
let slope_i = (duty_i[4] - duty_i[0]) / 63
let slope_q = (duty_q[4] - duty_q[0]) / 63
let rising_i = 1
let rising_q = 1
let index = 1
while index < 5
  if duty_i[index] <= duty_i[index-1]
    let rising_i = 0
  end
  if duty_q[index] <= duty_q[index-1]
    let rising_q = 0
  end
  let index = index + 1
end
echo "duty_slope_i_pct = $&slope_i"
echo "duty_slope_q_pct = $&slope_q"
echo "duty_sweep_rising_i = $&rising_i"
echo "duty_sweep_rising_q = $&rising_q"

* ---- code for 50 %, linear between sweep points ------------------------------
let base_i = 63
let base_q = 63
let found_i = 0
let found_q = 0
let index = 1
while index < 5
  if found_i = 0
    if duty_i[index] >= 50
      let step = (50 - duty_i[index-1]) / (duty_i[index] - duty_i[index-1])
      let base_i = floor(codes[index-1] + step * (codes[index] - codes[index-1]) + 0.5)
      let found_i = 1
    end
  end
  if found_q = 0
    if duty_q[index] >= 50
      let step = (50 - duty_q[index-1]) / (duty_q[index] - duty_q[index-1])
      let base_q = floor(codes[index-1] + step * (codes[index] - codes[index-1]) + 0.5)
      let found_q = 1
    end
  end
  let index = index + 1
end
if duty_i[0] >= 50
  let base_i = 0
end
if duty_q[0] >= 50
  let base_q = 0
end

* ---- nearest code to 50 %, one code either side of the estimate --------------
foreach step -1 0 1
  let trial_i = base_i + $step
  let trial_q = base_q + $step
  if trial_i < 0
    let trial_i = 0
  end
  if trial_i > 63
    let trial_i = 63
  end
  if trial_q < 0
    let trial_q = 0
  end
  if trial_q > 63
    let trial_q = 63
  end
  alterparam code_i=$&trial_i
  alterparam code_q=$&trial_q
  reset
  tran 2p 1.25n
  let di = v(ki_p) - v(ki_n)
  let dq = v(kq_p) - v(kq_n)
  meas tran tir when di=0 rise=1 td=0.95n
  meas tran tif when di=0 fall=1 td=0.95n
  meas tran tqr when dq=0 rise=1 td=0.95n
  meas tran tqf when dq=0 fall=1 td=0.95n
  let high_i = tif - tir
  if high_i < 0
    let high_i = high_i + 200p
  end
  let high_q = tqf - tqr
  if high_q < 0
    let high_q = high_q + 200p
  end
  let pct_i = high_i / 2p
  let pct_q = high_q / 2p
  if abs(pct_i - 50) < error_i
    let error_i = abs(pct_i - 50)
    let best_i = trial_i
  end
  if abs(pct_q - 50) < error_q
    let error_q = abs(pct_q - 50)
    let best_q = trial_q
  end
end

let end_i = best_i
if 63 - best_i < end_i
  let end_i = 63 - best_i
end
let end_q = best_q
if 63 - best_q < end_q
  let end_q = 63 - best_q
end
echo "dcc_code_50pct_i = $&best_i"
echo "dcc_code_50pct_q = $&best_q"
echo "dcc_code_end_distance_i = $&end_i"
echo "dcc_code_end_distance_q = $&end_q"

* ---- both buffers at their chosen codes --------------------------------------
alterparam code_i=$&best_i
alterparam code_q=$&best_q
reset
tran 2p 1.25n
let di = v(ki_p) - v(ki_n)
let dq = v(kq_p) - v(kq_n)
let dii = v(cki_p) - v(cki_n)
let diq = v(ckq_p) - v(ckq_n)
meas tran tir when di=0 rise=1 td=0.95n
meas tran tif when di=0 fall=1 td=0.95n
meas tran tqr when dq=0 rise=1 td=0.95n
meas tran tqf when dq=0 fall=1 td=0.95n
meas tran tin_i when dii=0 rise=1 td=0.95n
meas tran tin_q when diq=0 rise=1 td=0.95n
let high_i = tif - tir
if high_i < 0
  let high_i = high_i + 200p
end
let high_q = tqf - tqr
if high_q < 0
  let high_q = high_q + 200p
end
let pct_i = high_i / 2p
let pct_q = high_q / 2p
let delay_i = (tir - tin_i) * 1e12
let delay_q = (tqr - tin_q) * 1e12

* Q rising and falling against the I crossing before each
let skew_rise = tqr - tir
if skew_rise < 0
  let skew_rise = skew_rise + 200p
end
let skew_fall = tqf - tif
if skew_fall < 0
  let skew_fall = skew_fall + 200p
end
let skew_rise = (skew_rise - 50p) * 1e12
let skew_fall = (skew_fall - 50p) * 1e12
let skew_mean = (skew_rise + skew_fall) / 2

let a = tqr - tir
let b = tif - tir
let c = tqf - tir
if a < 0
  let a = a + 200p
end
if b < 0
  let b = b + 200p
end
if c < 0
  let c = c + 200p
end
let gap[0] = a
let gap[1] = b - a
let gap[2] = c - b
let gap[3] = 200p - c
let smin = vecmin(gap) * 1e12
let smax = vecmax(gap) * 1e12

meas tran high_ki max v(ki_p) from=1.0n to=1.2n
meas tran low_ki  min v(ki_p) from=1.0n to=1.2n
meas tran high_kq max v(kq_p) from=1.0n to=1.2n
meas tran low_kq  min v(kq_p) from=1.0n to=1.2n
meas tran drain_m1 min v(xtaps.tail_m1) from=1.0n to=1.2n
meas tran drain_mh min v(xtaps.tail_mh) from=1.0n to=1.2n
meas tran drain_0  min v(xtaps.tail_0)  from=1.0n to=1.2n
meas tran drain_ph min v(xtaps.tail_ph) from=1.0n to=1.2n
meas tran drain_p1 min v(xtaps.tail_p1) from=1.0n to=1.2n
meas tran cur_i avg i(Vbi) from=1.0n to=1.2n
meas tran cur_q avg i(Vbq) from=1.0n to=1.2n
meas tran rail  avg v(vcc)  from=1.0n to=1.2n
let swing_i = (high_ki - low_ki) * 1e3
let swing_q = (high_kq - low_kq) * 1e3
let drain = drain_m1
if drain_mh < drain
  let drain = drain_mh
end
if drain_0 < drain
  let drain = drain_0
end
if drain_ph < drain
  let drain = drain_ph
end
if drain_p1 < drain
  let drain = drain_p1
end
let low_k = low_ki
if low_kq < low_k
  let low_k = low_kq
end
let vce_follower = rail - low_k
let ma_i = cur_i * 1e3
let ma_q = cur_q * 1e3

echo "duty_i_chosen = $&pct_i"
echo "duty_q_chosen = $&pct_q"
echo "delay_i_ps = $&delay_i"
echo "delay_q_ps = $&delay_q"
echo "skew_iq_rise_ps = $&skew_rise"
echo "skew_iq_fall_ps = $&skew_fall"
echo "skew_iq_ps = $&skew_mean"
echo "spacing_chosen_min_ps = $&smin"
echo "spacing_chosen_max_ps = $&smax"
echo "ck_high_i_v = $&high_ki"
echo "ck_high_q_v = $&high_kq"
echo "ck_swing_i_mv = $&swing_i"
echo "ck_swing_q_mv = $&swing_q"
echo "tap_drain_min_v = $&drain"
echo "follower_vce_max_v = $&vce_follower"
echo "i_buffer_i_ma = $&ma_i"
echo "i_buffer_q_ma = $&ma_q"
.endc
.end
