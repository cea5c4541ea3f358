tap_stress_tb : predriver and tap cell junction voltages and current, both signs and data states

* ==============================================================================
* tap_stress_tb.sp : largest predriver and tap Vce over signs and data
* ==============================================================================

vvcc   vcc  0 {vcc}
vvccp  vccp 0 {vcc}
vvss   vss  0 0
vvdd   vdd  0 {vdd}

* ---- bias ---------------------------------------------------------------------
iref   vcc iref 100u
xbias  iref vbn vss bias

* ---- data at the chain latch levels ------------------------------------------
* A chain latch output is vcc high and vcc - 0.3 V low behind its 100 ohm
* loads. A latch held transparent by a pinned clock left the operating point
* without a solution at the slow corner, so its levels are set here.
vdat   dat   0 1
bdp    sd_p  0 v = {vcc} - 0.3 + 0.3 * v(dat)
bdn    sd_n  0 v = {vcc} - 0.3 * v(dat)
rdp    sd_p  d_p 100
rdn    sd_n  d_n 100
xwdp   d_p vss cparasitic c=28f              $ chain hop and route to the predrivers
xwdn   d_n vss cparasitic c=28f              $ chain hop and route to the predrivers

* ---- sign through a level shifter ---------------------------------------------
vsgn   sgn 0 0
xsgn   sgn neg pos vdd vcc vss level_up

* ---- predrivers on their own vcc source ---------------------------------------
* Every predriver takes the same data, so one data state pins all ten.
xpem1   d_p d_n yp_em1 yn_em1 pos neg vbn vccp vss tap_predriver units=10
xpom1   d_p d_n yp_om1 yn_om1 pos neg vbn vccp vss tap_predriver units=10
xpemh   d_p d_n yp_emh yn_emh pos neg vbn vccp vss tap_predriver units=10
xpomh   d_p d_n yp_omh yn_omh pos neg vbn vccp vss tap_predriver units=10
xpe0    d_p d_n yp_e0 yn_e0 pos neg vbn vccp vss tap_predriver units=40
xpo0    d_p d_n yp_o0 yn_o0 pos neg vbn vccp vss tap_predriver units=40
xpeph   d_p d_n yp_eph yn_eph pos neg vbn vccp vss tap_predriver units=20
xpoph   d_p d_n yp_oph yn_oph pos neg vbn vccp vss tap_predriver units=20
xpep1   d_p d_n yp_ep1 yn_ep1 pos neg vbn vccp vss tap_predriver units=10
xpop1   d_p d_n yp_op1 yn_op1 pos neg vbn vccp vss tap_predriver units=10

* ---- taps, termination and pads -----------------------------------------------
* The clock is pinned with the even column on.
vckh   ckh 0 {vcc-0.9}
vckl   ckl 0 {vcc-1.15}
rckh   ckh ck_p 50
rckl   ckl ck_n 50
xcm1    yp_em1 yn_em1 yp_om1 yn_om1 ck_p ck_n pad_p pad_n tail_m1 vbn vcc vss tap_cell nx=1
xcmh    yp_emh yn_emh yp_omh yn_omh ck_p ck_n pad_p pad_n tail_mh vbn vcc vss tap_cell nx=1
xc0     yp_e0 yn_e0 yp_o0 yn_o0 ck_p ck_n pad_p pad_n tail_0 vbn vcc vss tap_cell nx=10
xcph    yp_eph yn_eph yp_oph yn_oph ck_p ck_n pad_p pad_n tail_ph vbn vcc vss tap_cell nx=6
xcp1    yp_ep1 yn_ep1 yp_op1 yn_op1 ck_p ck_n pad_p pad_n tail_p1 vbn vcc vss tap_cell nx=2
xdm1    tail_m1 vdd vdd vdd vdd vbn vdd vss tap_dac fs=10
xdmh    tail_mh vdd vdd vdd vdd vbn vdd vss tap_dac fs=10
xd0     tail_0 vdd vdd vdd vdd vbn vdd vss tap_dac fs=100
xdph    tail_ph vdd vdd vdd vdd vbn vdd vss tap_dac fs=60
xdp1    tail_p1 vdd vdd vdd vdd vbn vdd vss tap_dac fs=20
xterm  pad_p pad_n 0 0 vcc 0 vcc vss termination
xpadp  pad_p vcc vss pad
xpadn  pad_n vcc vss pad
xwpp   pad_p vss cparasitic c=30f            $ pad bus
xwpn   pad_n vss cparasitic c=30f            $ pad bus
rfar   pad_p pad_n 100

