tap_array_tb : output stage with latch stand-ins, swing, tap delay, settling

* ==============================================================================
* tap_array_tb.sp : tap_array with bench drivers and far-end load
* ==============================================================================

vvcc   vcc 0 {vcc}
vvss   vss 0 0
vvdd   vdd 0 {vdd}

* ---- bias ---------------------------------------------------------------------
iref   vdd  ref 100u
rref   ref  vbn 1k
xmref  vbn  vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u

* ---- controls -----------------------------------------------------------------
* Trim at code 8. Each tap has its own sign pair, and one source drives all
* four magnitude bits of a tap so that a run can set it to 0 or 15.
vsm1   sm1  0 {vcc}
vsbm1  sbm1 0 0
vsmh   smh  0 {vcc}
vsbmh  sbmh 0 0
vs0    s0   0 {vcc}
vsb0   sb0  0 0
vsph   sph  0 {vcc}
vsbph  sbph 0 0
vsp1   sp1  0 {vcc}
vsbp1  sbp1 0 0
vmm1   mm1 0 0
vmmh   mmh 0 0
vm0    m0  0 {vdd}
vmph   mph 0 0
vmp1   mp1 0 0
vt3    t3  0 {vcc}

* ---- clocks at CK level -------------------------------------------------------
* 5 GHz after duty correction, 25 ps edges, 50 ohm source. I rises through
* its crossing at 200 ps and Q 50 ps later.
vi_p   si_p 0 pulse({vcc-1.15} {vcc-0.9} 187.5p 25p 25p 75p 200p)
vi_n   si_n 0 pulse({vcc-0.9} {vcc-1.15} 187.5p 25p 25p 75p 200p)
vq_p   sq_p 0 pulse({vcc-1.15} {vcc-0.9} 237.5p 25p 25p 75p 200p)
vq_n   sq_n 0 pulse({vcc-0.9} {vcc-1.15} 237.5p 25p 25p 75p 200p)
rci_p  si_p cki_p 50
rci_n  si_n cki_n 50
rcq_p  sq_p ckq_p 50
rcq_n  sq_n ckq_n 50

