predriver_settle_tb : predriver data settling ahead of the selecting clock edge

* ==============================================================================
* predriver_settle_tb.sp : predriver outputs against their selecting edges
* ==============================================================================

vvcc   vcc 0 {vcc}
vvccp  vccp 0 {vcc}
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
* The lane's duty codes (typical 31, slow 29, fast 32, cold 33), picked by
* temperature and CMOS rail as in tap_array_tb.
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
* the middle of Q high, where the first latch of each chain holds.
bbe    be 0 v = pwl(time, 0, 1, 530e-12, 1, 550e-12, 0, 930e-12, 0, 950e-12, 1,
+      1330e-12, 1, 1350e-12, 0, 1530e-12, 0, 1550e-12, 1, 2130e-12, 1, 2150e-12, 0,
+      2530e-12, 0, 2550e-12, 1, 2930e-12, 1, 2950e-12, 0)
bbo    bo 0 v = pwl(time, 0, 0, 30e-12, 0, 50e-12, 1, 430e-12, 1, 450e-12, 0,
+      1230e-12, 0, 1250e-12, 1, 1430e-12, 1, 1450e-12, 0, 1630e-12, 0, 1650e-12, 1,
+      2030e-12, 1, 2050e-12, 0, 2830e-12, 0, 2850e-12, 1)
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
* Predrivers and taps on shared pads
* ==============================================================================

* Every tap is positive at full scale, with the trim at code 8. The
* predrivers take their own vcc source.
vpos   pos 0 {vcc}
vneg   neg 0 0

xpem1   em2_p em2_n yep_m1 yen_m1 pos neg vbn vccp vss tap_predriver units=10
xpom1   om2_p om2_n yop_m1 yon_m1 pos neg vbn vccp vss tap_predriver units=10
xpemh   em1_p em1_n yep_mh yen_mh pos neg vbn vccp vss tap_predriver units=10
xpomh   om1_p om1_n yop_mh yon_mh pos neg vbn vccp vss tap_predriver units=10
xpe0    e0_p e0_n yep_0 yen_0 pos neg vbn vccp vss tap_predriver units=40
xpo0    o0_p o0_n yop_0 yon_0 pos neg vbn vccp vss tap_predriver units=40
xpeph   ep1_p ep1_n yep_ph yen_ph pos neg vbn vccp vss tap_predriver units=20
xpoph   op1_p op1_n yop_ph yon_ph pos neg vbn vccp vss tap_predriver units=20
xpep1   ep2_p ep2_n yep_p1 yen_p1 pos neg vbn vccp vss tap_predriver units=10
xpop1   op2_p op2_n yop_p1 yon_p1 pos neg vbn vccp vss tap_predriver units=10

