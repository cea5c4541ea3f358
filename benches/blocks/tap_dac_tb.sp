tap_dac_tb : tap DAC drain range in the real taps and DAC current over it

* ==============================================================================
* tap_dac_tb.sp : DAC drain range from the taps, then DAC current over it
* ==============================================================================

vvcc   vcc 0 {vcc}
vvss   vss 0 0
vvdd   vdd 0 {vdd}

* ---- bias ---------------------------------------------------------------------
iref   vcc iref 100u
xbias  iref vbn vss bias

* ==============================================================================
* Clocks
* ==============================================================================

* ---- bench pairs --------------------------------------------------------------
* 5 GHz, 45 % crossing duty, 20 ps edges, 50 ohm a side. I rises through its
* crossing at 100 ps and Q 50 ps later.
vsi_p  si_p 0 pulse({vcc-0.3} {vcc-0.1} 90p  20p 20p 70p 200p)
vsi_n  si_n 0 pulse({vcc-0.1} {vcc-0.3} 90p  20p 20p 70p 200p)
vsq_p  sq_p 0 pulse({vcc-0.3} {vcc-0.1} 140p 20p 20p 70p 200p)
vsq_n  sq_n 0 pulse({vcc-0.1} {vcc-0.3} 140p 20p 20p 70p 200p)
rsi_p  si_p cki_p 50
rsi_n  si_n cki_n 50
rsq_p  sq_p ckq_p 50
rsq_n  sq_n ckq_n 50

* ---- duty code 51 through level shifters --------------------------------------
vdc0   dc0 0 {vdd}
vdc1   dc1 0 {vdd}
vdc2   dc2 0 0
vdc3   dc3 0 0
vdc4   dc4 0 {vdd}
vdc5   dc5 0 {vdd}
xlu0   dc0 dh0 dh0_b vdd vcc vss level_up
xlu1   dc1 dh1 dh1_b vdd vcc vss level_up
xlu2   dc2 dh2 dh2_b vdd vcc vss level_up
xlu3   dc3 dh3 dh3_b vdd vcc vss level_up
xlu4   dc4 dh4 dh4_b vdd vcc vss level_up
xlu5   dc5 dh5 dh5_b vdd vcc vss level_up

* ---- buffers ------------------------------------------------------------------
* The lane's 5 GHz divider on Q/Qb and its matching dummy on I/Ib are left
* out, so the two pairs stay balanced as in the lane.
xbufi  cki_p cki_n ki_p ki_n dh0 dh1 dh2 dh3 dh4 dh5
+      dh0_b dh1_b dh2_b dh3_b dh4_b dh5_b vbn vcc vss clock_buffer
xbufq  ckq_p ckq_n kq_p kq_n dh0 dh1 dh2 dh3 dh4 dh5
+      dh0_b dh1_b dh2_b dh3_b dh4_b dh5_b vbn vcc vss clock_buffer
xwkip  ki_p vss cparasitic c=83f             $ lane spine and the row along three taps
xwkin  ki_n vss cparasitic c=83f             $ lane spine and the row along three taps
xwkqp  kq_p vss cparasitic c=75f             $ lane spine and the row along two taps
xwkqn  kq_n vss cparasitic c=75f             $ lane spine and the row along two taps

* ==============================================================================
* Data
* ==============================================================================

* ---- E and O streams ----------------------------------------------------------
* Serial pattern 1111 0000 1010 0110. E moves in the middle of Q low and O in
* the middle of Q high, where the first latch of each chain holds. With den
* low both streams sit at the level of dlev, so both columns carry equal data.
vden   den  0 1
vdlev  dlev 0 1
bbe    be 0 v = v(den) * pwl(time, 0, 1, 530e-12, 1, 550e-12, 0, 930e-12, 0, 950e-12, 1,
+      1330e-12, 1, 1350e-12, 0, 1530e-12, 0, 1550e-12, 1, 2130e-12, 1, 2150e-12, 0,
+      2530e-12, 0, 2550e-12, 1, 2930e-12, 1, 2950e-12, 0) + (1 - v(den)) * v(dlev)
bbo    bo 0 v = v(den) * pwl(time, 0, 0, 30e-12, 0, 50e-12, 1, 430e-12, 1, 450e-12, 0,
+      1230e-12, 0, 1250e-12, 1, 1430e-12, 1, 1450e-12, 0, 1630e-12, 0, 1650e-12, 1,
+      2030e-12, 1, 2050e-12, 0, 2830e-12, 0, 2850e-12, 1) + (1 - v(den)) * v(dlev)
bse_p  se_p 0 v = {vcc} - 0.3 + 0.3 * v(be)
bse_n  se_n 0 v = {vcc} - 0.3 * v(be)
bso_p  so_p 0 v = {vcc} - 0.3 + 0.3 * v(bo)
bso_n  so_n 0 v = {vcc} - 0.3 * v(bo)
rse_p  se_p e_p 50
rse_n  se_n e_n 50
rso_p  so_p o_p 50
rso_n  so_n o_n 50

