cml_core_tb : clock buffers, dividers, serializer and latch chains

* ==============================================================================
* cml_core_tb.sp : clocked CML core from bench clocks to tap copies
* ==============================================================================

* ---- supplies, one sense source per block ------------------------------------
Vcc    vcc  0  {vcc}
Vss    vss  0  0
Vbi    vcc  vcc_bi 0
Vbq    vcc  vcc_bq 0
Vd1    vcc  vcc_d1 0
Vd2    vcc  vcc_d2 0
Vsr    vcc  vcc_sr 0
Vce    vcc  vcc_ce 0
Vco    vcc  vcc_co 0

* ---- bias --------------------------------------------------------------------
Iref   vcc  nref 100u
Rref   vcc  nref 1meg
XMref  nref nref vss vss  sg13_lv_nmos  w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u
Rvbn   nref vbn  1k
Cvbn   vbn  vss  20p

* ---- bench clocks, 45 % crossing duty, Q 50 ps behind I, 50 ohm per side -----
Vip    ip_s 0  pulse({vcc-0.3} {vcc-0.1} 0   20p 20p 70p 200p)
Vin    in_s 0  pulse({vcc-0.1} {vcc-0.3} 0   20p 20p 70p 200p)
Vqp    qp_s 0  pulse({vcc-0.3} {vcc-0.1} 50p 20p 20p 70p 200p)
Vqn    qn_s 0  pulse({vcc-0.1} {vcc-0.3} 50p 20p 20p 70p 200p)
Rip    ip_s bi_p 50
Rin    in_s bi_n 50
Rqp    qp_s bq_p 50
Rqn    qn_s bq_n 50

* ---- duty code, the same for both buffers ------------------------------------
.param code=51
.param bit0={floor(code/1) - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}
Vb0    dcc0   0 {vcc*bit0}
Vb1    dcc1   0 {vcc*bit1}
Vb2    dcc2   0 {vcc*bit2}
Vb3    dcc3   0 {vcc*bit3}
Vb4    dcc4   0 {vcc*bit4}
Vb5    dcc5   0 {vcc*bit5}
Vc0    dcc0_b 0 {vcc*(1-bit0)}
Vc1    dcc1_b 0 {vcc*(1-bit1)}
Vc2    dcc2_b 0 {vcc*(1-bit2)}
Vc3    dcc3_b 0 {vcc*(1-bit3)}
Vc4    dcc4_b 0 {vcc*(1-bit4)}
Vc5    dcc5_b 0 {vcc*(1-bit5)}

* ---- clock buffers -----------------------------------------------------------
Xbi    bi_p bi_n ki_p ki_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5
+      dcc0_b dcc1_b dcc2_b dcc3_b dcc4_b dcc5_b vbn vcc_bi vss clock_buffer
Xbq    bq_p bq_n kq_p kq_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5
+      dcc0_b dcc1_b dcc2_b dcc3_b dcc4_b dcc5_b vbn vcc_bq vss clock_buffer
XWkip  ki_p vss cparasitic c=40f
XWkin  ki_n vss cparasitic c=40f
XWkqp  kq_p vss cparasitic c=40f
XWkqn  kq_n vss cparasitic c=40f

* ---- tap clock pairs: Nx 13 on I/Ib, Nx 7 on Q/Qb, 1 mA per Nx ---------------
Vtc    ntc  0  {vcc-1.0}
XQti1  ntc  ki_p nti vss  npn13G2 Nx=13
XQti2  ntc  ki_n nti vss  npn13G2 Nx=13
XMti   nti  vbn vss vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m=130 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XQtq1  ntc  kq_p ntq vss  npn13G2 Nx=7
XQtq2  ntc  kq_n ntq vss  npn13G2 Nx=7
XMtq   ntq  vbn vss vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m=70 as=3.4p ad=1.7p ps=21.4u pd=10.7u

