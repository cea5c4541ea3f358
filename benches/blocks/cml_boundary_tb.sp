cml_boundary_tb : CMOS launch, CML capture, 8:4 and 4:2 into the latch chains

* ==============================================================================
* cml_boundary_tb.sp : CMOS-to-CML boundary from bench clocks to E and O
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

* ---- reset, released after the clocks run ---------------------------------------
Vrst   rst_s 0 pwl(0 0 0.5n 0 0.6n {vdd})
Rrst   rst_s rst_n 1k

* ---- word source on the word clock ------------------------------------------------
* A divider on the falling word clock alternates word W and its complement, and
* every input is taken from word_q or word_b through 200 ohm. Stream k then
* carries the 4-bit pattern (Wk, Wk+8, Wk+16, Wk+24) and its complement, and
* no two streams share a pattern or its complement.
XMwip  word_ck clk_word vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwin  word_ck clk_word vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xword  word_ck rst_n word_q word_b vdd vss cmos_div2
Rd0    word_b d0   200
Rd1    word_q d1   200
Rd2    word_b d2   200
Rd3    word_q d3   200
Rd4    word_b d4   200
Rd5    word_q d5   200
Rd6    word_b d6   200
Rd7    word_q d7   200
Rd8    word_q d8   200
Rd9    word_q d9   200
Rd10   word_q d10  200
Rd11   word_q d11  200
Rd12   word_q d12  200
Rd13   word_b d13  200
Rd14   word_b d14  200
Rd15   word_q d15  200
Rd16   word_b d16  200
Rd17   word_b d17  200
Rd18   word_q d18  200
Rd19   word_b d19  200
Rd20   word_b d20  200
Rd21   word_b d21  200
Rd22   word_b d22  200
Rd23   word_q d23  200
Rd24   word_q d24  200
Rd25   word_q d25  200
Rd26   word_b d26  200
Rd27   word_b d27  200
Rd28   word_b d28  200
Rd29   word_b d29  200
Rd30   word_q d30  200
Rd31   word_q d31  200

* ---- CMOS tree and converters -------------------------------------------------------
Xtree
+ d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31
+ ck125 rst_n s0 s1 s2 s3 s4 s5 s6 s7 clk_word vdd vss cmos_tree
Xcvt0  s0 l0_p l0_n vbn vdd vcc_cvt vss cmos_to_cml
Xcvt1  s1 l1_p l1_n vbn vdd vcc_cvt vss cmos_to_cml
Xcvt2  s2 l2_p l2_n vbn vdd vcc_cvt vss cmos_to_cml
Xcvt3  s3 l3_p l3_n vbn vdd vcc_cvt vss cmos_to_cml
Xcvt4  s4 l4_p l4_n vbn vdd vcc_cvt vss cmos_to_cml
Xcvt5  s5 l5_p l5_n vbn vdd vcc_cvt vss cmos_to_cml
Xcvt6  s6 l6_p l6_n vbn vdd vcc_cvt vss cmos_to_cml
Xcvt7  s7 l7_p l7_n vbn vdd vcc_cvt vss cmos_to_cml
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
tran 1p 12n 0 4p
set launch_p = lck_p
set launch_n = lck_n