* ---- latch chains, even Q Ib Qb I Q and odd Qb I Q Ib Qb -----------------------
xle1   e_p   e_n   kq_p kq_n em2_p em2_n vbn vcc vss cml_latch units=30
xle2   em2_p em2_n ki_n ki_p em1_p em1_n vbn vcc vss cml_latch units=30
xle3   em1_p em1_n kq_n kq_p e0_p  e0_n  vbn vcc vss cml_latch units=30
xle4   e0_p  e0_n  ki_p ki_n ep1_p ep1_n vbn vcc vss cml_latch units=30
xle5   ep1_p ep1_n kq_p kq_n ep2_p ep2_n vbn vcc vss cml_latch units=30
xlo1   o_p   o_n   kq_n kq_p om2_p om2_n vbn vcc vss cml_latch units=30
xlo2   om2_p om2_n ki_p ki_n om1_p om1_n vbn vcc vss cml_latch units=30
xlo3   om1_p om1_n kq_p kq_n o0_p  o0_n  vbn vcc vss cml_latch units=30
xlo4   o0_p  o0_n  ki_n ki_p op1_p op1_n vbn vcc vss cml_latch units=30
xlo5   op1_p op1_n kq_n kq_p op2_p op2_n vbn vcc vss cml_latch units=30
xwe1p  em2_p vss cparasitic c=28f            $ chain hop and route to the predriver
xwe1n  em2_n vss cparasitic c=28f            $ chain hop and route to the predriver
xwe2p  em1_p vss cparasitic c=28f            $ chain hop and route to the predriver
xwe2n  em1_n vss cparasitic c=28f            $ chain hop and route to the predriver
xwe3p  e0_p  vss cparasitic c=28f            $ chain hop and route to the predriver
xwe3n  e0_n  vss cparasitic c=28f            $ chain hop and route to the predriver
xwe4p  ep1_p vss cparasitic c=28f            $ chain hop and route to the predriver
xwe4n  ep1_n vss cparasitic c=28f            $ chain hop and route to the predriver
xwe5p  ep2_p vss cparasitic c=28f            $ chain hop and route to the predriver
xwe5n  ep2_n vss cparasitic c=28f            $ chain hop and route to the predriver
xwo1p  om2_p vss cparasitic c=28f            $ chain hop and route to the predriver
xwo1n  om2_n vss cparasitic c=28f            $ chain hop and route to the predriver
xwo2p  om1_p vss cparasitic c=28f            $ chain hop and route to the predriver
xwo2n  om1_n vss cparasitic c=28f            $ chain hop and route to the predriver
xwo3p  o0_p  vss cparasitic c=28f            $ chain hop and route to the predriver
xwo3n  o0_n  vss cparasitic c=28f            $ chain hop and route to the predriver
xwo4p  op1_p vss cparasitic c=28f            $ chain hop and route to the predriver
xwo4n  op1_n vss cparasitic c=28f            $ chain hop and route to the predriver
xwo5p  op2_p vss cparasitic c=28f            $ chain hop and route to the predriver
xwo5n  op2_n vss cparasitic c=28f            $ chain hop and route to the predriver

* ==============================================================================
* Taps, each on its own pads
* ==============================================================================

