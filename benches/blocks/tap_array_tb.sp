tap_array_tb : tap array behind real buffers and latch chains, swing and tap edges at the presets

* ==============================================================================
* tap_array_tb.sp : tap_array with its real drivers and far-end load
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
xwkip  ki_p vss cparasitic c=60f             $ lane clock spine
xwkin  ki_n vss cparasitic c=60f             $ lane clock spine
xwkqp  kq_p vss cparasitic c=60f             $ lane clock spine
xwkqn  kq_n vss cparasitic c=60f             $ lane clock spine

* ==============================================================================
* Data
* ==============================================================================

* ---- E and O streams ----------------------------------------------------------
* Serial pattern 1111 0000 1010 0110. The streams enter the latch chains in
* tap_array's drawn block. E moves in the middle of Q low and O in the middle
* of Q high, where the first latch of each chain holds. With den low both
* streams sit at the level of dlev, so both columns carry equal data.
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

* ==============================================================================
* Tap array
* ==============================================================================

* ---- signs and codes ----------------------------------------------------------
* A sign source high makes its tap negative, as in the lane. Termination code 9.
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
vbm1_0  bm1_0 0 {vdd}
vbm1_1  bm1_1 0 {vdd}
vbm1_2  bm1_2 0 {vdd}
vbm1_3  bm1_3 0 {vdd}
vbmh_0  bmh_0 0 {vdd}
vbmh_1  bmh_1 0 {vdd}
vbmh_2  bmh_2 0 {vdd}
vbmh_3  bmh_3 0 {vdd}
vb0_0   b0_0 0 {vdd}
vb0_1   b0_1 0 {vdd}
vb0_2   b0_2 0 {vdd}
vb0_3   b0_3 0 {vdd}
vbph_0  bph_0 0 {vdd}
vbph_1  bph_1 0 {vdd}
vbph_2  bph_2 0 {vdd}
vbph_3  bph_3 0 {vdd}
vbp1_0  bp1_0 0 {vdd}
vbp1_1  bp1_1 0 {vdd}
vbp1_2  bp1_2 0 {vdd}
vbp1_3  bp1_3 0 {vdd}

* ---- device under test --------------------------------------------------------
xdut   e_p e_n o_p o_n
+      ki_p ki_n kq_p kq_n pad_p pad_n
+      posm1 negm1 posmh negmh pos0 neg0 posph negph posp1 negp1
+      bm1_0 bm1_1 bm1_2 bm1_3 bmh_0 bmh_1 bmh_2 bmh_3 b0_0 b0_1 b0_2 b0_3
+      bph_0 bph_1 bph_2 bph_3 bp1_0 bp1_1 bp1_2 bp1_3
+      vcc 0 0 vcc vbn vdd vcc vss tap_array

* ---- far end ------------------------------------------------------------------
rfar   pad_p pad_n 100

* Off DAC bits and the buffers' duty branches leave nodes with no DC path, and
* the operating point at the fast corner needs a small shunt on every node.
.option rshunt=1e9

* At -40 C the solve from zero found no operating point, so every solve
* starts from a stored point of this bench at the cold corner. At 125 C
* every start falls back to gmin stepping, and the point is left out.
.param start_point = 1
.if (start_point == 1)
.include benches/blocks/tap_array_nodeset.sp
.endif

.control
set num_threads=1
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

* ---- presets, sign (1 negative) and magnitude per tap ----------------------------
let sg_full = vector(5) * 0
let mg_full = vector(5) * 0 + 15
let sg_ce = vector(5) * 0
let sg_ce[0] = 1
let sg_ce[3] = 1
let sg_ce[4] = 1
let mg_ce = vector(5) * 0 + 15
let mg_ce[0] = 9
let mg_ce[3] = 11
let sg_ef = vector(5) * 0
let sg_ef[1] = 1
let sg_ef[3] = 1
let mg_ef = vector(5) * 0 + 15
let mg_ef[0] = 0
let mg_ef[1] = 5
let mg_ef[4] = 0
let sg_cf = vector(5) * 0
let sg_cf[0] = 1
let sg_cf[4] = 1
let mg_cf = vector(5) * 0 + 15
let mg_cf[0] = 10
let mg_cf[1] = 0
let mg_cf[3] = 0
let flip_full = vector(5) * 0
let flip_ce = vector(5) * 0 + 1
let flip_ef = vector(5) * 0
let flip_ef[1] = 1
let flip_ef[3] = 1
let flip_cf = vector(5) * 0
let flip_cf[0] = 1
let dlo = vector(5) * 0 + 1
let dhi = vector(5) * 0
let drain = vector(5) * 0 + 10
let dall = vector(8)
let nall = 0
let sgv = vector(5) * 0
let mgv = vector(5) * 0
let flv = vector(5) * 0
let tap = 0
let k = 0
let code = 0

* ==============================================================================
* Full scale, then the presets centre-and-edge, edge-first and centre-first
* ==============================================================================