* ---- handover list ------------------------------------------------------------
* Each handover is a data pair, the clock pair of the stage that takes it, and
* its kind: 1 for a latch (setup and hold about the closing edge, the fall of
* the first clock node against the second), 2 for a mux input (setup before
* the select turns to it, hold after it turns away).
set hgroup = ( capture capture capture capture capture capture capture capture ff ff ff ff ff ff ff ff retime125 retime125 retime125 retime125 retime125 retime125 retime125 retime125 mux84 mux84 mux84 mux84 mux84 mux84 mux84 mux84 retime25 retime25 retime25 retime25 retime25 retime25 mux42 mux42 mux42 mux42 chain chain )
set hdata = ( l0 l1 l2 l3 l4 l5 l6 l7 xser.fm0 xser.fm1 xser.fm2 xser.fm3 xser.fm4 xser.fm5 xser.fm6 xser.fm7 xser.fb0 xser.fb2 xser.fb1 xser.fb3 xser.fa1 xser.fa3 xser.fh1 xser.fh3 xser.a0 xser.a2 xser.b0 xser.b2 xser.a1 xser.a3 xser.b1 xser.b3 r0 r1 r2 r3 xser.oa1 xser.ob1 xser.ea xser.eb xser.oa xser.ob e o )
set hckp = ( mck_p mck_p mck_p mck_p mck_p mck_p mck_p mck_p sck_n sck_n sck_n sck_n sck_n sck_n sck_n sck_n d2i_n d2i_n d2i_n d2i_n d2q_n d2q_n d2q_p d2q_p d2q_n d2q_n d2q_p d2q_p d2i_n d2i_n d2i_p d2i_p d1q_p d1q_n d1q_p d1q_n d1i_p d1i_n d1i_p d1i_n d1q_n d1q_p kq_p kq_n )
set hckn = ( mck_n mck_n mck_n mck_n mck_n mck_n mck_n mck_n sck_p sck_p sck_p sck_p sck_p sck_p sck_p sck_p d2i_p d2i_p d2i_p d2i_p d2q_p d2q_p d2q_n d2q_n d2q_p d2q_p d2q_n d2q_n d2i_p d2i_p d2i_n d2i_n d1q_n d1q_p d1q_n d1q_p d1i_n d1i_p d1i_n d1i_p d1q_p d1q_n kq_n kq_p )
set hkind = ( 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 1 1 1 1 1 1 2 2 2 2 1 1 )
let nhand = 44
set groups = ( capture ff retime125 mux84 retime25 mux42 chain )
foreach g $groups
  let setup_$g = 1
  let hold_$g = 1
end

* ---- setup and hold of every handover over the window ------------------------
let t_first = 7.5n
let t_last = 11.5n
let index = 1
while index <= nhand
  set g = $hgroup[$&index]
  set dnode = $hdata[$&index]
  set cp = $hckp[$&index]
  set cn = $hckn[$&index]
  set kind = $hkind[$&index]
  let dd = v({$dnode}_p) - v({$dnode}_n)
  let cc = v({$cp}) - v({$cn})

* data crossings from 1 ns ahead of the window
  let edges = vector(80)
  let count = 0
  let from = t_first - 1n
  while count < 80
    let tx = -1
    meas tran tx when dd=0 cross=1 td=$&from
    if tx < 0
      break
    end
    let edges[count] = tx
    let count = count + 1
    let from = tx + 1p
  end

* closing edges inside the window, each with the opening edge ahead of it
  let from = t_first
  let tclose = 0
  while tclose < t_last
    let tclose = -1
    meas tran tclose when cc=0 fall=1 td=$&from
    if tclose < 0
      break
    end
    let topen = tclose
    if $kind = 2
      let back = tclose - 500p
      let topen = -1
      meas tran topen when cc=0 rise=1 td=$&back
    end
    let before = -1
    let after = -1
    let k = 0
    while k < count
      let te = edges[k]
      if te <= topen
        let before = te
      end
      if (te > tclose) & (after < 0)
        let after = te
      end
      let k = k + 1
    end
    if before > 0
      let s = (topen - before) * 1e9
      if s < setup_$g
        let setup_$g = s
      end
    end
    if after > 0
      let h = (after - tclose) * 1e9
      if h < hold_$g
        let hold_$g = h
      end
    end
    let from = tclose + 1p
  end
  let index = index + 1
end
* A group with no edge keeps its start value and is printed as -1 ps, so a
* failed transient never reads as a pass.
foreach g $groups
  let s = setup_$g * 1000
  let h = hold_$g * 1000
  if s > 999
    let s = -1
  end
  if h > 999
    let h = -1
  end
  echo "{$g}_setup_ps = $&s"
  echo "{$g}_hold_ps = $&h"
end

* ---- launch delay, launch clock rising crossing to the stream crossing --------
* Every stream edge follows the rising crossing of the cml_to_cmos input that
* precedes it by 400 ps to 1.2 ns.
let launch_min = 10
let launch_max = 0
let launch_sum = 0
let launch_count = 0
let lc = v({$launch_p}) - v({$launch_n})
foreach stream l0 l1 l2 l3 l4 l5 l6 l7
  let dd = v({$stream}_p) - v({$stream}_n)
  let from = t_first
  while from < t_last
    let tx = -1
    meas tran tx when dd=0 cross=1 td=$&from
    if tx < 0
      break
    end
    let back = tx - 1.2n
    let tl = -1
    meas tran tl when lc=0 rise=1 td=$&back
    let delay = (tx - tl) * 1e9
    if delay < 0.4
      let delay = delay + 0.8
    end
    if delay < launch_min
      let launch_min = delay
    end
    if delay > launch_max
      let launch_max = delay
    end
    let launch_sum = launch_sum + delay
    let launch_count = launch_count + 1
    let from = tx + 1p
  end
