tap_cell_tb : ghost current and tap edge delay against code, five taps on their own pads

* ==============================================================================
* tap_cell_tb.sp : five tap cells behind real buffers, latches and predrivers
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

* ---- duty code of the corner through level shifters ---------------------------
* The lane's duty codes (typical 31, slow 29, fast 32, cold 33) are repeated
* here and must follow the lane's codes file. The corner is told apart by
* temperature and the CMOS rail, so a crossed corner takes the code of the
* locked corner at its temperature and rails. The bits are behavioural
* sources because a parameter cannot see the temperature.
.func duty_code(t) {t > 100 ? 29 : t < -20 ? (vdd > 1.2 ? 32 : 33) : 31}
.func duty_bit(t, weight) {floor(duty_code(t) / weight) - 2 * floor(duty_code(t) / (2 * weight))}
bdc0   dc0 0 v = {vdd} * duty_bit(temper, 1)
bdc1   dc1 0 v = {vdd} * duty_bit(temper, 2)
bdc2   dc2 0 v = {vdd} * duty_bit(temper, 4)
bdc3   dc3 0 v = {vdd} * duty_bit(temper, 8)
bdc4   dc4 0 v = {vdd} * duty_bit(temper, 16)
bdc5   dc5 0 v = {vdd} * duty_bit(temper, 32)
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
xpe0   e0_p e0_n yep_0 yen_0 pos0 neg0 vbn vcc vss tap_predriver units=40
xpo0   o0_p o0_n yop_0 yon_0 pos0 neg0 vbn vcc vss tap_predriver units=40
xc0    yep_0 yen_0 yop_0 yon_0 ki_p ki_n p0_p p0_n t0 vbn vcc vss tap_cell nx=10
xd0    t0 b0_0 b0_1 b0_2 b0_3 vbn vdd vss tap_dac fs=100
xt0    p0_p p0_n vcc 0 0 vcc vcc vss termination
xa0    p0_p vcc vss pad
xb0    p0_n vcc vss pad
rf0    p0_p p0_n 100

* ---- tap +0.5 UI --------------------------------------------------------------
xpeph  ep1_p ep1_n yep_ph yen_ph posph negph vbn vcc vss tap_predriver units=20
xpoph  op1_p op1_n yop_ph yon_ph posph negph vbn vcc vss tap_predriver units=20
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
.include benches/blocks/tap_cell_nodeset.sp
.elseif (start_point == 1)
.include benches/blocks/tap_cell_nodeset_low.sp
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
let vccv = v(vcc)
set vdds = $&vddv
set vccs = $&vccv
setplot const
let fsma = vector(5)
let fsma[0] = 1
let fsma[1] = 1
let fsma[2] = 10
let fsma[3] = 6
let fsma[4] = 2
let dv = vector(20) * 0
let dly = vector(15) * 0
let drain = vector(15) * 0 + 10
let run = 0
let group = 0
let ghostmax = 0

* ==============================================================================
* Ghost: code 0 and code 15, both columns' data equal, high then low
* ==============================================================================

alter vden dc = 0
foreach code 0 15
  foreach tn m1 mh 0 ph p1
    foreach bit 0 1 2 3
      if $code = 0
        alter vb{$tn}_{$bit} dc = 0
      else
        alter vb{$tn}_{$bit} dc = $vdds
      end
    end
  end
  foreach level 1 0
    alter vdlev dc = $level
    tran 1p 1.2n 0 2p
    let tap = 0
    foreach tn m1 mh 0 ph p1
      let vd = v(p{$tn}_p) - v(p{$tn}_n)
      meas tran vavg avg vd from=0.8n to=1.18n
      let dv[run * 5 + tap] = vavg
      let tap = tap + 1
    end
    let run = run + 1
  end
end

* A column at code 0 steers its keep-alive a, and at code 15 the selected one
* adds the full scale, so a / fs = (dv0 / 2) / (dv15 - dv0).
let tap = 0
foreach tn m1 mh 0 ph p1
  let dv0 = dv[tap] - dv[5 + tap]
  let dv15 = dv[10 + tap] - dv[15 + tap]
  let pct = abs(dv0) / 2 / abs(dv15 - dv0) * 100
  let ua = pct / 100 * fsma[tap] * 1000
  echo "ghost_current_pct_$tn = $&pct"
  echo "ghost_current_ua_$tn = $&ua"
  if pct > ghostmax
    let ghostmax = pct
  end
  let tap = tap + 1
end
echo "ghost_current_pct = $&ghostmax"

* ==============================================================================
* Tap edge delay against code
* ==============================================================================

* Three code sets cover code 15, the presets' codes and code 1 of every tap:
* A is 15 everywhere, B holds the smallest preset codes (9, 5, 15, 11, 15)
* and C holds 10 on the -1 UI tap and 1 elsewhere. Each set runs at both
* signs and a tap's own waveform is half the difference.
alter vden dc = 1
foreach codeset full smallest low
* code-1 runs from their own stored point
  if group = 2
    if $temp < 100
      alterparam start_point = 1
      reset
      alter vden dc = 1
    end
  end
  let tap = 0
  foreach tn m1 mh 0 ph p1
    if group = 0
      let cv = 15
    end
    if group = 1
      let cv = 15
      if tap = 0
        let cv = 9
      end
      if tap = 1
        let cv = 5
      end
      if tap = 3
        let cv = 11
      end
    end
    if group = 2
      let cv = 1
      if tap = 0
        let cv = 10
      end
    end
    let b = cv
    foreach bit 0 1 2 3
      let bv = b - 2 * floor(b / 2)
      let b = floor(b / 2)
      if bv = 1
        alter vb{$tn}_{$bit} dc = $vdds
      else
        alter vb{$tn}_{$bit} dc = 0
      end
    end
    let tap = tap + 1
  end
  foreach sg m1 mh 0 ph p1
    alter vg$sg dc = $vdds
  end
  tran 1p 2.7n 0 2p
  set minus = $curplot
  foreach sg m1 mh 0 ph p1
    alter vg$sg dc = 0
  end
  tran 1p 2.7n 0 2p
  let tap = 0
  foreach tn m1 mh 0 ph p1
    let vt = (v(p{$tn}_p) - v(p{$tn}_n) - {$minus}.v(p{$tn}_p) + {$minus}.v(p{$tn}_n)) / 2
    let vck = v(ki_p) - v(ki_n)
    if tap = 1
      let vck = v(kq_p) - v(kq_n)
    end
    if tap = 3
      let vck = v(kq_p) - v(kq_n)
    end