* ---- signs and codes ----------------------------------------------------------
* A sign source high makes its tap negative, as in the lane.
vgm1   gm1 0 0
vgmh   gmh 0 0
vg0    g0  0 0
vgph   gph 0 0
vgp1   gp1 0 0
xsm1   gm1 negm1 posm1 vdd vcc vss level_up
xsmh   gmh negmh posmh vdd vcc vss level_up
xs0    g0  neg0  pos0  vdd vcc vss level_up
xsph   gph negph posph vdd vcc vss level_up
xsp1   gp1 negp1 posp1 vdd vcc vss level_up
vbm1_0 bm1_0 0 {vdd}
vbm1_1 bm1_1 0 {vdd}
vbm1_2 bm1_2 0 {vdd}
vbm1_3 bm1_3 0 {vdd}
vbmh_0 bmh_0 0 {vdd}
vbmh_1 bmh_1 0 {vdd}
vbmh_2 bmh_2 0 {vdd}
vbmh_3 bmh_3 0 {vdd}
vb0_0  b0_0  0 {vdd}
vb0_1  b0_1  0 {vdd}
vb0_2  b0_2  0 {vdd}
vb0_3  b0_3  0 {vdd}
vbph_0 bph_0 0 {vdd}
vbph_1 bph_1 0 {vdd}
vbph_2 bph_2 0 {vdd}
vbph_3 bph_3 0 {vdd}
vbp1_0 bp1_0 0 {vdd}
vbp1_1 bp1_1 0 {vdd}
vbp1_2 bp1_2 0 {vdd}
vbp1_3 bp1_3 0 {vdd}

* ---- tap -1 UI ----------------------------------------------------------------
xpem1  em2_p em2_n yep_m1 yen_m1 posm1 negm1 vbn vcc vss tap_predriver units=10
xpom1  om2_p om2_n yop_m1 yon_m1 posm1 negm1 vbn vcc vss tap_predriver units=10
xcm1   yep_m1 yen_m1 yop_m1 yon_m1 ki_n ki_p pm1_p pm1_n tm1 vbn vcc vss tap_cell nx=1
xdm1   tm1 bm1_0 bm1_1 bm1_2 bm1_3 vbn vdd vss tap_dac fs=10
xtm1   pm1_p pm1_n vcc 0 0 vcc vcc vss termination
xam1   pm1_p vcc vss pad
xbm1   pm1_n vcc vss pad
rfm1   pm1_p pm1_n 100

* ---- tap -0.5 UI --------------------------------------------------------------
xpemh  em1_p em1_n yep_mh yen_mh posmh negmh vbn vcc vss tap_predriver units=10
xpomh  om1_p om1_n yop_mh yon_mh posmh negmh vbn vcc vss tap_predriver units=10
xcmh   yep_mh yen_mh yop_mh yon_mh kq_n kq_p pmh_p pmh_n tmh vbn vcc vss tap_cell nx=1
xdmh   tmh bmh_0 bmh_1 bmh_2 bmh_3 vbn vdd vss tap_dac fs=10
xtmh   pmh_p pmh_n vcc 0 0 vcc vcc vss termination
xamh   pmh_p vcc vss pad
xbmh   pmh_n vcc vss pad
rfmh   pmh_p pmh_n 100

* ---- tap 0 --------------------------------------------------------------------
xpe0   e0_p e0_n yep_0 yen_0 pos0 neg0 vbn vcc vss tap_predriver units=60
xpo0   o0_p o0_n yop_0 yon_0 pos0 neg0 vbn vcc vss tap_predriver units=60
xc0    yep_0 yen_0 yop_0 yon_0 ki_p ki_n p0_p p0_n t0 vbn vcc vss tap_cell nx=10
xd0    t0 b0_0 b0_1 b0_2 b0_3 vbn vdd vss tap_dac fs=100
xt0    p0_p p0_n vcc 0 0 vcc vcc vss termination
xa0    p0_p vcc vss pad
xb0    p0_n vcc vss pad
rf0    p0_p p0_n 100

* ---- tap +0.5 UI --------------------------------------------------------------
xpeph  ep1_p ep1_n yep_ph yen_ph posph negph vbn vcc vss tap_predriver units=30
xpoph  op1_p op1_n yop_ph yon_ph posph negph vbn vcc vss tap_predriver units=30
xcph   yep_ph yen_ph yop_ph yon_ph kq_p kq_n pph_p pph_n tph vbn vcc vss tap_cell nx=6
xdph   tph bph_0 bph_1 bph_2 bph_3 vbn vdd vss tap_dac fs=60
xtph   pph_p pph_n vcc 0 0 vcc vcc vss termination
xaph   pph_p vcc vss pad
xbph   pph_n vcc vss pad
rfph   pph_p pph_n 100

