cml_capture_tb : capture window of the CML flip-flops, swept by slipping streams

* ==============================================================================
* cml_capture_tb.sp : flip-flop window against the 1.25 GHz capture edge
* ==============================================================================

* ---- supplies and reference --------------------------------------------------
Vcc    vcc  0  {vcc}
Vdd    vdd  0  {vdd}
Vss    vss  0  0
Vser   vcc  vcc_ser 0
Vcvt   vcc  vcc_cvt 0
Vd2    vcc  vcc_d2  0
Iref   vcc  iref 100u
Rref   vcc  iref 1meg
Xbias  iref vbn vss bias

* ---- bench clocks, 45 % crossing duty, Q 50 ps behind I, 50 ohm per side -----
Vip    ip_s 0  pulse({vcc-0.3} {vcc-0.1} 90p  20p 20p 70p 200p)
Vin    in_s 0  pulse({vcc-0.1} {vcc-0.3} 90p  20p 20p 70p 200p)
Vqp    qp_s 0  pulse({vcc-0.3} {vcc-0.1} 140p 20p 20p 70p 200p)
Vqn    qn_s 0  pulse({vcc-0.1} {vcc-0.3} 140p 20p 20p 70p 200p)
Rip    ip_s bi_p 50
Rin    in_s bi_n 50
Rqp    qp_s bq_p 50
Rqn    qn_s bq_n 50

* ---- duty code 51 for both buffers ---------------------------------------------
Vb0    dcc0   0 {vcc}
Vb1    dcc1   0 {vcc}
Vb2    dcc2   0 0
Vb3    dcc3   0 0
Vb4    dcc4   0 {vcc}
Vb5    dcc5   0 {vcc}
Vc0    dcc0_b 0 0
Vc1    dcc1_b 0 0
Vc2    dcc2_b 0 {vcc}
Vc3    dcc3_b 0 {vcc}
Vc4    dcc4_b 0 0
Vc5    dcc5_b 0 0

* ---- clock buffers and spines -----------------------------------------------------
Xbi    bi_p bi_n ki_p ki_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5
+      dcc0_b dcc1_b dcc2_b dcc3_b dcc4_b dcc5_b vbn vcc vss clock_buffer
Xbq    bq_p bq_n kq_p kq_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5
+      dcc0_b dcc1_b dcc2_b dcc3_b dcc4_b dcc5_b vbn vcc vss clock_buffer
XWkip  ki_p vss cparasitic c=60f
XWkin  ki_n vss cparasitic c=60f
XWkqp  kq_p vss cparasitic c=60f
XWkqn  kq_n vss cparasitic c=60f

* ---- tap clock pairs: Nx 13 on I/Ib, Nx 7 on Q/Qb, 1 mA per Nx ---------------
Vtc    ntc  0  {vcc-1.0}
XQti1  ntc  ki_p nti vss  npn13G2 Nx=13
XQti2  ntc  ki_n nti vss  npn13G2 Nx=13
XMti   nti  vbn vss vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m=130 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XQtq1  ntc  kq_p ntq vss  npn13G2 Nx=7
XQtq2  ntc  kq_n ntq vss  npn13G2 Nx=7
XMtq   ntq  vbn vss vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m=70 as=3.4p ad=1.7p ps=21.4u pd=10.7u

* ---- dividers and the CMOS clock, as in the lane ----------------------------------
Xdiv5  ki_p ki_n d1i_p d1i_n d1q_p d1q_n vbn vcc vss cml_div2
Xdiv25 d1i_p d1i_n d2i_p d2i_n d2q_p d2q_n vbn vcc_d2 vss cml_div2 follow=6
Xskew  d2i_n d2i_p sck_p sck_n lck_p lck_n mck_p mck_n vbn vcc vss cml_clock_skew
Xck    lck_p lck_n ck125 vdd vcc vss cml_to_cmos
XWd1ip d1i_p vss cparasitic c=20f
XWd1in d1i_n vss cparasitic c=20f
XWd1qp d1q_p vss cparasitic c=20f
XWd1qn d1q_n vss cparasitic c=20f
XWd2ip d2i_p vss cparasitic c=15f
XWd2in d2i_n vss cparasitic c=15f
XWlckp lck_p vss cparasitic c=10f
XWlckn lck_n vss cparasitic c=10f
XWd2qp d2q_p vss cparasitic c=15f
XWd2qn d2q_n vss cparasitic c=15f
XWck   ck125 vss cparasitic c=20f

