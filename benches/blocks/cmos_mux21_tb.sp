cmos_mux21_tb : third-stage mux order, select delay and current
* ==============================================================================
* cmos_mux21_tb.sp : cmos_mux21 at 1.25 GHz into cmos_to_cml
* ==============================================================================

* ---- supplies and bias --------------------------------------------------------
vvdd   vdd     0  {vdd}
vvddc  vdd_conv  0  {vdd}
vvcc   vcc     0  {vcc}
vvss   vss     0  0
ibias  vdd_conv  vbn  100u
rbias  vdd_conv  vbn  1meg
xmref  vbn     vbn  vss  vss  sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u  $ bench reference device

* ---- 1.25 GHz CMOS clock, 50 ohm and 40 ps edges ----------------------------------
vck    ck_src  0  pulse(0 {vdd} 1n 40p 40p 360p 800p)
rck    ck_src  ck  50

* ---- a and b at 1.25 Gb/s, launched 0.4 ns after each ck rise ----------------------
* a: 1 0 1 1 0 0 1 0 1 1
* b: 0 0 1 0 1 1 1 0 0 1
va   a_src  0  pwl(0 {1*vdd} 2.220n {1*vdd} 2.270n {0*vdd} 3.020n {0*vdd} 3.070n {1*vdd} 4.620n {1*vdd} 4.670n {0*vdd} 6.220n {0*vdd} 6.270n {1*vdd} 7.020n {1*vdd} 7.070n {0*vdd} 7.820n {0*vdd} 7.870n {1*vdd})
ra     a_src   a  200
vb   b_src  0  pwl(0 {0*vdd} 3.020n {0*vdd} 3.070n {1*vdd} 3.820n {1*vdd} 3.870n {0*vdd} 4.620n {0*vdd} 4.670n {1*vdd} 7.020n {1*vdd} 7.070n {0*vdd} 8.620n {0*vdd} 8.670n {1*vdd})
rb     b_src   b  200

xdut   a  b  ck  y  vdd  vss  cmos_mux21 drive=3

* ---- load: one converter and 8 fF of wire ------------------------------------------
xcwy   y       vss  cparasitic c=8f
xconv  y  out_p  out_n  vbn  vdd_conv  vcc  vss  cmos_to_cml

.control
set num_threads=1
tran 2p 10n
let hv = v(vdd)[0]/2
compose a_bits values 1 0 1 1 0 0 1 0 1 1
compose b_bits values 0 0 1 0 1 1 1 0 0 1

* ---- select delay, ck edge to the next y edge --------------------------------------
meas tran t_y_rise when v(y)=$&hv rise=2
let t_from = t_y_rise - 0.4e-9
meas tran t_ck_a when v(ck)=$&hv cross=1 td=$&t_from
meas tran t_y_fall when v(y)=$&hv fall=2
let t_from = t_y_fall - 0.4e-9
meas tran t_ck_b when v(ck)=$&hv cross=1 td=$&t_from
let delay_rise_ps = (t_y_rise - t_ck_a)*1e12
let delay_fall_ps = (t_y_fall - t_ck_b)*1e12
let delay = (t_y_rise - t_ck_a + t_y_fall - t_ck_b)/2

* ---- order check: a(n) then b(n) after ck rise n + 1 ---------------------------------
meas tran t_ck0 when v(ck)=$&hv rise=1
let errors = 0
let checked = 0
let n = 0
while n < 9
  let t_a = t_ck0 + (n + 1)*0.8e-9 + 0.6e-9 + delay
  let t_b = t_a + 0.4e-9
  meas tran level_a find v(y) at=$&t_a
  meas tran level_b find v(y) at=$&t_b
  let got_a = 0
  if level_a > hv
    let got_a = 1
  end
  let got_b = 0
  if level_b > hv
    let got_b = 1
  end
  if got_a <> a_bits[n]
    let errors = errors + 1
  end
  if got_b <> b_bits[n]
    let errors = errors + 1
  end
  let checked = checked + 2
  let n = n + 1
end

meas tran i_dd avg i(vvdd) from=2.62n to=9.02n
let idd_ma = -i_dd*1e3
echo "mux_bit_errors = $&errors"
echo "mux_bits_checked = $&checked"
echo "mux_ck_to_y_rise_ps = $&delay_rise_ps"
echo "mux_ck_to_y_fall_ps = $&delay_fall_ps"
echo "mux_idd_ma = $&idd_ma"
.endc
.end