* ---- dividers: 5 to 2.5 GHz on Qb, 2.5 to 1.25 GHz on ce ---------------------
Xdiv1  kq_n kq_p d1i_p d1i_n d1q_p d1q_n vbn vcc_d1 vss cml_div2
Xdiv2  d1i_p d1i_n d2i_p d2i_n d2q_p d2q_n vbn vcc_d2 vss cml_div2 follow=2
XQcc1  vcc  d2i_p ncc vss  npn13G2 Nx=1
XQcc2  vcc  d2i_n ncc vss  npn13G2 Nx=1
XMcc   ncc  vbn vss vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m=5 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XWd2p  d2i_p vss cparasitic c=20f
XWd2n  d2i_n vss cparasitic c=20f

* ---- divider start state -----------------------------------------------------
* The first divider settles at its balanced metastable point in the operating
* point, and the way it falls sets the 2.5 GHz phase. Its slave is set here so
* that the bench launch time keeps its meaning at every corner.
.ic v(xdiv1.sq_p)={vcc} v(xdiv1.sq_n)={vcc-0.27}

* ---- four 2.5 Gb/s streams, 50 ohm, all changing together --------------------
* The PRBS7 sequence is dealt to r0, r2, r1 and r3 in turn, the order in which
* E and O carry them, so the expected E is r0 r1 r0 r1 and O is r2 r3 r2 r3.
.param launch=250p
Vr0p   r0p_s 0  pwl(
+ 0 {vcc-0.3} 1200p {vcc-0.3} 1220p {vcc} 1600p {vcc} 1620p {vcc-0.3} 2000p {vcc-0.3}
+ 2020p {vcc} 2800p {vcc} 2820p {vcc-0.3} 3600p {vcc-0.3} 3620p {vcc} 4800p {vcc}
+ 4820p {vcc-0.3} 5200p {vcc-0.3} 5220p {vcc} 5600p {vcc} 5620p {vcc-0.3} 6000p {vcc-0.3}
+ 6020p {vcc} 6400p {vcc} 6420p {vcc-0.3} 7200p {vcc-0.3} 7220p {vcc}
+ ) td={launch}
Vr0n   r0n_s 0  pwl(
+ 0 {vcc} 1200p {vcc} 1220p {vcc-0.3} 1600p {vcc-0.3} 1620p {vcc} 2000p {vcc}
+ 2020p {vcc-0.3} 2800p {vcc-0.3} 2820p {vcc} 3600p {vcc} 3620p {vcc-0.3} 4800p {vcc-0.3}
+ 4820p {vcc} 5200p {vcc} 5220p {vcc-0.3} 5600p {vcc-0.3} 5620p {vcc} 6000p {vcc}
+ 6020p {vcc-0.3} 6400p {vcc-0.3} 6420p {vcc} 7200p {vcc} 7220p {vcc-0.3}
+ ) td={launch}
Rr0p   r0p_s r0_p 50
Rr0n   r0n_s r0_n 50
Vr1p   r1p_s 0  pwl(
+ 0 {vcc-0.3} 400p {vcc-0.3} 420p {vcc} 800p {vcc} 820p {vcc-0.3} 1600p {vcc-0.3}
+ 1620p {vcc} 2000p {vcc} 2020p {vcc-0.3} 2400p {vcc-0.3} 2420p {vcc} 3600p {vcc}
+ 3620p {vcc-0.3} 4000p {vcc-0.3} 4020p {vcc} 5200p {vcc} 5220p {vcc-0.3} 6000p {vcc-0.3}
+ 6020p {vcc} 6800p {vcc} 6820p {vcc-0.3} 7600p {vcc-0.3} 7620p {vcc}
+ ) td={launch}
Vr1n   r1n_s 0  pwl(
+ 0 {vcc} 400p {vcc} 420p {vcc-0.3} 800p {vcc-0.3} 820p {vcc} 1600p {vcc}
+ 1620p {vcc-0.3} 2000p {vcc-0.3} 2020p {vcc} 2400p {vcc} 2420p {vcc-0.3} 3600p {vcc-0.3}
+ 3620p {vcc} 4000p {vcc} 4020p {vcc-0.3} 5200p {vcc-0.3} 5220p {vcc} 6000p {vcc}
+ 6020p {vcc-0.3} 6800p {vcc-0.3} 6820p {vcc} 7600p {vcc} 7620p {vcc-0.3}
+ ) td={launch}
Rr1p   r1p_s r1_p 50
Rr1n   r1n_s r1_n 50
Vr2p   r2p_s 0  pwl(
+ 0 {vcc-0.3} 1200p {vcc-0.3} 1220p {vcc} 1600p {vcc} 1620p {vcc-0.3} 2400p {vcc-0.3}
+ 2420p {vcc} 2800p {vcc} 2820p {vcc-0.3} 3600p {vcc-0.3} 3620p {vcc} 4400p {vcc}
+ 4420p {vcc-0.3} 4800p {vcc-0.3} 4820p {vcc} 5600p {vcc} 5620p {vcc-0.3} 6000p {vcc-0.3}
+ 6020p {vcc} 6400p {vcc} 6420p {vcc-0.3} 6800p {vcc-0.3} 6820p {vcc} 7600p {vcc}
+ 7620p {vcc-0.3}
+ ) td={launch}
Vr2n   r2n_s 0  pwl(
+ 0 {vcc} 1200p {vcc} 1220p {vcc-0.3} 1600p {vcc-0.3} 1620p {vcc} 2400p {vcc}
+ 2420p {vcc-0.3} 2800p {vcc-0.3} 2820p {vcc} 3600p {vcc} 3620p {vcc-0.3} 4400p {vcc-0.3}
+ 4420p {vcc} 4800p {vcc} 4820p {vcc-0.3} 5600p {vcc-0.3} 5620p {vcc} 6000p {vcc}
+ 6020p {vcc-0.3} 6400p {vcc-0.3} 6420p {vcc} 6800p {vcc} 6820p {vcc-0.3} 7600p {vcc-0.3}
+ 7620p {vcc}
+ ) td={launch}
Rr2p   r2p_s r2_p 50
Rr2n   r2n_s r2_n 50
Vr3p   r3p_s 0  pwl(
+ 0 {vcc-0.3} 2400p {vcc-0.3} 2420p {vcc} 2800p {vcc} 2820p {vcc-0.3} 4800p {vcc-0.3}
+ 4820p {vcc} 5600p {vcc} 5620p {vcc-0.3} 7200p {vcc-0.3} 7220p {vcc} 7600p {vcc}
+ 7620p {vcc-0.3}
+ ) td={launch}
Vr3n   r3n_s 0  pwl(
+ 0 {vcc} 2400p {vcc} 2420p {vcc-0.3} 2800p {vcc-0.3} 2820p {vcc} 4800p {vcc}
+ 4820p {vcc-0.3} 5600p {vcc-0.3} 5620p {vcc} 7200p {vcc} 7220p {vcc-0.3} 7600p {vcc-0.3}
+ 7620p {vcc}
+ ) td={launch}
Rr3p   r3p_s r3_p 50
Rr3n   r3n_s r3_n 50