* Each run of a preset is repeated with one tap's sign turned over, and that
* tap's own waveform is half the difference, so the other taps drop out.
* The preset with the main tap alone has no adjacent pair and is not run.
foreach preset full ce ef cf
  let sgv = sg_$preset
  let mgv = mg_$preset
  let flv = flip_$preset
  let tap = 0
  foreach tn m1 mh 0 ph p1
    let b = mgv[tap]
    foreach bit 0 1 2 3
      let bv = b - 2 * floor(b / 2)
      let b = floor(b / 2)
      if bv = 1
        alter vb{$tn}_{$bit} dc = $vdds
      else
        alter vb{$tn}_{$bit} dc = 0
      end
    end
    if sgv[tap] = 1
      alter vg$tn dc = $vdds
    else
      alter vg$tn dc = 0
    end
    let tap = tap + 1
  end
  tran 1p 2.4n 0 2p
  set base = $curplot
  let vd = v(pad_p) - v(pad_n)
  let vcki = v(ki_p) - v(ki_n)
  let vckq = v(kq_p) - v(kq_n)

* ---- DAC drain at the clock crossings -------------------------------------------
  let tap = 0
  foreach tn m1 mh 0 ph p1
    let vck = vcki
    if tap = 1
      let vck = vckq
    end
    if tap = 3
      let vck = vckq
    end
    if mgv[tap] > 0
      let vtail = v(xdut.tail_$tn)
      let k = 1
      while k <= 12
        meas tran tc when vck=0 cross=$&k from=1.0n
        meas tran vtc find vtail at=$&tc
        if vtc < drain[tap]
          let drain[tap] = vtc
        end
        let k = k + 1
      end
    end
    let tap = tap + 1
  end

* ---- full scale: swing, supplies and data settling ------------------------------
  if mgv[2] = 15
  if mgv[0] = 15
    meas tran peak_all_vppd pp vd from=1.0n to=2.38n
    meas tran ivcc avg i(vvcc) from=1.0n to=2.2n
    meas tran ivdd avg i(vvdd) from=1.0n to=2.2n
    let icc = -ivcc * 1e3
    let idd = -ivdd * 1e3
    let pw = -(ivcc * $vccs + ivdd * $vdds) * 1e3
    echo "ivcc_all_ma = $&icc"
    echo "ivdd_all_ma = $&idd"
    echo "power_all_mw = $&pw"
    let tap = 0
    foreach tp m1 mh 0 ph p1
      let vsel = -vcki
      if tap = 1
        let vsel = -vckq
      end
      if tap = 2
        let vsel = vcki
      end
      if tap = 3
        let vsel = vckq
      end
      if tap = 2
        let vy = v(xdut.xedge.yep) - v(xdut.xedge.yen)
      else
        let vy = v(xdut.yep_$tp) - v(xdut.yen_$tp)
      end
      let vy2 = vy * vy
      let marginmin = 1
      let k = 1
      while k <= 3
        meas tran ty when vy=0 cross=$&k from=1.0n
        let tamp = ty + 130p
        meas tran vamp find vy at=$&tamp
        let thr = 0.81 * vamp * vamp
        meas tran ts when vy2=$&thr rise=1 from=$&ty
        let tfrom = ty - 60p
        meas tran te when vsel=0 rise=1 from=$&tfrom
        let margin = te - ts
        if margin < marginmin
          let marginmin = margin
        end
        let k = k + 1
      end
      let mps = marginmin * 1e12
      echo "settle_margin_ps_$tp = $&mps"
      let tap = tap + 1
    end
  end
  end

* ---- each flipped tap: own edge against its selecting clock --------------------
  let tap = 0
  foreach tn m1 mh 0 ph p1
    if flv[tap] = 1
      if sgv[tap] = 1
        alter vg$tn dc = 0
      else
        alter vg$tn dc = $vdds
      end
      tran 1p 2.4n 0 2p
      let vt = ({$base}.vd - v(pad_p) + v(pad_n)) / 2
      let vck = {$base}.vcki
      if tap = 1
        let vck = {$base}.vckq
      end
      if tap = 3
        let vck = {$base}.vckq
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
      meas tran swing pp vt from=1.0n to=2.38n
      let dps = dsum / 6 * 1e12
      let code = mgv[tap]
      set codes = $&code
      echo "tap_delay_ps_{$tn}_code$codes = $&dps"
      echo "tap_swing_vppd_{$tn}_code$codes = $&swing"
      if dps < dlo[tap] * 1e12
        let dlo[tap] = dps / 1e12
      end
      if dps > dhi[tap] * 1e12
        let dhi[tap] = dps / 1e12
      end
      let dall[nall] = dps
      let nall = nall + 1
      if sgv[tap] = 1
        alter vg$tn dc = $vdds
      else
        alter vg$tn dc = 0
      end
    end
    let tap = tap + 1
  end
end

* ==============================================================================
* Spacing with ideal 50 ps clock spacing, worst over the presets' codes
* ==============================================================================

let smin = 100
let smax = 0
let k = 1
while k < 5
  let low = 50 + (dlo[k] - dhi[k - 1]) * 1e12
  let high = 50 + (dhi[k] - dlo[k - 1]) * 1e12
  if low < smin
    let smin = low
  end
  if high > smax
    let smax = high
  end
  let k = k + 1
end
let spread = maximum(dall) - minimum(dall)
echo "tap_spacing_min_ps_ideal_clock = $&smin"
echo "tap_spacing_max_ps_ideal_clock = $&smax"
echo "tap_delay_spread_ps_presets = $&spread"
let tap = 0
foreach tn m1 mh 0 ph p1
  let dm = drain[tap]
  echo "dac_drain_min_v_$tn = $&dm"
  let tap = tap + 1
end
let drainmin = minimum(drain)
echo "dac_drain_min_v = $&drainmin"
.endc

.end
