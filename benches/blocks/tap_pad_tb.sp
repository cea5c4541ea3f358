tap_pad_tb : pad node and return loss of the tap array in its worst static state

* ==============================================================================
* tap_pad_tb.sp : every tap at full scale with one sign, AC at the pads
* ==============================================================================

vvcc   vcc 0 {vcc}
vvss   vss 0 0
vvdd   vdd 0 {vdd}

* ---- bias ---------------------------------------------------------------------
iref   vcc iref 100u
xbias  iref vbn vss bias

* ==============================================================================
* Clocks, held
* ==============================================================================

* ---- bench pairs --------------------------------------------------------------
* The bench levels of the running clock (vcc - 0.1 V high, vcc - 0.3 V low)
* through 50 ohm a side. The control block sets I and Q high, low or at their
* crossing (both sides at vcc - 0.2 V).
vsi_p  si_p 0 {vcc-0.1}
vsi_n  si_n 0 {vcc-0.3}
vsq_p  sq_p 0 {vcc-0.1}
vsq_n  sq_n 0 {vcc-0.3}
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
xwkip  ki_p vss cparasitic c=60f             $ lane clock spine
xwkin  ki_n vss cparasitic c=60f             $ lane clock spine
xwkqp  kq_p vss cparasitic c=60f             $ lane clock spine
xwkqn  kq_n vss cparasitic c=60f             $ lane clock spine

* ==============================================================================
* Data, held
* ==============================================================================

* Both streams take one state, vcc and vcc - 0.3 V behind the serialiser's
* 100 ohm, and the chains inside tap_array carry it to every copy E(k) and
* O(k), as a long run of equal bits leaves them. Latches held by a static
* clock can keep either state in an operating point, so each point reads
* every copy back and prints the smallest level in the streams' direction.
vdat   dat   0 1
bdp    sd_p  0 v = {vcc} - 0.3 + 0.3 * v(dat)
bdn    sd_n  0 v = {vcc} - 0.3 * v(dat)
rep    sd_p  e_p 100
ren    sd_n  e_n 100
rop    sd_p  o_p 100
ron    sd_n  o_n 100

* ==============================================================================
* Tap array
* ==============================================================================

* ---- signs, magnitudes and trim -----------------------------------------------
* One sign bit for every tap, low for positive as in the lane, every
* magnitude at 15. The trim bits are set by the control block.
vsgn   sgn 0 0
xsm1   sgn negm1 posm1 vdd vcc vss level_up
xsmh   sgn negmh posmh vdd vcc vss level_up
xs0    sgn neg0  pos0  vdd vcc vss level_up
xsph   sgn negph posph vdd vcc vss level_up
xsp1   sgn negp1 posp1 vdd vcc vss level_up
vtr0   tr0 0 0
vtr1   tr1 0 0
vtr2   tr2 0 0
vtr3   tr3 0 0
xlt0   tr0 trim0 trim0_b vdd vcc vss level_up
xlt1   tr1 trim1 trim1_b vdd vcc vss level_up
xlt2   tr2 trim2 trim2_b vdd vcc vss level_up
xlt3   tr3 trim3 trim3_b vdd vcc vss level_up

* ---- device under test --------------------------------------------------------
xdut   e_p e_n o_p o_n
+      ki_p ki_n kq_p kq_n pad_p pad_n
+      posm1 negm1 posmh negmh pos0 neg0 posph negph posp1 negp1
+      vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+      vdd vdd vdd vdd vdd vdd vdd vdd
+      trim0 trim1 trim2 trim3 vbn vdd vcc vss tap_array

* ---- differential port --------------------------------------------------------
* 50 ohm a side with 1 V of differential drive, so the DC load is the far
* end's 100 ohm and S11dd = 2 (v(pad_p) - v(pad_n)) - 1.
rpp    pad_p port_p 50
rpn    pad_n port_n 50
vpp    port_p port_c dc 0 ac 0.5
vpn    port_n port_c dc 0 ac -0.5

* ==============================================================================
* Trim search
* ==============================================================================