* ---- eight streams slipping 10 ps a cycle against the capture clock ------------
* Each stream toggles every 810 ps, and the streams start 100 ps apart, so
* over ten cycles their edges visit every offset from the capture edge in
* 10 ps steps. Each enters a converter as a CMOS edge of 60 ps through 200 ohm.
Vs0    ss0 0 pulse(0 {vdd} 2000p 60p 60p 750p 1620p)
Rs0    ss0 s0 200
Vs1    ss1 0 pulse(0 {vdd} 2100p 60p 60p 750p 1620p)
Rs1    ss1 s1 200
Vs2    ss2 0 pulse(0 {vdd} 2200p 60p 60p 750p 1620p)
Rs2    ss2 s2 200
Vs3    ss3 0 pulse(0 {vdd} 2300p 60p 60p 750p 1620p)
Rs3    ss3 s3 200
Vs4    ss4 0 pulse(0 {vdd} 2400p 60p 60p 750p 1620p)
Rs4    ss4 s4 200
Vs5    ss5 0 pulse(0 {vdd} 2500p 60p 60p 750p 1620p)
Rs5    ss5 s5 200
Vs6    ss6 0 pulse(0 {vdd} 2600p 60p 60p 750p 1620p)
Rs6    ss6 s6 200
Vs7    ss7 0 pulse(0 {vdd} 2700p 60p 60p 750p 1620p)
Rs7    ss7 s7 200

* ---- converters, serializer and its loads as in the lane ---------------------------
Xcvt0  s0 l0_p l0_n vbn vdd vcc vss cmos_to_cml
Xcvt1  s1 l1_p l1_n vbn vdd vcc vss cmos_to_cml
Xcvt2  s2 l2_p l2_n vbn vdd vcc vss cmos_to_cml
Xcvt3  s3 l3_p l3_n vbn vdd vcc vss cmos_to_cml
Xcvt4  s4 l4_p l4_n vbn vdd vcc vss cmos_to_cml
Xcvt5  s5 l5_p l5_n vbn vdd vcc vss cmos_to_cml
Xcvt6  s6 l6_p l6_n vbn vdd vcc vss cmos_to_cml
Xcvt7  s7 l7_p l7_n vbn vdd vcc vss cmos_to_cml
XWs0   s0 vss cparasitic c=10f
XWs1   s1 vss cparasitic c=10f
XWs2   s2 vss cparasitic c=10f
XWs3   s3 vss cparasitic c=10f
XWs4   s4 vss cparasitic c=10f
XWs5   s5 vss cparasitic c=10f
XWs6   s6 vss cparasitic c=10f
XWs7   s7 vss cparasitic c=10f
XWl0p  l0_p vss cparasitic c=10f
XWl0n  l0_n vss cparasitic c=10f
XWl1p  l1_p vss cparasitic c=10f
XWl1n  l1_n vss cparasitic c=10f
XWl2p  l2_p vss cparasitic c=10f
XWl2n  l2_n vss cparasitic c=10f
XWl3p  l3_p vss cparasitic c=10f
XWl3n  l3_n vss cparasitic c=10f
XWl4p  l4_p vss cparasitic c=10f
XWl4n  l4_n vss cparasitic c=10f
XWl5p  l5_p vss cparasitic c=10f
XWl5n  l5_n vss cparasitic c=10f
XWl6p  l6_p vss cparasitic c=10f
XWl6n  l6_n vss cparasitic c=10f
XWl7p  l7_p vss cparasitic c=10f
XWl7n  l7_n vss cparasitic c=10f

* ---- serializer ----------------------------------------------------------------------
Xser   l0_p l0_n l1_p l1_n l2_p l2_n l3_p l3_n l4_p l4_n l5_p l5_n l6_p l6_n l7_p l7_n
+      d2i_n d2i_p sck_p sck_n mck_p mck_n d2q_n d2q_p d1i_p d1i_n d1q_n d1q_p
+      r0_p r0_n r1_p r1_n r2_p r2_n r3_p r3_n
+      e_p e_n o_p o_n vbn vcc_ser vss cml_serializer

