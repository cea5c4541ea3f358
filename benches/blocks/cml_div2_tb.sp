cml_div2_tb : two dividers in cascade with retimer and mux clock loads

* ==============================================================================
* cml_div2_tb.sp : phases and currents of the 5 and 2.5 GHz dividers
* ==============================================================================

* ---- supplies and bias -------------------------------------------------------
Vcc    vcc  0  {vcc}
Vss    vss  0  0
Vd1    vcc  vcc1 0
Vd2    vcc  vcc2 0
Iref   vcc  nref 100u
Rref   vcc  nref 1meg
XMref  nref nref vss vss  sg13_lv_nmos  w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u
Rvbn   nref vbn  1k
Cvbn   vbn  vss  20p

* ---- 5 GHz clock at CK level -------------------------------------------------
Vckp   ckp_s 0  pulse({vcc-1.1} {vcc-0.9} 0 20p 20p 80p 200p)
Vckn   ckn_s 0  pulse({vcc-0.9} {vcc-1.1} 0 20p 20p 80p 200p)
Rckp   ckp_s ck_p 50
Rckn   ckn_s ck_n 50

* ---- dividers ----------------------------------------------------------------
Xdiv1  ck_p ck_n i_p i_n q_p q_n vbn vcc1 vss cml_div2
Xdiv2  i_p i_n si_p si_n sq_p sq_n vbn vcc2 vss cml_div2 follow=2

* ---- 2.5 GHz loads per phase: five retiming latches and a mux ---------------
XLi1   nd_p nd_n i_p i_n li1_p li1_n vbn vcc vss cml_latch units=15
XLi2   nd_p nd_n i_n i_p li2_p li2_n vbn vcc vss cml_latch units=15
XLi3   nd_p nd_n i_p i_n li3_p li3_n vbn vcc vss cml_latch units=15
XLi4   nd_p nd_n i_n i_p li4_p li4_n vbn vcc vss cml_latch units=15
XLi5   nd_p nd_n i_n i_p li5_p li5_n vbn vcc vss cml_latch units=15
XMi    nd_p nd_n nd_n nd_p i_p i_n mi_p mi_n vbn vcc vss cml_mux21
XLq1   nd_p nd_n q_p q_n lq1_p lq1_n vbn vcc vss cml_latch units=15
XLq2   nd_p nd_n q_n q_p lq2_p lq2_n vbn vcc vss cml_latch units=15
XLq3   nd_p nd_n q_p q_n lq3_p lq3_n vbn vcc vss cml_latch units=15
XLq4   nd_p nd_n q_n q_p lq4_p lq4_n vbn vcc vss cml_latch units=15
XLq5   nd_p nd_n q_n q_p lq5_p lq5_n vbn vcc vss cml_latch units=15
XMq    nd_p nd_n nd_n nd_p q_p q_n mq_p mq_n vbn vcc vss cml_mux21
Vndp   nd_p 0 {vcc}
Vndn   nd_n 0 {vcc-0.3}
XCw1   i_p vss cparasitic c=40f
XCw2   i_n vss cparasitic c=40f
XCw3   q_p vss cparasitic c=40f
XCw4   q_n vss cparasitic c=40f

* ---- 1.25 GHz load: converter input pair and wire ----------------------------
XQc1   vcc  si_p nc  vss  npn13G2 Nx=1
XQc2   vcc  si_n nc  vss  npn13G2 Nx=1
XMc    nc   vbn  vss vss  sg13_lv_nmos  w=10u l=0.5u ng=2 m=5 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XCw5   si_p vss cparasitic c=20f
XCw6   si_n vss cparasitic c=20f

.option rshunt=1e9

.control
set num_threads=1
tran 0.5p 4n
let ckd = v(ck_p) - v(ck_n)
let id  = v(i_p) - v(i_n)
let qd  = v(q_p) - v(q_n)
let sid = v(si_p) - v(si_n)
let sqd = v(sq_p) - v(sq_n)

* ---- clock-to-output of each phase -------------------------------------------
meas tran tckr when ckd=0 rise=1 td=2.0n
meas tran tckf when ckd=0 fall=1 td=2.0n
meas tran ti   when id=0 cross=1 td=$&tckr
meas tran tq   when qd=0 cross=1 td=$&tckf
let tcq_i = (ti - tckr) * 1e12
let tcq_q = (tq - tckf) * 1e12

* ---- division, counted over 1.6 ns -------------------------------------------
meas tran ti1 when id=0 rise=1 td=2.0n
meas tran ti2 when id=0 rise=2 td=2.0n
meas tran tq1 when qd=0 rise=1 td=$&ti1
meas tran ts1 when sid=0 rise=1 td=1.5n
meas tran ts2 when sid=0 rise=2 td=1.5n
meas tran tsq when sqd=0 rise=1 td=$&ts1
let period_div1 = (ti2 - ti1) * 1e12
let period_div2 = (ts2 - ts1) * 1e12
let i_to_q_div1 = (tq1 - ti1) * 1e12
let i_to_q_div2 = (tsq - ts1) * 1e12

* ---- levels and currents -----------------------------------------------------
let ref = ti1 + 100p
let stop = ti1 + 150p
meas tran ihigh avg v(i_p) from=$&ref to=$&stop
let ref = ti1 + 300p
let stop = ti1 + 350p
meas tran ilow  avg v(i_p) from=$&ref to=$&stop
meas tran ipeak max v(i_p) from=2n to=4n
meas tran sinkd max v(xdiv1.fi1) from=2n to=4n
meas tran idiv1 avg i(Vd1) from=2n to=3.6n
meas tran idiv2 avg i(Vd2) from=2n to=3.6n
let swing_div1 = (ihigh - ilow) * 1e3
let i_div1 = idiv1 * 1e3
let i_div2 = idiv2 * 1e3

echo "tcq_i_ps = $&tcq_i"
echo "tcq_q_ps = $&tcq_q"
echo "period_div1_ps = $&period_div1"
echo "period_div2_ps = $&period_div2"
echo "i_to_q_div1_ps = $&i_to_q_div1"
echo "i_to_q_div2_ps = $&i_to_q_div2"
echo "ck_high_div1_v = $&ihigh"
echo "ck_peak_div1_v = $&ipeak"
echo "swing_div1_mv = $&swing_div1"
echo "sink_drain_max_v = $&sinkd"
echo "i_div1_ma = $&i_div1"
echo "i_div2_ma = $&i_div2"
.endc
.end