* ---- serializer: ce = div1 i, co = div1 q inverted (100 ps after ce) ---------
Xser   r0_p r0_n r1_p r1_n r2_p r2_n r3_p r3_n d1i_p d1i_n d1q_n d1q_p
+      e_p e_n o_p o_n vbn vcc_sr vss cml_serializer

* ---- latch chains: even on Q, Ib, Qb, I, Q and odd on Qb, I, Q, Ib, Qb -------
Xche   e_p e_n kq_p kq_n ki_n ki_p kq_n kq_p ki_p ki_n kq_p kq_n
+      e1_p e1_n e2_p e2_n e3_p e3_n e4_p e4_n e5_p e5_n vbn vcc_ce vss latch_chain
Xcho   o_p o_n kq_n kq_p ki_p ki_n kq_p kq_n ki_n ki_p kq_n kq_p
+      o1_p o1_n o2_p o2_n o3_p o3_n o4_p o4_n o5_p o5_n vbn vcc_co vss latch_chain

* ---- predriver inputs, Nx 1, 1, 4, 2, 1 with 1 mA per Nx ---------------------
XQe1a  vcc e1_p ne1 vss npn13G2 Nx=1
XQe1b  vcc e1_n ne1 vss npn13G2 Nx=1
XMe1   ne1 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XQe2a  vcc e2_p ne2 vss npn13G2 Nx=1
XQe2b  vcc e2_n ne2 vss npn13G2 Nx=1
XMe2   ne2 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XQe3a  vcc e3_p ne3 vss npn13G2 Nx=4
XQe3b  vcc e3_n ne3 vss npn13G2 Nx=4
XMe3   ne3 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=40 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XQe4a  vcc e4_p ne4 vss npn13G2 Nx=2
XQe4b  vcc e4_n ne4 vss npn13G2 Nx=2
XMe4   ne4 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=20 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XQe5a  vcc e5_p ne5 vss npn13G2 Nx=1
XQe5b  vcc e5_n ne5 vss npn13G2 Nx=1
XMe5   ne5 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XQo1a  vcc o1_p no1 vss npn13G2 Nx=1
XQo1b  vcc o1_n no1 vss npn13G2 Nx=1
XMo1   no1 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XQo2a  vcc o2_p no2 vss npn13G2 Nx=1
XQo2b  vcc o2_n no2 vss npn13G2 Nx=1
XMo2   no2 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XQo3a  vcc o3_p no3 vss npn13G2 Nx=4
XQo3b  vcc o3_n no3 vss npn13G2 Nx=4
XMo3   no3 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=40 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XQo4a  vcc o4_p no4 vss npn13G2 Nx=2
XQo4b  vcc o4_n no4 vss npn13G2 Nx=2
XMo4   no4 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=20 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XQo5a  vcc o5_p no5 vss npn13G2 Nx=1
XQo5b  vcc o5_n no5 vss npn13G2 Nx=1
XMo5   no5 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10 as=3.4p ad=1.7p ps=21.4u pd=10.7u