* ---- latch chains: even on Q, Ib, Qb, I, Q and odd on Qb, I, Q, Ib, Qb -------
* tap_edge holds the lane's chains flat, as latches of cml_latch units=30.
* The same ten latches load the serializer and the clocks here, without the
* main tap, whose pads, tail and signs this bench does not have. Each copy
* keeps the chain's 20 fF hop estimate.
Xle1   e_p e_n     kq_p kq_n e1_p e1_n vbn vcc vss cml_latch units=30
Xle2   e1_p e1_n   ki_n ki_p e2_p e2_n vbn vcc vss cml_latch units=30
Xle3   e2_p e2_n   kq_n kq_p e3_p e3_n vbn vcc vss cml_latch units=30
Xle4   e3_p e3_n   ki_p ki_n e4_p e4_n vbn vcc vss cml_latch units=30
Xle5   e4_p e4_n   kq_p kq_n e5_p e5_n vbn vcc vss cml_latch units=30
Xlo1   o_p o_n     kq_n kq_p o1_p o1_n vbn vcc vss cml_latch units=30
Xlo2   o1_p o1_n   ki_p ki_n o2_p o2_n vbn vcc vss cml_latch units=30
Xlo3   o2_p o2_n   kq_p kq_n o3_p o3_n vbn vcc vss cml_latch units=30
Xlo4   o3_p o3_n   ki_n ki_p o4_p o4_n vbn vcc vss cml_latch units=30
Xlo5   o4_p o4_n   kq_n kq_p o5_p o5_n vbn vcc vss cml_latch units=30
XWe1p  e1_p vss cparasitic c=20f
XWe1n  e1_n vss cparasitic c=20f
XWe2p  e2_p vss cparasitic c=20f
XWe2n  e2_n vss cparasitic c=20f
XWe3p  e3_p vss cparasitic c=20f
XWe3n  e3_n vss cparasitic c=20f
XWe4p  e4_p vss cparasitic c=20f
XWe4n  e4_n vss cparasitic c=20f
XWe5p  e5_p vss cparasitic c=20f
XWe5n  e5_n vss cparasitic c=20f
XWo1p  o1_p vss cparasitic c=20f
XWo1n  o1_n vss cparasitic c=20f
XWo2p  o2_p vss cparasitic c=20f
XWo2n  o2_n vss cparasitic c=20f
XWo3p  o3_p vss cparasitic c=20f
XWo3n  o3_n vss cparasitic c=20f
XWo4p  o4_p vss cparasitic c=20f
XWo4n  o4_n vss cparasitic c=20f
XWo5p  o5_p vss cparasitic c=20f
XWo5n  o5_n vss cparasitic c=20f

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

* The plain operating point fails at some corners, so every node starts from
* the cold corner's point.
.include benches/blocks/cml_boundary_nodeset.sp
.option rshunt=1e9

.control
set num_threads=1
tran 1p 11n 0 2p

* ---- every capture edge against every stream edge near it --------------------
* The flip-flop output is read 350 ps after the capture edge and compared with
* the stream 350 ps before and after it. An edge ahead of the capture edge must
* be taken, one behind it must not.
set inputs = ( l0 l1 l2 l3 l4 l5 l6 l7 )
set outputs = ( xser.a0 xser.a2 xser.fa1 xser.fa3 xser.fb0 xser.fb2 xser.fb1 xser.fb3 )
let setup_fail = 0
let hold_fail = 0
let setup_pass = 1000
let hold_pass = 1000
let cc = v(mck_p) - v(mck_n)
let from = 2.5n
let tclose = 0
while tclose < 10.2n
  let tclose = -1
  meas tran tclose when cc=0 fall=1 td=$&from
  if tclose < 0
    break
  end
  if tclose > 10.2n
    break
  end
  let early = tclose - 350p
  let late = tclose + 350p
  let stream = 0
  while stream < 8
    let index = stream + 1
    set in = $inputs[$&index]
    set out = $outputs[$&index]
    let dd = v({$in}_p) - v({$in}_n)
    let qq = v({$out}_p) - v({$out}_n)
    meas tran before find dd at=$&early
    meas tran after find dd at=$&late
    meas tran got find qq at=$&late
    if (before gt 0) ne (after gt 0)
      let tx = -1
      meas tran tx when dd=0 cross=1 td=$&early
      let x = (tx - tclose) * 1e12
      let took = (got gt 0) eq (after gt 0)
      if x < 0
        if took
          if -x < setup_pass
            let setup_pass = -x
          end
        else
          if -x > setup_fail
            let setup_fail = -x
          end
        end
      else
        if took
          if x > hold_fail
            let hold_fail = x
          end
        else
          if x < hold_pass
            let hold_pass = x
          end
        end
      end
    end
    let stream = stream + 1
  end
  let from = tclose + 1p
end
* An end with no edge near it is printed as -1 ps, so a failed transient never
* reads as a pass.
if setup_pass > 999
  let setup_pass = -1
end
if hold_pass > 999
  let hold_pass = -1
end
echo "window_setup_fail_ps = $&setup_fail"
echo "window_setup_pass_ps = $&setup_pass"
echo "window_hold_fail_ps = $&hold_fail"
echo "window_hold_pass_ps = $&hold_pass"
.endc
.end