end
if launch_count < 1
  let launch_count = 1
  let launch_min = -0.001
  let launch_max = -0.001
  let launch_sum = -0.001
end
let launch_min_ps = launch_min * 1000
let launch_max_ps = launch_max * 1000
let launch_mean_ps = launch_sum / launch_count * 1000
echo "launch_min_ps = $&launch_min_ps"
echo "launch_max_ps = $&launch_max_ps"
echo "launch_mean_ps = $&launch_mean_ps"

* ---- E and O against the opaque half of their first chain latch ---------------
* The even first latch is transparent while Q is high, the odd one while Qb
* is high. Each edge is held to both ends of the opaque half around it.
let first_latch_margin = 1
foreach chain e o
  let dd = v({$chain}_p) - v({$chain}_n)
  if $chain = e
    let cc = v(kq_p) - v(kq_n)
  else
    let cc = v(kq_n) - v(kq_p)
  end
  let from = t_first
  while from < t_last
    let tx = -1
    meas tran tx when dd=0 cross=1 td=$&from
    if tx < 0
      break
    end
    let back = tx - 200p
    let tclose = -1
    meas tran tclose when cc=0 fall=1 td=$&back
    let topen = -1
    meas tran topen when cc=0 rise=1 td=$&tclose
    let m = tx - tclose
    if topen - tx < m
      let m = topen - tx
    end
    if m < first_latch_margin
      let first_latch_margin = m
    end
    let from = tx + 1p
  end
end
if first_latch_margin > 0.5
  let first_latch_margin = -1e-12
end
let first_latch_margin_ps = first_latch_margin * 1e12
echo "first_latch_margin_ps = $&first_latch_margin_ps"

* ---- bit order: E and O sampled mid-bit against the words sent ----------------
* Line bit n of word w is W(n) for even w and its complement for odd w, and E
* carries the even line bits. Sixteen bits of each hold every stream's
* pattern once, and the alignment found is the latency in E bits.
compose expect_e values 0 0 0 0 1 1 1 0 0 1 0 0 1 0 0 1 1 1 1 1 0 0 0 1 1 0 1 1 0 1 1 0
compose expect_o values 1 1 1 1 1 1 0 1 0 0 0 1 1 0 0 1 0 0 0 0 0 0 1 0 1 1 1 0 0 1 1 0
let nbits = 16
foreach chain e o
  let dd = v({$chain}_p) - v({$chain}_n)
  let tx = -1
  meas tran tx when dd=0 cross=1 td=8n
  let got = vector(nbits)
  let index = 0
  while index < nbits
    let moment = tx + 100p + index * 200p
    meas tran sampled find dd at=$&moment
    let got[index] = sampled gt 0
    let index = index + 1
  end
  if $chain = e
    let expected = expect_e
  else
    let expected = expect_o
  end
  let best = nbits
  let align = -1
  let shift = 0
  while shift < 32
    let errors = 0
    let index = 0
    while index < nbits
      let k = index + shift
      if k >= 32
        let k = k - 32
      end
      if got[index] ne expected[k]
        let errors = errors + 1
      end
      let index = index + 1
    end
    if errors < best
      let best = errors
      let align = shift
    end
    let shift = shift + 1
  end
  let first_bit_time = tx * 1e9
  echo "errors_{$chain} = $&best"
  echo "align_{$chain} = $&align"
  echo "first_edge_{$chain}_ns = $&first_bit_time"
end
* ---- vcc current of the boundary: serializer, converters, 1.25 GHz divider ----
meas tran iser avg i(Vser) from=$&t_first to=$&t_last
meas tran icvt avg i(Vcvt) from=$&t_first to=$&t_last
meas tran idiv avg i(Vd2) from=$&t_first to=$&t_last
let i_serializer_ma = iser * 1e3
let i_converters_ma = icvt * 1e3
let i_div25_ma = idiv * 1e3
let i_boundary_ma = i_serializer_ma + i_converters_ma + i_div25_ma
echo "i_serializer_ma = $&i_serializer_ma"
echo "i_converters_ma = $&i_converters_ma"
echo "i_div25_ma = $&i_div25_ma"
echo "i_boundary_ma = $&i_boundary_ma"
.endc
.end