xcm1    yep_m1 yen_m1 yop_m1 yon_m1 ki_n ki_p pad_p pad_n tail_m1 vbn vcc vss tap_cell nx=1
xcmh    yep_mh yen_mh yop_mh yon_mh kq_n kq_p pad_p pad_n tail_mh vbn vcc vss tap_cell nx=1
xc0     yep_0 yen_0 yop_0 yon_0 ki_p ki_n pad_p pad_n tail_0 vbn vcc vss tap_cell nx=10
xcph    yep_ph yen_ph yop_ph yon_ph kq_p kq_n pad_p pad_n tail_ph vbn vcc vss tap_cell nx=6
xcp1    yep_p1 yen_p1 yop_p1 yon_p1 ki_n ki_p pad_p pad_n tail_p1 vbn vcc vss tap_cell nx=2
xdm1    tail_m1 vdd vdd vdd vdd vbn vdd vss tap_dac fs=10
xdmh    tail_mh vdd vdd vdd vdd vbn vdd vss tap_dac fs=10
xd0     tail_0 vdd vdd vdd vdd vbn vdd vss tap_dac fs=100
xdph    tail_ph vdd vdd vdd vdd vbn vdd vss tap_dac fs=60
xdp1    tail_p1 vdd vdd vdd vdd vbn vdd vss tap_dac fs=20
xterm  pad_p pad_n 0 0 0 vcc vcc vss termination
xpadp  pad_p vcc vss pad
xpadn  pad_n vcc vss pad
rfar   pad_p pad_n 100
xwpp   pad_p vss cparasitic c=30f            $ pad bus
xwpn   pad_n vss cparasitic c=30f            $ pad bus
xwyepm1  yep_m1 vss cparasitic c=3f         $ 20 um of route
xwyenm1  yen_m1 vss cparasitic c=3f         $ 20 um of route
xwyopm1  yop_m1 vss cparasitic c=3f         $ 20 um of route
xwyonm1  yon_m1 vss cparasitic c=3f         $ 20 um of route
xwtm1   tail_m1 vss cparasitic c=2f          $ 10 um of route
xwyepmh  yep_mh vss cparasitic c=3f         $ 20 um of route
xwyenmh  yen_mh vss cparasitic c=3f         $ 20 um of route
xwyopmh  yop_mh vss cparasitic c=3f         $ 20 um of route
xwyonmh  yon_mh vss cparasitic c=3f         $ 20 um of route
xwtmh   tail_mh vss cparasitic c=2f          $ 10 um of route
xwyep0   yep_0 vss cparasitic c=3f         $ 20 um of route
xwyen0   yen_0 vss cparasitic c=3f         $ 20 um of route
xwyop0   yop_0 vss cparasitic c=3f         $ 20 um of route
xwyon0   yon_0 vss cparasitic c=3f         $ 20 um of route
xwt0    tail_0 vss cparasitic c=2f          $ 10 um of route
xwyepph  yep_ph vss cparasitic c=3f         $ 20 um of route
xwyenph  yen_ph vss cparasitic c=3f         $ 20 um of route
xwyopph  yop_ph vss cparasitic c=3f         $ 20 um of route
xwyonph  yon_ph vss cparasitic c=3f         $ 20 um of route
xwtph   tail_ph vss cparasitic c=2f          $ 10 um of route
xwyepp1  yep_p1 vss cparasitic c=3f         $ 20 um of route
xwyenp1  yen_p1 vss cparasitic c=3f         $ 20 um of route
xwyopp1  yop_p1 vss cparasitic c=3f         $ 20 um of route
xwyonp1  yon_p1 vss cparasitic c=3f         $ 20 um of route
xwtp1   tail_p1 vss cparasitic c=2f          $ 10 um of route

* At -40 C the Newton start from zero returns NaN in the npn13G2 models, and
* at the fast corner no fallback recovers. The operating point starts from a
* stored point of this bench at the cold corner, and the fast corner also
* needs a small shunt on every node. The point is left out at 125 C, where
* every start falls back to gmin stepping and the nodesets only slow it.
.option rshunt=1e9
.param start_point = 1
.if (start_point == 1)
.include benches/blocks/predriver_settle_nodeset.sp
.endif

.control
set num_threads=1
option interp
if $temp > 100
  alterparam start_point = 0
  reset
end
tran 1p 3.0n 0 1p
meas tran ipd avg i(vvccp) from=1.0n to=2.6n
let ima = -ipd * 1000
echo "predriver_current_ma = $&ima"

