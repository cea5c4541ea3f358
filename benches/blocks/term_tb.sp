term_tb : termination resistance, pad capacitance and return loss

* ==============================================================================
* term_tb.sp : termination and pad node, DC and AC
* ==============================================================================

vvcc   vcc 0 {vcc}
vvss   vss 0 0
vvdd   vdd 0 {vdd}

* ---- bias ---------------------------------------------------------------------
iref   vdd  ref 100u
rref   ref  vbn 1k
xmref  vbn  vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u

* ---- trim bits from the logic, through level_up as in the lane ------------------
vt0    b0_s 0 0
vt1    b1_s 0 0
vt2    b2_s 0 0
vt3    b3_s 0 0
rt0    b0_s b0 200
rt1    b1_s b1 200
rt2    b2_s b2 200
rt3    b3_s b3 200
xlu0   b0 t0 t0_b vdd vcc vss level_up
xlu1   b1 t1 t1_b vdd vcc vss level_up
xlu2   b2 t2 t2_b vdd vcc vss level_up
xlu3   b3 t3 t3_b vdd vcc vss level_up

* ==============================================================================
* Whole pad node
* ==============================================================================

* The five tap cells hang on the pads as in tap_array, with their DACs at full
* scale and their data pinned by their own predrivers, so the whole 20 mA
* flows through one pad's side of the termination and far-end load.
xterm  pad_p pad_n t0 t1 t2 t3 vcc vss termination
xpadp  pad_p vcc vss pad
xpadn  pad_n vcc vss pad
xwirep pad_p vss cparasitic c=30f          $ pad bus across the tap row
xwiren pad_n vss cparasitic c=30f          $ pad bus across the tap row

xtm1   ypm1 ynm1 ypm1 ynm1 ck_h ck_l pad_p pad_n tm1 vbn vcc vss tap_cell nx=1
xtmh   ypmh ynmh ypmh ynmh ck_h ck_l pad_p pad_n tmh vbn vcc vss tap_cell nx=1
xt0    yp0  yn0  yp0  yn0  ck_h ck_l pad_p pad_n t0c vbn vcc vss tap_cell nx=10
xtph   ypph ynph ypph ynph ck_h ck_l pad_p pad_n tph vbn vcc vss tap_cell nx=6
xtp1   ypp1 ynp1 ypp1 ynp1 ck_h ck_l pad_p pad_n tp1 vbn vcc vss tap_cell nx=2
xdm1   tm1 vdd vdd vdd vdd vbn vdd vss tap_dac fs=10
xdmh   tmh vdd vdd vdd vdd vbn vdd vss tap_dac fs=10
xd0    t0c vdd vdd vdd vdd vbn vdd vss tap_dac fs=100
xdph   tph vdd vdd vdd vdd vbn vdd vss tap_dac fs=60
xdp1   tp1 vdd vdd vdd vdd vbn vdd vss tap_dac fs=20

* ---- predrivers, data pinned ----------------------------------------------------
* Each tap takes its data from its own predriver, whose input sits at the
* chain latch levels behind the latch's 100 ohm loads. Both columns of a cell
* take the same data, so the clock level does not matter to the pads.
vdhi   dhi  0 {vcc}
vdlo   dlo  0 {vcc-0.3}
rdhi   dhi  d_p 100
rdlo   dlo  d_n 100
vsg    sg   0 {vcc}
vsgb   sgb  0 0
xpm1   d_p d_n ypm1 ynm1 sg sgb vbn vcc vss tap_predriver units=10
xpmh   d_p d_n ypmh ynmh sg sgb vbn vcc vss tap_predriver units=10
xp0    d_p d_n yp0  yn0  sg sgb vbn vcc vss tap_predriver units=40
xpph   d_p d_n ypph ynph sg sgb vbn vcc vss tap_predriver units=20
xpp1   d_p d_n ypp1 ynp1 sg sgb vbn vcc vss tap_predriver units=10

* ---- clocks, pinned ---------------------------------------------------------------
* The clock levels come through 50 ohm, as from a buffer. Ideal sources on the
* clock bases left the slow corner without an operating point.
vckh   ckhs 0 {vcc-0.9}
vckl   ckls 0 {vcc-1.15}
rckh   ckhs ck_h 50
rckl   ckls ck_l 50

* ---- far end ------------------------------------------------------------------
* The far-end 100 ohm sets the pad levels of a pinned state. It is linear, so
* its admittance is taken out of the AC result exactly.
rfar   pad_p pad_n 100

* A balanced current drive reads the differential impedance. It carries no
* DC, so the junctions stay at their operating point.
iacp   pad_p 0 dc 0 ac 0.5
iacn   pad_n 0 dc 0 ac -0.5

* ==============================================================================
* Parts of the pad node, one at a time
* ==============================================================================

* Each part sits on its own node, held at vcc - 0.5 V by a bench current, and
* a 1 A AC injection reads its admittance.
xpadonly  npad vcc vss pad
rpadonly  npad vcc 50
ipadonly  npad 0 dc 10m
iacpad    0 npad dc 0 ac 1

xtermonly nterm ntermb t0 t1 t2 t3 vcc vss termination
itermonly nterm 0 dc 10m
itermb    ntermb 0 dc 10m
iacterm   0 nterm dc 0 ac 1

