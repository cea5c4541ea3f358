clock_load_tb : small-signal load of the I/Ib and Q/Qb clock nets

* ==============================================================================
* clock_load_tb.sp : capacitance per side at the clock crossing, 5 GHz
* ==============================================================================

* ---- supplies and bias -------------------------------------------------------
Vcc    vcc  0  {vcc}
Vss    vss  0  0
Iref   vcc  nref 100u
Rref   vcc  nref 1meg
XMref  nref nref vss vss  sg13_lv_nmos  w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u
Rvbn   nref vbn  1k
Cvbn   vbn  vss  20p
Vndp   nd_p 0 {vcc}
Vndn   nd_n 0 {vcc-0.3}
Vtc    ntc  0  {vcc-1.0}

* ---- both sides held at the crossing level, AC on the p side only ------------
Vip    i_p  0  dc {vcc-1.0} ac 1
Vin    i_n  0  dc {vcc-1.0}
Vqp    q_p  0  dc {vcc-1.0} ac 1
Vqn    q_n  0  dc {vcc-1.0}

* ---- I/Ib: taps Nx 13, latches on I and Ib, 5 to 2.5 GHz divider, wire -------
XQti1  ntc  i_p nti vss  npn13G2 Nx=13
XQti2  ntc  i_n nti vss  npn13G2 Nx=13
XMti   nti  vbn vss vss  sg13_lv_nmos  w=10u l=0.5u ng=2 m=130 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XLi1   nd_p nd_n i_p i_n li1_p li1_n vbn vcc vss cml_latch units=30
XLi2   nd_p nd_n i_n i_p li2_p li2_n vbn vcc vss cml_latch units=30
XLi3   nd_p nd_n i_p i_n li3_p li3_n vbn vcc vss cml_latch units=30
XLi4   nd_p nd_n i_n i_p li4_p li4_n vbn vcc vss cml_latch units=30
XCwi   i_p  vss cparasitic c=83f                         $ lane spine 60f and tap row 23f
Xdiv   i_p i_n dv_i_p dv_i_n dv_q_p dv_q_n vbn vcc vss cml_div2

* ---- Q/Qb: taps Nx 7, latches on Q and Qb, dummy, wire -----------------------
XQtq1  ntc  q_p ntq vss  npn13G2 Nx=7
XQtq2  ntc  q_n ntq vss  npn13G2 Nx=7
XMtq   ntq  vbn vss vss  sg13_lv_nmos  w=10u l=0.5u ng=2 m=70 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XLq1   nd_p nd_n q_p q_n lq1_p lq1_n vbn vcc vss cml_latch units=30
XLq2   nd_p nd_n q_n q_p lq2_p lq2_n vbn vcc vss cml_latch units=30
XLq3   nd_p nd_n q_p q_n lq3_p lq3_n vbn vcc vss cml_latch units=30
XLq4   nd_p nd_n q_n q_p lq4_p lq4_n vbn vcc vss cml_latch units=30
XLq5   nd_p nd_n q_p q_n lq5_p lq5_n vbn vcc vss cml_latch units=30
XLq6   nd_p nd_n q_n q_p lq6_p lq6_n vbn vcc vss cml_latch units=30
XCwq   q_p  vss cparasitic c=75f                         $ lane spine 60f and tap row 15f
XQdi   vcc  q_p  ndi vss  npn13G2 Nx=2                   $ lane dummy on Q/Qb, 0.1 mA
XQdi2  vcc  q_n  ndi vss  npn13G2 Nx=2
XMdi   ndi  vbn  vss vss  sg13_lv_nmos  w=20u l=0.5u ng=4 as=6.8p ad=3.4p ps=42.7u pd=21.4u

.option rshunt=1e9

* With a balanced clock every latch and the divider have more than one
* operating point, so their states are set before it is solved.
* A hard start at 125 C returns NaN from the HBT self-heating node, so the
* bias and the tap and dummy emitters are started near their levels too.
.nodeset v(vbn)=0.6 v(nref)=0.6 v(nti)={vcc-1.85} v(ntq)={vcc-1.85} v(ndi)={vcc-1.85}
.nodeset v(xdiv.sq_p)={vcc} v(xdiv.sq_n)={vcc-0.27} v(xdiv.mq_p)={vcc} v(xdiv.mq_n)={vcc-0.27}
.nodeset v(li1_p)={vcc} v(li1_n)={vcc-0.3}
.nodeset v(li2_p)={vcc} v(li2_n)={vcc-0.3}
.nodeset v(li3_p)={vcc} v(li3_n)={vcc-0.3}
.nodeset v(li4_p)={vcc} v(li4_n)={vcc-0.3}
.nodeset v(lq1_p)={vcc} v(lq1_n)={vcc-0.3}
.nodeset v(lq2_p)={vcc} v(lq2_n)={vcc-0.3}
.nodeset v(lq3_p)={vcc} v(lq3_n)={vcc-0.3}
.nodeset v(lq4_p)={vcc} v(lq4_n)={vcc-0.3}
.nodeset v(lq5_p)={vcc} v(lq5_n)={vcc-0.3}
.nodeset v(lq6_p)={vcc} v(lq6_n)={vcc-0.3}

.control
set num_threads=1
ac lin 1 5g 5g
let c_i = -imag(i(Vip)) / (2 * pi * 5e9) * 1e15
let c_q = -imag(i(Vqp)) / (2 * pi * 5e9) * 1e15
let c_dummy = c_i - c_q
echo "c_load_i_ff = $&c_i"
echo "c_load_q_ff = $&c_q"
echo "c_dummy_q_ff = $&c_dummy"
.endc
.end