* ---- settling margin of every predriver ----------------------------------------
* The settled level is half the peak-to-peak output. A transition counts as
* settled where it passes 90 % of its step (0.8 of the settled level past
* zero), and its selecting edge is the first rising crossing of the tap's
* ck_p (ck_n for the odd column) after 50 ps ahead of the output's own zero
* crossing. The predriver's own part is timed from the zero crossing of its
* latch input.
let worst = 100
let column = 0
foreach col e o
  let tap = 0
  foreach tn m1 mh 0 ph p1
    let vy = v(y{$col}p_$tn) - v(y{$col}n_$tn)
    let vck = v(ki_n) - v(ki_p)
    let vin = v({$col}m2_p) - v({$col}m2_n)
    if tap = 1
      let vck = v(kq_n) - v(kq_p)
      let vin = v({$col}m1_p) - v({$col}m1_n)
    end
    if tap = 2
      let vck = v(ki_p) - v(ki_n)
      let vin = v({$col}0_p) - v({$col}0_n)
    end
    if tap = 3
      let vck = v(kq_p) - v(kq_n)
      let vin = v({$col}p1_p) - v({$col}p1_n)
    end
    if tap = 4
      let vin = v({$col}p2_p) - v({$col}p2_n)
    end
    if column = 1
      let vck = -vck
    end
    meas tran vmax max vy from=1.0n to=2.8n
    meas tran vmin min vy from=1.0n to=2.8n
    let level = (vmax - vmin) / 2
    let up = 0.8 * level
    let down = -0.8 * level
    let margin = 100
    let lead = 100
    let delay = 0
    let k = 1
    while k <= 2
      meas tran tz when vy=0 rise=$&k from=1.0n
      meas tran t90 when vy=$&up rise=1 from=$&tz
      let tfrom = tz - 50p
      meas tran tsel when vck=0 rise=1 from=$&tfrom
      let tfrom = tz - 60p
      meas tran tin when vin=0 rise=1 from=$&tfrom
      if (tsel - t90) * 1e12 < margin
        let margin = (tsel - t90) * 1e12
      end
      if (tsel - tin) * 1e12 < lead
        let lead = (tsel - tin) * 1e12
      end
      if (t90 - tin) * 1e12 > delay
        let delay = (t90 - tin) * 1e12
      end
      meas tran tz when vy=0 fall=$&k from=1.0n
      meas tran t90 when vy=$&down fall=1 from=$&tz
      let tfrom = tz - 50p
      meas tran tsel when vck=0 rise=1 from=$&tfrom
      let tfrom = tz - 60p
      meas tran tin when vin=0 fall=1 from=$&tfrom
      if (tsel - t90) * 1e12 < margin
        let margin = (tsel - t90) * 1e12
      end
      if (tsel - tin) * 1e12 < lead
        let lead = (tsel - tin) * 1e12
      end
      if (t90 - tin) * 1e12 > delay
        let delay = (t90 - tin) * 1e12
      end
      let k = k + 1
    end
    echo "settle_margin_ps_{$col}_$tn = $&margin"
    echo "latch_lead_ps_{$col}_$tn = $&lead"
    echo "predriver_delay90_ps_{$col}_$tn = $&delay"
    if margin < worst
      let worst = margin
    end
    let tap = tap + 1
  end
  let column = column + 1
end
echo "settle_margin_ps = $&worst"

* ---- largest predriver Vce while switching ----------------------------------------
let vcetop = 0
set vcedev = none
foreach col e o
  foreach tn m1 mh 0 ph p1
    let vce1 = v(vccp) - v(xp{$col}{$tn}.a_p)
    let vce2 = v(vccp) - v(xp{$col}{$tn}.a_n)
    let vce3 = v(xp{$col}{$tn}.c_n) - v(xp{$col}{$tn}.tail_s)
    let vce4 = v(xp{$col}{$tn}.c_p) - v(xp{$col}{$tn}.tail_s)
    let vce5 = v(xp{$col}{$tn}.c_p) - v(xp{$col}{$tn}.tail_x)
    let vce6 = v(xp{$col}{$tn}.c_n) - v(xp{$col}{$tn}.tail_x)
    let vce7 = v(y{$col}p_{$tn}) - v(xp{$col}{$tn}.c_p)
    let vce8 = v(y{$col}n_{$tn}) - v(xp{$col}{$tn}.c_n)
    foreach dv 1 2 3 4 5 6 7 8
      meas tran vcepeak max vce{$dv} from=1.0n to=3.0n
      if vcepeak > vcetop
        let vcetop = vcepeak
        set vcedev = xp{$col}{$tn}.vce{$dv}
      end
    end
  end
end
echo "predriver_vce_max_v_switching = $&vcetop"
echo "predriver_vce_max_switching_device: $vcedev (1, 2 followers; 3 to 6 selectors; 7, 8 cascodes)"
.endc

.end