* Each tap edge is paired with the last clock crossing before it, because a
* fixed look-back window reaches the crossing before the selecting one when
* the clock halves are unequal.
    let dsum = 0
    let k = 1
    while k <= 6
      meas tran tx when vt=0 cross=$&k from=1.0n
      meas tran tc when vck=0 cross=LAST from=0.9n to=$&tx
      let dsum = dsum + tx - tc
      let k = k + 1
    end
    let dly[group * 5 + tap] = dsum / 6 * 1e12

* ---- DAC drain at the clock crossings ---------------------------------------------
    let vtail = v(t$tn)
    let tailmin = 10
    let k = 1
    while k <= 16
      meas tran tc when vck=0 cross=$&k from=1.0n
      meas tran vtc find vtail at=$&tc
      if vtc < tailmin
        let tailmin = vtc
      end
      let k = k + 1
    end
    let drain[group * 5 + tap] = tailmin
    let tap = tap + 1
  end
  let group = group + 1
end

* ---- per tap and code ---------------------------------------------------------
let value = dly[0]
echo "delay_ps_m1_code15 = $&value"
let value = dly[5]
echo "delay_ps_m1_code9 = $&value"
let value = dly[10]
echo "delay_ps_m1_code10 = $&value"
let value = dly[1]
echo "delay_ps_mh_code15 = $&value"
let value = dly[6]
echo "delay_ps_mh_code5 = $&value"
let value = dly[11]
echo "delay_ps_mh_code1 = $&value"
let value = dly[2]
echo "delay_ps_0_code15 = $&value"
let value = dly[12]
echo "delay_ps_0_code1 = $&value"
let value = dly[3]
echo "delay_ps_ph_code15 = $&value"
let value = dly[8]
echo "delay_ps_ph_code11 = $&value"
let value = dly[13]
echo "delay_ps_ph_code1 = $&value"
let value = dly[4]
echo "delay_ps_p1_code15 = $&value"
let value = dly[14]
echo "delay_ps_p1_code1 = $&value"

* ---- spread over the presets' codes -------------------------------------------
* Codes of the presets: -1 UI 9, 10; -0.5 UI 5, 15; main 15; +0.5 UI 11, 15;
* +1 UI 15. Code 1 of every tap is kept out and printed beside.
let preset = vector(8)
let preset[0] = dly[5]
let preset[1] = dly[10]
let preset[2] = dly[6]
let preset[3] = dly[1]
let preset[4] = dly[2]
let preset[5] = dly[8]
let preset[6] = dly[3]
let preset[7] = dly[4]
let spread = maximum(preset) - minimum(preset)
echo "delay_spread_ps_presets = $&spread"

* ---- adjacent spacing with ideal 50 ps clock spacing ----------------------------
let early = vector(5)
let late = vector(5)
let early[0] = preset[0]
let late[0] = preset[1]
if preset[1] < preset[0]
  let early[0] = preset[1]
  let late[0] = preset[0]
end
let early[1] = preset[2]
let late[1] = preset[3]
if preset[3] < preset[2]
  let early[1] = preset[3]
  let late[1] = preset[2]
end
let early[2] = dly[2]
let late[2] = dly[2]
let early[3] = preset[5]
let late[3] = preset[6]
if preset[6] < preset[5]
  let early[3] = preset[6]
  let late[3] = preset[5]
end
let early[4] = dly[4]
let late[4] = dly[4]
let smin = 100
let smax = 0
let k = 1
while k < 5
  let low = 50 + early[k] - late[k - 1]
  let high = 50 + late[k] - early[k - 1]
  if low < smin
    let smin = low
  end
  if high > smax
    let smax = high
  end
  let k = k + 1
end
echo "tap_spacing_min_ps_ideal_clock = $&smin"
echo "tap_spacing_max_ps_ideal_clock = $&smax"
let full = vector(5)
let full[0] = dly[0]
let full[1] = dly[1]
let full[2] = dly[2]
let full[3] = dly[3]
let full[4] = dly[4]
let spread15 = maximum(full) - minimum(full)
echo "delay_spread_ps_code15 = $&spread15"
let smallest = vector(5)
let smallest[0] = dly[5]
let smallest[1] = dly[6]
let smallest[2] = dly[2]
let smallest[3] = dly[8]
let smallest[4] = dly[4]
let spreadsmall = maximum(smallest) - minimum(smallest)
echo "delay_spread_ps_smallest_preset_codes = $&spreadsmall"
let codeone = vector(4)
let codeone[0] = dly[11] - dly[1]
let codeone[1] = dly[12] - dly[2]
let codeone[2] = dly[13] - dly[3]
let codeone[3] = dly[14] - dly[4]
let lowest = maximum(codeone)
echo "delay_code1_minus_code15_ps_worst = $&lowest"
let drainmin = minimum(drain)
echo "dac_drain_min_v = $&drainmin"
.endc

.end