* ---- latch chain stand-ins ----------------------------------------------------
* Line pattern 1111 0000 1010 0110, repeated. Copy E(k) crosses 20 ps after
* the clock edge of its latch, 170 + 50k ps mod 200, and O(k) 100 ps later.
* Ramps are 20 ps and every copy leaves through 100 ohm per side.
vem2_p sem2_p 0 pwl(0 {vcc}
+ 460p {vcc}  480p {vcc-0.3}  860p {vcc-0.3}  880p {vcc}
+ 1260p {vcc}  1280p {vcc-0.3}  1460p {vcc-0.3}  1480p {vcc}
+ 2060p {vcc}  2080p {vcc-0.3}  2460p {vcc-0.3}  2480p {vcc}
+ 2860p {vcc}  2880p {vcc-0.3}  3060p {vcc-0.3}  3080p {vcc}
+ 3660p {vcc}  3680p {vcc-0.3}  4060p {vcc-0.3}  4080p {vcc}
+ 4460p {vcc}  4480p {vcc-0.3}  4660p {vcc-0.3}  4680p {vcc})
vem2_n sem2_n 0 pwl(0 {vcc-0.3}
+ 460p {vcc-0.3}  480p {vcc}  860p {vcc}  880p {vcc-0.3}
+ 1260p {vcc-0.3}  1280p {vcc}  1460p {vcc}  1480p {vcc-0.3}
+ 2060p {vcc-0.3}  2080p {vcc}  2460p {vcc}  2480p {vcc-0.3}
+ 2860p {vcc-0.3}  2880p {vcc}  3060p {vcc}  3080p {vcc-0.3}
+ 3660p {vcc-0.3}  3680p {vcc}  4060p {vcc}  4080p {vcc-0.3}
+ 4460p {vcc-0.3}  4480p {vcc}  4660p {vcc}  4680p {vcc-0.3})
vom2_p som2_p 0 pwl(0 {vcc-0.3}
+ 160p {vcc-0.3}  180p {vcc}  560p {vcc}  580p {vcc-0.3}
+ 1360p {vcc-0.3}  1380p {vcc}  1560p {vcc}  1580p {vcc-0.3}
+ 1760p {vcc-0.3}  1780p {vcc}  2160p {vcc}  2180p {vcc-0.3}
+ 2960p {vcc-0.3}  2980p {vcc}  3160p {vcc}  3180p {vcc-0.3}
+ 3360p {vcc-0.3}  3380p {vcc}  3760p {vcc}  3780p {vcc-0.3}
+ 4560p {vcc-0.3}  4580p {vcc}  4760p {vcc}  4780p {vcc-0.3})
vom2_n som2_n 0 pwl(0 {vcc}
+ 160p {vcc}  180p {vcc-0.3}  560p {vcc-0.3}  580p {vcc}
+ 1360p {vcc}  1380p {vcc-0.3}  1560p {vcc-0.3}  1580p {vcc}
+ 1760p {vcc}  1780p {vcc-0.3}  2160p {vcc-0.3}  2180p {vcc}
+ 2960p {vcc}  2980p {vcc-0.3}  3160p {vcc-0.3}  3180p {vcc}
+ 3360p {vcc}  3380p {vcc-0.3}  3760p {vcc-0.3}  3780p {vcc}
+ 4560p {vcc}  4580p {vcc-0.3}  4760p {vcc-0.3}  4780p {vcc})
vem1_p sem1_p 0 pwl(0 {vcc}
+ 510p {vcc}  530p {vcc-0.3}  910p {vcc-0.3}  930p {vcc}
+ 1310p {vcc}  1330p {vcc-0.3}  1510p {vcc-0.3}  1530p {vcc}
+ 2110p {vcc}  2130p {vcc-0.3}  2510p {vcc-0.3}  2530p {vcc}
+ 2910p {vcc}  2930p {vcc-0.3}  3110p {vcc-0.3}  3130p {vcc}
+ 3710p {vcc}  3730p {vcc-0.3}  4110p {vcc-0.3}  4130p {vcc}
+ 4510p {vcc}  4530p {vcc-0.3}  4710p {vcc-0.3}  4730p {vcc})
vem1_n sem1_n 0 pwl(0 {vcc-0.3}
+ 510p {vcc-0.3}  530p {vcc}  910p {vcc}  930p {vcc-0.3}
+ 1310p {vcc-0.3}  1330p {vcc}  1510p {vcc}  1530p {vcc-0.3}
+ 2110p {vcc-0.3}  2130p {vcc}  2510p {vcc}  2530p {vcc-0.3}
+ 2910p {vcc-0.3}  2930p {vcc}  3110p {vcc}  3130p {vcc-0.3}
+ 3710p {vcc-0.3}  3730p {vcc}  4110p {vcc}  4130p {vcc-0.3}
+ 4510p {vcc-0.3}  4530p {vcc}  4710p {vcc}  4730p {vcc-0.3})
vom1_p som1_p 0 pwl(0 {vcc-0.3}
+ 210p {vcc-0.3}  230p {vcc}  610p {vcc}  630p {vcc-0.3}
+ 1410p {vcc-0.3}  1430p {vcc}  1610p {vcc}  1630p {vcc-0.3}
+ 1810p {vcc-0.3}  1830p {vcc}  2210p {vcc}  2230p {vcc-0.3}
+ 3010p {vcc-0.3}  3030p {vcc}  3210p {vcc}  3230p {vcc-0.3}
+ 3410p {vcc-0.3}  3430p {vcc}  3810p {vcc}  3830p {vcc-0.3}
+ 4610p {vcc-0.3}  4630p {vcc}  4810p {vcc}  4830p {vcc-0.3})
vom1_n som1_n 0 pwl(0 {vcc}
+ 210p {vcc}  230p {vcc-0.3}  610p {vcc-0.3}  630p {vcc}
+ 1410p {vcc}  1430p {vcc-0.3}  1610p {vcc-0.3}  1630p {vcc}
+ 1810p {vcc}  1830p {vcc-0.3}  2210p {vcc-0.3}  2230p {vcc}
+ 3010p {vcc}  3030p {vcc-0.3}  3210p {vcc-0.3}  3230p {vcc}
+ 3410p {vcc}  3430p {vcc-0.3}  3810p {vcc-0.3}  3830p {vcc}
+ 4610p {vcc}  4630p {vcc-0.3}  4810p {vcc-0.3}  4830p {vcc})
ve0_p  se0_p 0 pwl(0 {vcc}
+ 560p {vcc}  580p {vcc-0.3}  960p {vcc-0.3}  980p {vcc}
+ 1360p {vcc}  1380p {vcc-0.3}  1560p {vcc-0.3}  1580p {vcc}
+ 2160p {vcc}  2180p {vcc-0.3}  2560p {vcc-0.3}  2580p {vcc}
+ 2960p {vcc}  2980p {vcc-0.3}  3160p {vcc-0.3}  3180p {vcc}
+ 3760p {vcc}  3780p {vcc-0.3}  4160p {vcc-0.3}  4180p {vcc}
+ 4560p {vcc}  4580p {vcc-0.3}  4760p {vcc-0.3}  4780p {vcc})
ve0_n  se0_n 0 pwl(0 {vcc-0.3}
+ 560p {vcc-0.3}  580p {vcc}  960p {vcc}  980p {vcc-0.3}
+ 1360p {vcc-0.3}  1380p {vcc}  1560p {vcc}  1580p {vcc-0.3}
+ 2160p {vcc-0.3}  2180p {vcc}  2560p {vcc}  2580p {vcc-0.3}
+ 2960p {vcc-0.3}  2980p {vcc}  3160p {vcc}  3180p {vcc-0.3}
+ 3760p {vcc-0.3}  3780p {vcc}  4160p {vcc}  4180p {vcc-0.3}
+ 4560p {vcc-0.3}  4580p {vcc}  4760p {vcc}  4780p {vcc-0.3})
vo0_p  so0_p 0 pwl(0 {vcc-0.3}
+ 260p {vcc-0.3}  280p {vcc}  660p {vcc}  680p {vcc-0.3}
+ 1460p {vcc-0.3}  1480p {vcc}  1660p {vcc}  1680p {vcc-0.3}
+ 1860p {vcc-0.3}  1880p {vcc}  2260p {vcc}  2280p {vcc-0.3}
+ 3060p {vcc-0.3}  3080p {vcc}  3260p {vcc}  3280p {vcc-0.3}
+ 3460p {vcc-0.3}  3480p {vcc}  3860p {vcc}  3880p {vcc-0.3}
+ 4660p {vcc-0.3}  4680p {vcc}  4860p {vcc}  4880p {vcc-0.3})
vo0_n  so0_n 0 pwl(0 {vcc}
+ 260p {vcc}  280p {vcc-0.3}  660p {vcc-0.3}  680p {vcc}
+ 1460p {vcc}  1480p {vcc-0.3}  1660p {vcc-0.3}  1680p {vcc}
+ 1860p {vcc}  1880p {vcc-0.3}  2260p {vcc-0.3}  2280p {vcc}
+ 3060p {vcc}  3080p {vcc-0.3}  3260p {vcc-0.3}  3280p {vcc}
+ 3460p {vcc}  3480p {vcc-0.3}  3860p {vcc-0.3}  3880p {vcc}
+ 4660p {vcc}  4680p {vcc-0.3}  4860p {vcc-0.3}  4880p {vcc})
vep1_p sep1_p 0 pwl(0 {vcc}
+ 610p {vcc}  630p {vcc-0.3}  1010p {vcc-0.3}  1030p {vcc}
+ 1410p {vcc}  1430p {vcc-0.3}  1610p {vcc-0.3}  1630p {vcc}
+ 2210p {vcc}  2230p {vcc-0.3}  2610p {vcc-0.3}  2630p {vcc}
+ 3010p {vcc}  3030p {vcc-0.3}  3210p {vcc-0.3}  3230p {vcc}
+ 3810p {vcc}  3830p {vcc-0.3}  4210p {vcc-0.3}  4230p {vcc}
+ 4610p {vcc}  4630p {vcc-0.3}  4810p {vcc-0.3}  4830p {vcc})
vep1_n sep1_n 0 pwl(0 {vcc-0.3}
+ 610p {vcc-0.3}  630p {vcc}  1010p {vcc}  1030p {vcc-0.3}
+ 1410p {vcc-0.3}  1430p {vcc}  1610p {vcc}  1630p {vcc-0.3}
+ 2210p {vcc-0.3}  2230p {vcc}  2610p {vcc}  2630p {vcc-0.3}
+ 3010p {vcc-0.3}  3030p {vcc}  3210p {vcc}  3230p {vcc-0.3}
+ 3810p {vcc-0.3}  3830p {vcc}  4210p {vcc}  4230p {vcc-0.3}
+ 4610p {vcc-0.3}  4630p {vcc}  4810p {vcc}  4830p {vcc-0.3})
vop1_p sop1_p 0 pwl(0 {vcc-0.3}
+ 310p {vcc-0.3}  330p {vcc}  710p {vcc}  730p {vcc-0.3}
+ 1510p {vcc-0.3}  1530p {vcc}  1710p {vcc}  1730p {vcc-0.3}
+ 1910p {vcc-0.3}  1930p {vcc}  2310p {vcc}  2330p {vcc-0.3}
+ 3110p {vcc-0.3}  3130p {vcc}  3310p {vcc}  3330p {vcc-0.3}
+ 3510p {vcc-0.3}  3530p {vcc}  3910p {vcc}  3930p {vcc-0.3}
+ 4710p {vcc-0.3}  4730p {vcc}  4910p {vcc}  4930p {vcc-0.3})
vop1_n sop1_n 0 pwl(0 {vcc}
+ 310p {vcc}  330p {vcc-0.3}  710p {vcc-0.3}  730p {vcc}
+ 1510p {vcc}  1530p {vcc-0.3}  1710p {vcc-0.3}  1730p {vcc}
+ 1910p {vcc}  1930p {vcc-0.3}  2310p {vcc-0.3}  2330p {vcc}
+ 3110p {vcc}  3130p {vcc-0.3}  3310p {vcc-0.3}  3330p {vcc}
+ 3510p {vcc}  3530p {vcc-0.3}  3910p {vcc-0.3}  3930p {vcc}
+ 4710p {vcc}  4730p {vcc-0.3}  4910p {vcc-0.3}  4930p {vcc})
vep2_p sep2_p 0 pwl(0 {vcc}
+ 660p {vcc}  680p {vcc-0.3}  1060p {vcc-0.3}  1080p {vcc}
+ 1460p {vcc}  1480p {vcc-0.3}  1660p {vcc-0.3}  1680p {vcc}
+ 2260p {vcc}  2280p {vcc-0.3}  2660p {vcc-0.3}  2680p {vcc}
+ 3060p {vcc}  3080p {vcc-0.3}  3260p {vcc-0.3}  3280p {vcc}
+ 3860p {vcc}  3880p {vcc-0.3}  4260p {vcc-0.3}  4280p {vcc}
+ 4660p {vcc}  4680p {vcc-0.3}  4860p {vcc-0.3}  4880p {vcc})
vep2_n sep2_n 0 pwl(0 {vcc-0.3}
+ 660p {vcc-0.3}  680p {vcc}  1060p {vcc}  1080p {vcc-0.3}
+ 1460p {vcc-0.3}  1480p {vcc}  1660p {vcc}  1680p {vcc-0.3}
+ 2260p {vcc-0.3}  2280p {vcc}  2660p {vcc}  2680p {vcc-0.3}
+ 3060p {vcc-0.3}  3080p {vcc}  3260p {vcc}  3280p {vcc-0.3}
+ 3860p {vcc-0.3}  3880p {vcc}  4260p {vcc}  4280p {vcc-0.3}
+ 4660p {vcc-0.3}  4680p {vcc}  4860p {vcc}  4880p {vcc-0.3})
vop2_p sop2_p 0 pwl(0 {vcc-0.3}
+ 360p {vcc-0.3}  380p {vcc}  760p {vcc}  780p {vcc-0.3}
+ 1560p {vcc-0.3}  1580p {vcc}  1760p {vcc}  1780p {vcc-0.3}
+ 1960p {vcc-0.3}  1980p {vcc}  2360p {vcc}  2380p {vcc-0.3}
+ 3160p {vcc-0.3}  3180p {vcc}  3360p {vcc}  3380p {vcc-0.3}
+ 3560p {vcc-0.3}  3580p {vcc}  3960p {vcc}  3980p {vcc-0.3}
+ 4760p {vcc-0.3}  4780p {vcc}  4960p {vcc}  4980p {vcc-0.3})
vop2_n sop2_n 0 pwl(0 {vcc}
+ 360p {vcc}  380p {vcc-0.3}  760p {vcc-0.3}  780p {vcc}
+ 1560p {vcc}  1580p {vcc-0.3}  1760p {vcc-0.3}  1780p {vcc}
+ 1960p {vcc}  1980p {vcc-0.3}  2360p {vcc-0.3}  2380p {vcc}
+ 3160p {vcc}  3180p {vcc-0.3}  3360p {vcc-0.3}  3380p {vcc}
+ 3560p {vcc}  3580p {vcc-0.3}  3960p {vcc-0.3}  3980p {vcc}
+ 4760p {vcc}  4780p {vcc-0.3}  4960p {vcc-0.3}  4980p {vcc})
rem2_p sem2_p em2_p 100
rem2_n sem2_n em2_n 100
rem1_p sem1_p em1_p 100
rem1_n sem1_n em1_n 100
re0_p  se0_p  e0_p  100
re0_n  se0_n  e0_n  100
rep1_p sep1_p ep1_p 100
rep1_n sep1_n ep1_n 100
rep2_p sep2_p ep2_p 100
rep2_n sep2_n ep2_n 100
rom2_p som2_p om2_p 100
rom2_n som2_n om2_n 100
rom1_p som1_p om1_p 100
rom1_n som1_n om1_n 100
ro0_p  so0_p  o0_p  100
ro0_n  so0_n  o0_n  100
rop1_p sop1_p op1_p 100
rop1_n sop1_n op1_n 100
rop2_p sop2_p op2_p 100
rop2_n sop2_n op2_n 100