.option rshunt=1e9

.control
set num_threads=1

* ---- mid code first: uncorrected duty and half-UI spacing --------------------
alterparam code=32
reset
tran 0.5p 1.6n
let kid = v(ki_p) - v(ki_n)
let kqd = v(kq_p) - v(kq_n)
meas tran tir when kid=0 rise=1 td=1.0n
meas tran tif when kid=0 fall=1 td=$&tir
meas tran tqr when kqd=0 rise=1 td=$&tir
meas tran tqf when kqd=0 fall=1 td=$&tqr
let duty_i_mid = (tif - tir) / 200p * 100
let duty_q_mid = (tqf - tqr) / 200p * 100
let spacing_iq_mid = (tqr - tir) * 1e12
let spacing_qib_mid = (tif - tqr) * 1e12
echo "duty_i_code32_pct = $&duty_i_mid"
echo "duty_q_code32_pct = $&duty_q_mid"
echo "spacing_i_q_code32_ps = $&spacing_iq_mid"
echo "spacing_q_ib_code32_ps = $&spacing_qib_mid"
destroy all

* ---- chosen code -------------------------------------------------------------
alterparam code=51
reset
tran 0.5p 8.4n
echo "code = 51"

* ---- clock crossings after settling, I rising is the time reference ----------
let kid = v(ki_p) - v(ki_n)
let kqd = v(kq_p) - v(kq_n)
let bid = v(bi_p) - v(bi_n)
let bqd = v(bq_p) - v(bq_n)
meas tran tir when kid=0 rise=1 td=6.0n
meas tran tif when kid=0 fall=1 td=$&tir
meas tran tqr when kqd=0 rise=1 td=$&tir
meas tran tqf when kqd=0 fall=1 td=$&tqr
let ref = tir - 100p
meas tran tbi when bid=0 rise=1 td=$&ref
let ref = tqr - 100p
meas tran tbq when bqd=0 rise=1 td=$&ref
let ref = tir + 100p
meas tran tir2 when kid=0 rise=1 td=$&ref
let ref = tqr + 100p
meas tran tqr2 when kqd=0 rise=1 td=$&ref
let duty_i = (tif - tir) / (tir2 - tir) * 100
let duty_q = (tqf - tqr) / (tqr2 - tqr) * 100
let delay_i = (tir - tbi) * 1e12
let delay_q = (tqr - tbq) * 1e12
let skew_iq = (tqr - tir) * 1e12 - 50
let spacing_q_ib = (tif - tqr) * 1e12
let phase_ib = (tif - tir) * 1e12
let phase_q  = (tqr - tir) * 1e12
let phase_qb = (tqf - tir) * 1e12
echo "duty_i_pct = $&duty_i"
echo "duty_q_pct = $&duty_q"
echo "delay_i_ps = $&delay_i"
echo "delay_q_ps = $&delay_q"
echo "skew_iq_ps = $&skew_iq"
echo "spacing_q_ib_ps = $&spacing_q_ib"