* ---- tap +1 UI ----------------------------------------------------------------
xpep1  ep2_p ep2_n yep_p1 yen_p1 posp1 negp1 vbn vcc vss tap_predriver units=10
xpop1  op2_p op2_n yop_p1 yon_p1 posp1 negp1 vbn vcc vss tap_predriver units=10
xcp1   yep_p1 yen_p1 yop_p1 yon_p1 ki_n ki_p pp1_p pp1_n tp1 vbn vcc vss tap_cell nx=2
xdp1   tp1 bp1_0 bp1_1 bp1_2 bp1_3 vbn vdd vss tap_dac fs=20
xtp1   pp1_p pp1_n vcc 0 0 vcc vcc vss termination
xap1   pp1_p vcc vss pad
xbp1   pp1_n vcc vss pad
rfp1   pp1_p pp1_n 100

* ---- tap wire loads -----------------------------------------------------------
xwym1a yep_m1 vss cparasitic c=3f            $ 20 um of route
xwym1b yen_m1 vss cparasitic c=3f            $ 20 um of route
xwym1c yop_m1 vss cparasitic c=3f            $ 20 um of route
xwym1d yon_m1 vss cparasitic c=3f            $ 20 um of route
xwymha yep_mh vss cparasitic c=3f            $ 20 um of route
xwymhb yen_mh vss cparasitic c=3f            $ 20 um of route
xwymhc yop_mh vss cparasitic c=3f            $ 20 um of route
xwymhd yon_mh vss cparasitic c=3f            $ 20 um of route
xwy0a  yep_0  vss cparasitic c=3f            $ 20 um of route
xwy0b  yen_0  vss cparasitic c=3f            $ 20 um of route
xwy0c  yop_0  vss cparasitic c=3f            $ 20 um of route
xwy0d  yon_0  vss cparasitic c=3f            $ 20 um of route
xwypha yep_ph vss cparasitic c=3f            $ 20 um of route
xwyphb yen_ph vss cparasitic c=3f            $ 20 um of route
xwyphc yop_ph vss cparasitic c=3f            $ 20 um of route
xwyphd yon_ph vss cparasitic c=3f            $ 20 um of route
xwyp1a yep_p1 vss cparasitic c=3f            $ 20 um of route
xwyp1b yen_p1 vss cparasitic c=3f            $ 20 um of route
xwyp1c yop_p1 vss cparasitic c=3f            $ 20 um of route
xwyp1d yon_p1 vss cparasitic c=3f            $ 20 um of route
xwtm1  tm1 vss cparasitic c=2f               $ 10 um of route
xwtmh  tmh vss cparasitic c=2f               $ 10 um of route
xwt0   t0  vss cparasitic c=2f               $ 10 um of route
xwtph  tph vss cparasitic c=2f               $ 10 um of route
xwtp1  tp1 vss cparasitic c=2f               $ 10 um of route
xwpm1a pm1_p vss cparasitic c=30f            $ pad bus
xwpm1b pm1_n vss cparasitic c=30f            $ pad bus
xwpmha pmh_p vss cparasitic c=30f            $ pad bus
xwpmhb pmh_n vss cparasitic c=30f            $ pad bus
xwp0a  p0_p  vss cparasitic c=30f            $ pad bus
xwp0b  p0_n  vss cparasitic c=30f            $ pad bus
xwppha pph_p vss cparasitic c=30f            $ pad bus
xwpphb pph_n vss cparasitic c=30f            $ pad bus
xwpp1a pp1_p vss cparasitic c=30f            $ pad bus
xwpp1b pp1_n vss cparasitic c=30f            $ pad bus

* ==============================================================================
* DACs swept alone
* ==============================================================================

* One DAC of each size with its output on a source, swept over the range the
* tap's own DAC drain takes above.
vqb0   qb0 0 {vdd}
vqb1   qb1 0 {vdd}
vqb2   qb2 0 {vdd}
vqb3   qb3 0 {vdd}
vqm1   qm1 0 0.5
vqmh   qmh 0 0.5
vq0    q0  0 0.5
vqph   qph 0 0.5
vqp1   qp1 0 0.5
xqm1   qm1 qb0 qb1 qb2 qb3 vbn vdd vss tap_dac fs=10
xqmh   qmh qb0 qb1 qb2 qb3 vbn vdd vss tap_dac fs=10
xq0    q0  qb0 qb1 qb2 qb3 vbn vdd vss tap_dac fs=100
xqph   qph qb0 qb1 qb2 qb3 vbn vdd vss tap_dac fs=60
xqp1   qp1 qb0 qb1 qb2 qb3 vbn vdd vss tap_dac fs=20

