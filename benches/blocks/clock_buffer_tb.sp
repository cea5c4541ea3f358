clock_buffer_tb : I/Ib buffer into its tap, latch and divider loads

* ==============================================================================
* clock_buffer_tb.sp : duty, delay and levels of clock_buffer
* ==============================================================================

* ---- supplies and bias -------------------------------------------------------
Vcc    vcc  0  {vcc}
Vss    vss  0  0
Vib    vcc  vccb 0
Iref   vcc  nref 100u
Rref   vcc  nref 1meg
XMref  nref nref vss vss  sg13_lv_nmos  w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u
Rvbn   nref vbn  1k
Cvbn   vbn  vss  20p

* ---- bench clock, 45 % crossing duty, 50 ohm per side ------------------------
Vip    ip_s 0  pulse({vcc-0.3} {vcc-0.1} 0 20p 20p 70p 200p)
Vin    in_s 0  pulse({vcc-0.1} {vcc-0.3} 0 20p 20p 70p 200p)
Rip    ip_s in_p 50
Rin    in_s in_n 50

* ---- duty code, swept from the control section -------------------------------
.param code=32
.param bit0={floor(code/1) - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}
Vb0    dcc0   0 {vcc*bit0}
Vb1    dcc1   0 {vcc*bit1}
Vb2    dcc2   0 {vcc*bit2}
Vb3    dcc3   0 {vcc*bit3}
Vb4    dcc4   0 {vcc*bit4}
Vb5    dcc5   0 {vcc*bit5}
Vc0    dcc0_b 0 {vcc*(1-bit0)}
Vc1    dcc1_b 0 {vcc*(1-bit1)}
Vc2    dcc2_b 0 {vcc*(1-bit2)}
Vc3    dcc3_b 0 {vcc*(1-bit3)}
Vc4    dcc4_b 0 {vcc*(1-bit4)}
Vc5    dcc5_b 0 {vcc*(1-bit5)}

* ---- device under test -------------------------------------------------------
Xdut   in_p in_n out_p out_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5
+      dcc0_b dcc1_b dcc2_b dcc3_b dcc4_b dcc5_b vbn vccb vss clock_buffer

* ---- I/Ib load: tap clock pairs Nx 1 + 10 + 2, four chain latches ------------
XQtk1  ntc  out_p ntk vss  npn13G2 Nx=13
XQtk2  ntc  out_n ntk vss  npn13G2 Nx=13
Vtc    ntc  0  {vcc-1.0}
XMtk   ntk  vbn vss vss  sg13_lv_nmos  w=10u l=0.5u ng=2 m=130 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XL1    nd_p nd_n out_p out_n l1_p l1_n vbn vcc vss cml_latch units=30
XL2    nd_p nd_n out_n out_p l2_p l2_n vbn vcc vss cml_latch units=30
XL3    nd_p nd_n out_p out_n l3_p l3_n vbn vcc vss cml_latch units=30
XL4    nd_p nd_n out_n out_p l4_p l4_n vbn vcc vss cml_latch units=30
Vndp   nd_p 0 {vcc}
Vndn   nd_n 0 {vcc-0.3}
XCw1   out_p vss cparasitic c=40f
XCw2   out_n vss cparasitic c=40f

* Off DAC branches leave floating nodes, and the operating point only
* converges with a small shunt conductance on every node.
.option rshunt=1e9

.control
set num_threads=1
let codes = vector(9)
let duties = vector(9)
let index = 0

* ---- duty versus code --------------------------------------------------------
foreach code 0 8 16 24 32 40 48 56 63
  alterparam code=$code
  reset
  tran 0.5p 1.6n
  let outd = v(out_p) - v(out_n)
  let ind = v(in_p) - v(in_n)
  meas tran tin when ind=0 rise=1 td=0.95n
  meas tran tr when outd=0 rise=1 td=0.95n
  meas tran tf when outd=0 fall=1 td=0.95n
  let high = tf - tr
  if high < 0
    let high = high + 200p
  end
  let duty = high / 200p * 100
  let delay = (tr - tin) * 1e12
  echo "duty_code_$code = $&duty"
  echo "delay_code_$code = $&delay"
  let codes[index] = $code
  let duties[index] = duty
  let index = index + 1
end

* ---- code for 50 % duty, linear between sweep points -------------------------
let chosen = 63
let index = 1
while index < 9
  if duties[index] >= 50
    let step = (50 - duties[index-1]) / (duties[index] - duties[index-1])
    let chosen = floor(codes[index-1] + step * (codes[index] - codes[index-1]) + 0.5)
    let index = 9
  end
  let index = index + 1
end
echo "code_chosen = $&chosen"
alterparam code=$&chosen
reset
tran 0.5p 1.6n
let outd = v(out_p) - v(out_n)
let ind = v(in_p) - v(in_n)
meas tran tin when ind=0 rise=1 td=0.95n
meas tran tr when outd=0 rise=1 td=0.95n
meas tran tf when outd=0 fall=1 td=0.95n
let high = tf - tr
if high < 0
  let high = high + 200p
end
let duty = high / 200p * 100
let delay = (tr - tin) * 1e12
meas tran outhigh max v(out_p) from=1.0n to=1.4n
meas tran outlow  min v(out_p) from=1.0n to=1.4n
meas tran tapmin  min v(ntk) from=1.0n to=1.4n
meas tran ibuf    avg i(Vib) from=1.0n to=1.4n
let swing = (outhigh - outlow) * 1e3
let current = ibuf * 1e3
echo "duty_chosen = $&duty"
echo "delay_chosen_ps = $&delay"
echo "ck_high_v = $&outhigh"
echo "ck_swing_mv = $&swing"
echo "tap_tail_min_v = $&tapmin"
echo "i_buffer_ma = $&current"
.endc
.end