xwyem1  yp_em1 vss cparasitic c=3f          $ 20 um of route
xwzem1  yn_em1 vss cparasitic c=3f          $ 20 um of route
xwyom1  yp_om1 vss cparasitic c=3f          $ 20 um of route
xwzom1  yn_om1 vss cparasitic c=3f          $ 20 um of route
xwyemh  yp_emh vss cparasitic c=3f          $ 20 um of route
xwzemh  yn_emh vss cparasitic c=3f          $ 20 um of route
xwyomh  yp_omh vss cparasitic c=3f          $ 20 um of route
xwzomh  yn_omh vss cparasitic c=3f          $ 20 um of route
xwye0   yp_e0 vss cparasitic c=3f          $ 20 um of route
xwze0   yn_e0 vss cparasitic c=3f          $ 20 um of route
xwyo0   yp_o0 vss cparasitic c=3f          $ 20 um of route
xwzo0   yn_o0 vss cparasitic c=3f          $ 20 um of route
xwyeph  yp_eph vss cparasitic c=3f          $ 20 um of route
xwzeph  yn_eph vss cparasitic c=3f          $ 20 um of route
xwyoph  yp_oph vss cparasitic c=3f          $ 20 um of route
xwzoph  yn_oph vss cparasitic c=3f          $ 20 um of route
xwyep1  yp_ep1 vss cparasitic c=3f          $ 20 um of route
xwzep1  yn_ep1 vss cparasitic c=3f          $ 20 um of route
xwyop1  yp_op1 vss cparasitic c=3f          $ 20 um of route
xwzop1  yn_op1 vss cparasitic c=3f          $ 20 um of route

