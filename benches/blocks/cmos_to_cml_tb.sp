cmos_to_cml_tb : cmos_to_cml levels and edges at 2.5 Gb/s
* ==============================================================================
* cmos_to_cml_tb.sp : cmos_to_cml into a CML retimer pair
* ==============================================================================

* ---- supplies and bias --------------------------------------------------------
vvdd   vdd     0  {vdd}
vvcc   vcc     0  {vcc}
vvccl  vcc_load  0  {vcc}
vvss   vss     0  0
ibias  vdd     vbn  100u
rbias  vdd     vbn  1meg
xmref  vbn     vbn  vss  vss  sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u  $ bench reference device

* ---- 2.5 Gb/s stream, 200 ohm and 50 ps edges ---------------------------------
* Pattern 0 1 1 0 1 0 0 0 1 1 1 1 0 0 1 0, each bit 400 ps, from 1 ns.
vdata  data_src  0  pwl(0 0 1.375n 0 1.425n {vdd} 2.175n {vdd} 2.225n 0
+ 2.575n 0 2.625n {vdd} 2.975n {vdd} 3.025n 0 4.175n 0 4.225n {vdd}
+ 5.775n {vdd} 5.825n 0 6.575n 0 6.625n {vdd} 6.975n {vdd} 7.025n 0)
rdata  data_src  in  200

xdut   in  out_p  out_n  vbn  vdd  vcc  vss  cmos_to_cml

* ---- load: retimer input pair, Nx 1 at 1.5 mA, and 10 fF of wire ---------------
xcwp   out_p   vss  cparasitic c=10f
xcwn   out_n   vss  cparasitic c=10f
xqlp   col_n   out_p  emit  vss  npn13G2 Nx=1
xqln   col_p   out_n  emit  vss  npn13G2 Nx=1
xrlp   vcc_load  col_n  vss  rppd w=2u l=1.5u
xrln   vcc_load  col_p  vss  rppd w=2u l=1.5u
xmlt   emit    vbn    vss  vss  sg13_lv_nmos w=10u l=0.5u ng=2 m=15 as=3.4p ad=1.7p ps=21.36u pd=10.68u  $ 1.5 mA retimer tail

.control
set num_threads=1
tran 1p 8n

* ---- levels ------------------------------------------------------------------
meas tran high_p  avg v(out_p) from=4.8n  to=5.6n
meas tran low_p   avg v(out_p) from=3.4n  to=4.0n
meas tran high_n  avg v(out_n) from=3.4n  to=4.0n
meas tran low_n   avg v(out_n) from=4.8n  to=5.6n
let swing = high_p - low_p
let swing_n = high_n - low_n
let vcc_less_high = v(vcc)[0] - high_p

* ---- 20-80 edges, differential ---------------------------------------------------
let diff = v(out_p) - v(out_n)
let d20 = -0.6*swing
let d80 = 0.6*swing
meas tran t_rise trig diff val=$&d20 rise=1 targ diff val=$&d80 rise=1
meas tran t_fall trig diff val=$&d80 fall=1 targ diff val=$&d20 fall=1

* ---- delay from the CMOS mid-point -----------------------------------------------
let half_vdd = v(vdd)[0]/2
meas tran t_dr trig v(in) val=$&half_vdd rise=2 targ diff val=0 rise=2
meas tran t_df trig v(in) val=$&half_vdd fall=2 targ diff val=0 fall=2

* ---- supply current ------------------------------------------------------------
meas tran i_cc avg i(vvcc) from=1n to=7.4n
meas tran i_dd avg i(vvdd) from=1n to=7.4n

let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12
let dr_ps = t_dr*1e12
let df_ps = t_df*1e12
let icc_ma = -i_cc*1e3
let idd_ma = (-i_dd - 100e-6)*1e3
echo "c2c_high_v = $&high_p"
echo "c2c_low_v = $&low_p"
echo "c2c_swing_v = $&swing"
echo "c2c_swing_n_v = $&swing_n"
echo "c2c_high_below_vcc_v = $&vcc_less_high"
echo "c2c_rise_20_80_ps = $&rise_ps"
echo "c2c_fall_80_20_ps = $&fall_ps"
echo "c2c_delay_rise_ps = $&dr_ps"
echo "c2c_delay_fall_ps = $&df_ps"
echo "c2c_icc_ma = $&icc_ma"
echo "c2c_idd_ma = $&idd_ma"
.endc
.end