* ---- device under test --------------------------------------------------------
xdut   em2_p em2_n em1_p em1_n e0_p e0_n ep1_p ep1_n ep2_p ep2_n
+      om2_p om2_n om1_p om1_n o0_p o0_n op1_p op1_n op2_p op2_n
+      cki_p cki_n ckq_p ckq_n pad_p pad_n
+      sm1 sbm1 smh sbmh s0 sb0 sph sbph sp1 sbp1
+      mm1 mm1 mm1 mm1 mmh mmh mmh mmh m0 m0 m0 m0 mph mph mph mph mp1 mp1 mp1 mp1
+      0 0 0 t3 vbn vdd vcc vss tap_array

* ---- far end ------------------------------------------------------------------
rfar   pad_p pad_n 100

.control
set num_threads=1
option interp
op
let vddv = v(vdd)
let vccv = v(vcc)
set vdds = $&vddv
set vccs = $&vccv

* ---- each tap alone at code 15, then all five ---------------------------------
* A tap alone is run at both signs and the difference is taken, so that the
* keep-alive currents of the taps at code 0 drop out of its waveform.
set pass = 1
foreach tn m1 mh 0 ph p1 all
  alter vmm1 dc = 0
  alter vmmh dc = 0
  alter vm0 dc = 0
  alter vmph dc = 0
  alter vmp1 dc = 0
  if $pass = 6
    alter vmm1 dc = $vdds
    alter vmmh dc = $vdds
    alter vm0 dc = $vdds
    alter vmph dc = $vdds
    alter vmp1 dc = $vdds
  else
    alter vm$tn dc = $vdds
    alter vs$tn dc = 0
    alter vsb$tn dc = $vccs
    tran 0.5p 3.5n 0 0.5p
    let vd = v(pad_p) - v(pad_n)
    set minus = $curplot
    alter vs$tn dc = $vccs
    alter vsb$tn dc = 0
  end
  tran 0.5p 3.5n 0 0.5p
  let vd = v(pad_p) - v(pad_n)
  let vcki = v(cki_p) - v(cki_n)
  let vckq = v(ckq_p) - v(ckq_n)