* ---- divider phases, rising crossing after I rising --------------------------
let ref = tir - 400p
let d1id = v(d1i_p) - v(d1i_n)
let d1qd = v(d1q_p) - v(d1q_n)
let d2id = v(d2i_p) - v(d2i_n)
meas tran td1i when d1id=0 rise=1 td=$&ref
meas tran td1q when d1qd=0 rise=1 td=$&ref
let ref = tir - 800p
meas tran td2i when d2id=0 rise=1 td=$&ref
let phase_d1i = (td1i - tir) * 1e12
let phase_d1q = (td1q - tir) * 1e12
let phase_d2i = (td2i - tir) * 1e12
let phase_d1i = phase_d1i - 400 * floor(phase_d1i / 400)
let phase_d1q = phase_d1q - 400 * floor(phase_d1q / 400)
let phase_d2i = phase_d2i - 800 * floor(phase_d2i / 800)
echo "div1_i_phase_ps = $&phase_d1i"
echo "div1_q_phase_ps = $&phase_d1q"
echo "div2_i_phase_ps = $&phase_d2i"

* ---- E and O transitions, mod 200 ps from I rising ---------------------------
let ed = v(e_p) - v(e_n)
let od = v(o_p) - v(o_n)
let ref = tir - 600p
meas tran tec when ed=0 cross=1 td=$&ref
meas tran toc when od=0 cross=1 td=$&ref
let e_time = (tec - tir) * 1e12
let e_time = e_time - 200 * floor((e_time + 100) / 200)
let o_time = (toc - tir) * 1e12
let o_time = o_time - 200 * floor(o_time / 200)
echo "e_time_ps = $&e_time"
echo "o_time_ps = $&o_time"

* ---- clock-to-output of every chain latch ------------------------------------
* Even clocks Q, Ib, Qb, I, Q and odd clocks Qb, I, Q, Ib, Qb, as phases from I.
compose evenphase values $&phase_q $&phase_ib $&phase_qb 0 $&phase_q
compose oddphase  values $&phase_qb 0 $&phase_q $&phase_ib $&phase_qb
let ref = tir - 600p
let odd = 0
foreach chain e o
  let index = 1
  foreach stage 1 2 3 4 5
    let qd = v({$chain}{$stage}_p) - v({$chain}{$stage}_n)
    meas tran tqc when qd=0 cross=1 td=$&ref
    let clock = (1 - odd) * evenphase[index - 1] + odd * oddphase[index - 1]
    let tcq = (tqc - tir) * 1e12 - clock
    let tcq = tcq - 200 * floor(tcq / 200)
    echo "tcq_{$chain}{$stage}_ps = $&tcq"
    let index = index + 1
  end
  let odd = 1