* A copy of the termination on its own nodes, each side held near vcc - 0.5 V
* by a bench current, gives the resistance at every code in one DC sweep of
* vcode. Its bits are VCCLOG levels.
vcode  code 0 0
btq0   q0 0 v = {vcc} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
btq1   q1 0 v = {vcc} * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
btq2   q2 0 v = {vcc} * (floor((floor(v(code) + 0.5)) / 4) - 2 * floor((floor(v(code) + 0.5)) / 8))
btq3   q3 0 v = {vcc} * floor((floor(v(code) + 0.5)) / 8)
xtcopy ntp ntn q0 q1 q2 q3 vcc vss termination
itp    ntp 0 dc 10m
itn    ntn 0 dc 10m

* Off DAC bits and the buffers' duty branches leave nodes with no DC path.
.option rshunt=1e9

* At -40 C a solve from zero can end in NaN in the npn13G2 models, so every
* solve starts from a stored point of this bench at the cold corner. At
* 125 C every start falls back to gmin stepping, and the point is left out.
.param start_point = 1
.if (start_point == 1)
.include benches/blocks/tap_pad_nodeset.sp
.endif

.control
set num_threads=1
if $temp > 100
  alterparam start_point = 0
  reset
end
set wr_singlescale
set wr_vecnames
option numdgt=7

* ---- trim code nearest 50 ohm --------------------------------------------------
dc vcode 0 15 1
let vten = v(ntp)
alter itp dc = 11m
dc vcode 0 15 1
let ohm = (dc1.vten - v(ntp)) / 1m
let dev = abs(ohm - 50)
let best = 0
let k = 1
while k < 16
  if dev[k] < dev[best]
    let best = k
  end
  let k = k + 1
end
let bestohm = ohm[best]
echo "trim_code = $&best"
echo "trim_ohm = $&bestohm"
let vccv = v(vcc)[0]
let vddv = v(vdd)[0]
set vccs = $&vccv
set vdds = $&vddv
let b = best
foreach bit 0 1 2 3
  let bv = b - 2 * floor(b / 2)
  let b = floor(b / 2)
  let lv = bv * $vdds
  alter vtr$bit dc = $&lv
end

* ---- worst static state ----------------------------------------------------------
* Clock states: I and Q high (the even column of every tap selected), low
* (the odd column) and at their crossing. Data states: every copy high, then
* low. Each point is an operating point for the levels and an AC sweep.
foreach clock 0 1 2
  if $clock = 0
    set cname = high
    let hi = $vccs - 0.1
    let lo = $vccs - 0.3
  end
  if $clock = 1
    set cname = low
    let hi = $vccs - 0.3
    let lo = $vccs - 0.1
  end
  if $clock = 2
    set cname = cross
    let hi = $vccs - 0.2
    let lo = $vccs - 0.2
  end
  alter vsi_p dc = $&hi
  alter vsi_n dc = $&lo
  alter vsq_p dc = $&hi
  alter vsq_n dc = $&lo
  foreach data 1 0
    alter vdat dc = $data
    if $data = 1
      set dname = one
    else
      set dname = zero
    end
    op
    let vp = v(pad_p)
    let vn = v(pad_n)
    let vbe = v(xdut.xedge.yep)
    let vbn = v(xdut.xedge.yen)
    let held = 1
    foreach copy em2 em1 xedge.e0 ep1 ep2 om2 om1 xedge.o0 op1 op2
      let level = (v(xdut.{$copy}_p) - v(xdut.{$copy}_n)) * (2 * $data - 1)
      if level < held
        let held = level
      end
    end
    echo "copy_held_v_{$cname}_{$dname} = $&held"
    echo "pad_p_v_{$cname}_{$dname} = $&vp"
    echo "pad_n_v_{$cname}_{$dname} = $&vn"
    echo "main_base_p_v_{$cname}_{$dname} = $&vbe"
    echo "main_base_n_v_{$cname}_{$dname} = $&vbn"
    ac lin 50 100meg 5g
    wrdata pad_{$cname}_{$dname}.dat v(pad_p) v(pad_n)
  end
end
.endc

.end