* ---- swing and edge delay of one tap ------------------------------------------
  if $pass < 6
    let vt = (vd - {$minus}.vd) / 2
    let vck = vcki
    if $pass = 2
      let vck = vckq
    end
    if $pass = 4
      let vck = vckq
    end
    let dsum = 0
    let asum = 0
    let k = 1
    while k <= 8
      meas tran tx when vt=0 cross=$&k from=1.8n
      let tfrom = tx - 90p
      meas tran tc when vck=0 cross=1 from=$&tfrom
      let dsum = dsum + tx - tc
      let tmid = tx + 50p
      meas tran va find vt at=$&tmid
      let asum = asum + abs(va)
      let k = k + 1
    end
    let dps = dsum / 8 * 1e12
    let swing = asum / 8 * 2
    echo "tap_delay_ps_$tn = $&dps"
    echo "swing_vppd_$tn = $&swing"
  else

* ---- all taps: swing, supply, DAC drain at the crossings, data settling ---------
* The swing is read in the middle of the 1111 and 0000 runs, where all five
* taps show the same bit.
    meas tran peak_all_vppd pp vd from=1.8n to=3.4n
    meas tran vhigh find vd at=2.05n
    meas tran vlow find vd at=2.45n
    let swing = vhigh - vlow
    echo "swing_all_vppd = $&swing"
    meas tran ivcc avg i(vvcc) from=1.8n to=3.4n
    meas tran ivdd avg i(vvdd) from=1.8n to=3.4n
    let icc = -ivcc * 1e3
    let idd = -ivdd * 1e3
    let pw = -(ivcc * $vccs + ivdd * $vdds) * 1e3
    echo "ivcc_all_ma = $&icc"
    echo "ivdd_all_ma = $&idd"
    echo "power_all_mw = $&pw"

    set column = 1
    foreach tp m1 mh 0 ph p1
      let vck = vcki
      let vsel = -vcki
      if $column = 2
        let vck = vckq
        let vsel = -vckq
      end
      if $column = 3
        let vsel = vcki
      end
      if $column = 4
        let vck = vckq
        let vsel = vckq
      end
      let vtail = v(xdut.tail_$tp)
      let tailmin = 10
      let k = 1
      while k <= 16
        meas tran tc when vck=0 cross=$&k from=1.8n
        meas tran vt find vtail at=$&tc
        if vt < tailmin
          let tailmin = vt
        end
        let k = k + 1
      end
      echo "dac_drain_min_v_$tp = $&tailmin"

      let vy = v(xdut.yep_$tp) - v(xdut.yen_$tp)
      let vy2 = vy * vy
      let marginmin = 1
      let k = 1
      while k <= 4
        meas tran ty when vy=0 cross=$&k from=1.8n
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
      let next = $column + 1
      set column = $&next
    end
  end
  let next = $pass + 1
  set pass = $&next
end
.endc

.end