end

* ---- retimer clock-to-output, from the ce crossing that moves each node ------
let ced = v(d1i_p) - v(d1i_n)
let ref = tir - 800p
meas tran tcef when ced=0 fall=1 td=$&ref
meas tran tcer when ced=0 rise=1 td=$&tcef
let a0d = v(xser.a0_p) - v(xser.a0_n)
let b1d = v(xser.b1_p) - v(xser.b1_n)
meas tran ta0 when a0d=0 cross=1 td=$&tcef
meas tran tb1 when b1d=0 cross=1 td=$&tcer
let tcq_ff0 = (ta0 - tcef) * 1e12
let tcq_half1 = (tb1 - tcer) * 1e12
echo "tcq_retime_ps = $&tcq_ff0"
echo "tcq_half_ps = $&tcq_half1"

* ---- supply current per block ------------------------------------------------
let ref = tir - 1600p
meas tran ibi avg i(Vbi) from=$&ref to=$&tir
meas tran ibq avg i(Vbq) from=$&ref to=$&tir
meas tran id1 avg i(Vd1) from=$&ref to=$&tir
meas tran id2 avg i(Vd2) from=$&ref to=$&tir
meas tran isr avg i(Vsr) from=$&ref to=$&tir
meas tran ice avg i(Vce) from=$&ref to=$&tir
meas tran ico avg i(Vco) from=$&ref to=$&tir
let i_buffer_i = ibi * 1e3
let i_buffer_q = ibq * 1e3
let i_div1 = id1 * 1e3
let i_div2 = id2 * 1e3
let i_serializer = isr * 1e3
let i_chain_even = ice * 1e3
let i_chain_odd = ico * 1e3
let i_core = i_buffer_i + i_buffer_q + i_div1 + i_div2 + i_serializer + i_chain_even + i_chain_odd
echo "i_buffer_i_ma = $&i_buffer_i"
echo "i_buffer_q_ma = $&i_buffer_q"
echo "i_div1_ma = $&i_div1"
echo "i_div2_ma = $&i_div2"
echo "i_serializer_ma = $&i_serializer"
echo "i_chain_even_ma = $&i_chain_even"
echo "i_chain_odd_ma = $&i_chain_odd"
echo "i_core_ma = $&i_core"

* ---- data check, bits sampled mid-eye from 2.4 ns on -------------------------
* The serializer latency is found by alignment, and every stream must match
* the PRBS with no error at that alignment.
compose expect_e values 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1
compose expect_o values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0
let nbits = 20
compose oddstream values 0 1 0 1
compose chainend values 0 0 1 1
let kind = 0
foreach stream e o e5 o5
  let odd = oddstream[kind]
  let phase = (1 - odd) * e_time + odd * o_time + 100 + 250 * chainend[kind]
  let expected = (1 - odd) * expect_e + odd * expect_o
  let kind = kind + 1
  let sd = v({$stream}_p) - v({$stream}_n)
  let got = vector(nbits)
  let start = tir - 200p * floor((tir - 2.4n) / 200p) + phase * 1p
  let index = 0
  while index < nbits
    let moment = start + index * 200p
    meas tran sampled find sd at=$&moment
    let got[index] = sampled gt 0
    let index = index + 1
  end
  let best = nbits
  let latency = -1
  let shift = 0
  while shift < 16
    let errors = 0
    let index = 0
    while index < nbits
      if got[index] ne expected[index + shift]
        let errors = errors + 1
      end
      let index = index + 1
    end
    if errors < best
      let best = errors
      let latency = shift
    end
    let shift = shift + 1
  end
  echo "errors_{$stream} = $&best"
  echo "align_{$stream} = $&latency"
end
.endc
.end