* Two main-tap cells put the same 40 Nx of collectors on a pad as the five
* taps, with their data at the crossing.
rtapp     ntap  vcc 50
rtapn     ntapb vcc 50
vtin      tin 0 {vcc-0.45}
xc0a      tin tin tin tin ck_h ck_l ntap ntapb c0a vbn vcc vss tap_cell nx=10
xc0b      tin tin tin tin ck_h ck_l ntap ntapb c0b vbn vcc vss tap_cell nx=10
xd0a      c0a vdd vdd vdd vdd vbn vdd vss tap_dac fs=100
xd0b      c0b vdd vdd vdd vdd vbn vdd vss tap_dac fs=100
iactap    0 ntap dc 0 ac 1

.control
set num_threads=1

* ---- resistance per pad over every code ---------------------------------------
* A 1 mA step drawn from the termination gives its slope at the operating
* point. The code nearest 50 ohm stands in for the calibrated one.
op
let vccv = v(vcc)
set vccs = $&vccv
let vddv = v(vdd)
set vdds = $&vddv
set best = 0
set bestdev = 100
set code = 0
while $code < 16
  let c = $code
  let b0 = c - 2 * floor(c / 2)
  let b1 = floor(c / 2) - 2 * floor(c / 4)
  let b2 = floor(c / 4) - 2 * floor(c / 8)
  let b3 = floor(c / 8)
  let v0 = b0 * $vdds
  let v1 = b1 * $vdds
  let v2 = b2 * $vdds
  let v3 = b3 * $vdds
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  op
  let vp = v(nterm)
  set vbase = $&vp
  alter itermonly dc = 11m
  op
  let r = ($vbase - v(nterm)) / 1m
  alter itermonly dc = 10m
  if $code = 0
    echo "term_ohm_code0 = $&r"
  end
  if $code = 8
    echo "term_ohm_code8 = $&r"
  end
  if $code = 15
    echo "term_ohm_code15 = $&r"
  end
  let dev = abs(r - 50)
  if dev < $bestdev
    set bestdev = $&dev
    set best = $code
    set bestr = $&r
  end
  let next = $code + 1
  set code = $&next
end
echo "term_code_best = $best"
echo "term_ohm_best = $bestr"

* ---- termination capacitance at codes 15 and 0 ----------------------------------
alter vt0 dc = $vdds
alter vt1 dc = $vdds
alter vt2 dc = $vdds
alter vt3 dc = $vdds
ac lin 1 5g 5g
let c = imag(1 / v(nterm)) / (2 * pi * frequency) * 1e15
let cv = c
echo "term_c_ff_code15 = $&cv"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
ac lin 1 5g 5g
let c = imag(1 / v(nterm)) / (2 * pi * frequency) * 1e15
let cv = c
echo "term_c_ff_code0 = $&cv"

* ---- whole pad node at the best code, both pinned data states -------------------
let c = $best
let v0 = (c - 2 * floor(c / 2)) * $vdds
let v1 = (floor(c / 2) - 2 * floor(c / 4)) * $vdds
let v2 = (floor(c / 4) - 2 * floor(c / 8)) * $vdds
let v3 = floor(c / 8) * $vdds
alter vt0 dc = $&v0
alter vt1 dc = $&v1
alter vt2 dc = $&v2
alter vt3 dc = $&v3
ac lin 1 5g 5g
let cv = imag(1 / v(nterm)) / (2 * pi * frequency) * 1e15
echo "term_c_ff_best = $&cv"
let cv = imag(1 / v(npad)) / (2 * pi * frequency) * 1e15
echo "pad_esd_c_ff = $&cv"
let cv = imag(1 / v(ntap)) / (2 * pi * frequency) * 1e15
echo "tap_collector_c_ff = $&cv"

foreach state 1 0
  if $state = 0
    let vlow = $vccs - 0.3
    alter vdhi dc = $&vlow
    alter vdlo dc = $vccs
  end
  op
  let vp = v(pad_p)
  let vn = v(pad_n)
  echo "pad_p_v_data$state = $&vp"
  echo "pad_n_v_data$state = $&vn"
  ac lin 50 0.1g 5g
  let ydiff = 0.5 / (v(pad_n) - v(pad_p)) - 1 / 100
  let zdiff = 1 / ydiff
  let cpad = 2 * imag(ydiff) / (2 * pi * frequency) * 1e15
  let gamma = (zdiff - 100) / (zdiff + 100)
  let rl = -20 * log10(abs(gamma))
  let cnode = real(cpad[length(cpad) - 1])
  let rlmin = minimum(real(rl))
  set c_$state = $&cnode
  set rl_$state = $&rlmin
  echo "pad_node_ff_data$state = $&cnode"
  echo "return_loss_db_data$state = $&rlmin"
end

* ---- worse of the two states ------------------------------------------------------
let cworst = $c_1
if $c_0 > cworst
  let cworst = $c_0
end
let rlworst = $rl_1
if $rl_0 < rlworst
  let rlworst = $rl_0
end
echo "pad_node_ff = $&cworst"
echo "return_loss_db = $&rlworst"
.endc

.end