* Off DAC bits and the buffers' duty branches leave nodes with no DC path, and
* the operating point at the fast corner needs a small shunt on every node.
.option rshunt=1e9

* At -40 C the Newton start from zero returns NaN in the npn13G2 models, and
* at the fast corner no fallback recovers. The solves start from stored
* points of this bench at the cold corner, one at codes 15 (start_point 15)
* and one in the state of its code-1 runs (start_point 1), which at cold_high
* converge from no other start. The control block picks the point.
.param start_point = 15
.if (start_point == 15)
.include benches/blocks/tap_dac_nodeset.sp
.elseif (start_point == 1)
.include benches/blocks/tap_dac_nodeset_low.sp
.endif

.control
set num_threads=1

* At 125 C every solve falls back to gmin stepping from any start, and
* ngspice applies the nodesets in most of its iterations, which made it 4
* times slower. The stored points are left out there.
if $temp > 100
  alterparam start_point = 0
  reset
end
op
let vddv = v(vdd)
set vdds = $&vddv
setplot const
let lo = vector(10) * 0
let hi = vector(10) * 0
let cross = vector(10) * 0
let worst = 0
let group = 0
let tap = 0
let index = 0

* ==============================================================================
* Drain range: codes 15 and 1, data high and low on both columns
* ==============================================================================

alter vden dc = 0
let group = 0
foreach code 15 1
* code-1 runs from their own stored point
  if group = 1
    if $temp < 100
      alterparam start_point = 1
      reset
      alter vden dc = 0
    end
  end
  foreach tn m1 mh 0 ph p1
    alter vb{$tn}_0 dc = $vdds
    foreach bit 1 2 3
      if $code = 15
        alter vb{$tn}_{$bit} dc = $vdds
      else
        alter vb{$tn}_{$bit} dc = 0
      end
    end
  end
  foreach level 1 0
    alter vdlev dc = $level
    tran 1p 1.2n 0 2p
    let tap = 0
    foreach tn m1 mh 0 ph p1
      let vck = v(ki_p) - v(ki_n)
      if tap = 1
        let vck = v(kq_p) - v(kq_n)
      end
      if tap = 3
        let vck = v(kq_p) - v(kq_n)
      end
      meas tran tmin min v(t$tn) from=0.6n to=1.18n
      meas tran tmax max v(t$tn) from=0.6n to=1.18n
      let tailmin = 10
      let k = 1
      while k <= 6
        meas tran tc when vck=0 cross=$&k from=0.6n
        meas tran vtc find v(t$tn) at=$&tc
        if vtc < tailmin
          let tailmin = vtc
        end
        let k = k + 1
      end
      let index = group * 5 + tap
      if $level = 1
        let lo[index] = tmin
        let hi[index] = tmax
        let cross[index] = tailmin
      else
        if tmin < lo[index]
          let lo[index] = tmin
        end
        if tmax > hi[index]
          let hi[index] = tmax
        end
        if tailmin < cross[index]
          let cross[index] = tailmin
        end
      end
      let tap = tap + 1
    end
  end
  let group = group + 1
end

* ==============================================================================
* DAC current over that range, codes 15 and 1
* ==============================================================================

let group = 0
foreach code 15 1
  foreach bit 1 2 3
    if $code = 15
      alter vqb{$bit} dc = $vdds
    else
      alter vqb{$bit} dc = 0
    end
  end
  let tap = 0
  foreach tn m1 mh 0 ph p1
    let index = group * 5 + tap
    let vlo = lo[index]
    let vhi = hi[index]
    let vstep = (vhi - vlo) / 20
    set vlos = $&vlo
    set vhis = $&vhi
    set vsteps = $&vstep
    dc vq$tn $vlos $vhis $vsteps
    let iq = -i(vq$tn)
    let change = (maximum(iq) - minimum(iq)) / mean(iq) * 100
    let ima = mean(iq) * 1e3
    echo "dac_drain_low_v_{$tn}_code$code = $vlos"
    echo "dac_drain_high_v_{$tn}_code$code = $vhis"
    echo "dac_current_ma_{$tn}_code$code = $&ima"
    echo "dac_change_pct_{$tn}_code$code = $&change"
    if change > worst
      let worst = change
    end
    let tap = tap + 1
  end
  let group = group + 1
end
echo "dac_change_pct = $&worst"
let crossmin = minimum(cross)
echo "dac_drain_min_v = $&crossmin"
.endc

.end