.control
set num_threads=1
op
let vddv = v(vdd)
set vdds = $&vddv
setplot const
let acc = vector(7)
let acc = acc * 0
let acc[1] = -10
let acc[4] = 1000
set worst = none
set tapworst = none
foreach sign 1 0
  if $sign = 1
    alter vsgn dc = 0
  else
    alter vsgn dc = $vdds
  end
  foreach data 1 0
    alter vdat dc = $data
    op
    let ipd = -i(vvccp) * 1000
    echo "predriver_current_ma_sign{$sign}_data{$data} = $&ipd"
    if ipd > acc[3]
      let acc[3] = ipd
    end
    if ipd < acc[4]
      let acc[4] = ipd
    end
    let acc[5] = 0
    foreach inst em1 om1 emh omh e0 o0 eph oph ep1 op1
      let x = v(vccp) - v(xp{$inst}.a_p)
      if x > acc[5]
        let acc[5] = x
      end
      if x > acc[0]
        let acc[0] = x
        set worst = xp{$inst}.xqfp
      end
      let x = v(xp{$inst}.a_p) - v(d_p)
      if x > acc[1]
        let acc[1] = x
      end
      let x = v(vccp) - v(xp{$inst}.a_n)
      if x > acc[5]
        let acc[5] = x
      end
      if x > acc[0]
        let acc[0] = x
        set worst = xp{$inst}.xqfn
      end
      let x = v(xp{$inst}.a_n) - v(d_n)
      if x > acc[1]
        let acc[1] = x
      end
      let x = v(xp{$inst}.c_n) - v(xp{$inst}.tail_s)
      if x > acc[5]
        let acc[5] = x
      end
      if x > acc[0]
        let acc[0] = x
        set worst = xp{$inst}.xqs1
      end
      let x = v(xp{$inst}.tail_s) - v(xp{$inst}.a_p)
      if x > acc[1]
        let acc[1] = x
      end
      let x = v(xp{$inst}.c_p) - v(xp{$inst}.tail_s)
      if x > acc[5]
        let acc[5] = x
      end
      if x > acc[0]
        let acc[0] = x
        set worst = xp{$inst}.xqs2
      end
      let x = v(xp{$inst}.tail_s) - v(xp{$inst}.a_n)
      if x > acc[1]
        let acc[1] = x
      end
      let x = v(xp{$inst}.c_p) - v(xp{$inst}.tail_x)
      if x > acc[5]
        let acc[5] = x
      end
      if x > acc[0]
        let acc[0] = x
        set worst = xp{$inst}.xqx1
      end
      let x = v(xp{$inst}.tail_x) - v(xp{$inst}.a_p)
      if x > acc[1]
        let acc[1] = x
      end
      let x = v(xp{$inst}.c_n) - v(xp{$inst}.tail_x)
      if x > acc[5]
        let acc[5] = x
      end
      if x > acc[0]
        let acc[0] = x
        set worst = xp{$inst}.xqx2
      end
      let x = v(xp{$inst}.tail_x) - v(xp{$inst}.a_n)
      if x > acc[1]
        let acc[1] = x
      end
      let x = v(yp_{$inst}) - v(xp{$inst}.c_p)
      if x > acc[5]
        let acc[5] = x
      end
      if x > acc[0]
        let acc[0] = x
        set worst = xp{$inst}.xqcp
      end
      let x = v(xp{$inst}.c_p) - v(xp{$inst}.cb)
      if x > acc[1]
        let acc[1] = x
      end
      let x = v(yn_{$inst}) - v(xp{$inst}.c_n)
      if x > acc[5]
        let acc[5] = x
      end
      if x > acc[0]
        let acc[0] = x
        set worst = xp{$inst}.xqcn
      end
      let x = v(xp{$inst}.c_n) - v(xp{$inst}.cb)
      if x > acc[1]
        let acc[1] = x
      end
      let x = v(xp{$inst}.mid)
      if x > acc[2]
        let acc[2] = x
      end
    end
    let statemax = acc[5]
    echo "predriver_vce_max_v_sign{$sign}_data{$data} = $&statemax"

* ---- tap cells ----------------------------------------------------------------
    foreach tn m1 mh 0 ph p1
      let vce = vector(6)
      let vce[0] = v(xc{$tn}.even) - v(tail_{$tn})
      let vce[1] = v(xc{$tn}.odd) - v(tail_{$tn})
      let vce[2] = v(pad_n) - v(xc{$tn}.even)
      let vce[3] = v(pad_p) - v(xc{$tn}.even)
      let vce[4] = v(pad_n) - v(xc{$tn}.odd)
      let vce[5] = v(pad_p) - v(xc{$tn}.odd)
      let k = 0
      foreach dev xqce xqco xqep xqen xqop xqon
        if vce[k] > acc[6]
          let acc[6] = vce[k]
          set tapworst = xc{$tn}.{$dev}
        end
        let k = k + 1
      end
    end
  end
end
let vcemax = acc[0]
let vebmax = acc[1]
let lvmax = acc[2]
let imax = acc[3]
let imin = acc[4]
echo "predriver_vce_max_v = $&vcemax"
echo "predriver_vce_max_device: $worst"
echo "predriver_veb_max_v = $&vebmax"
echo "predriver_lv_drain_max_v = $&lvmax"
echo "predriver_current_ma = $&imax"
echo "predriver_current_min_ma = $&imin"
let tapmax = acc[6]
echo "tap_vce_max_v = $&tapmax"
echo "tap_vce_max_device: $tapworst"
.endc

.end
