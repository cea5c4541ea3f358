level_up_tb : level_up output levels and supply current
* ==============================================================================
* level_up_tb.sp : level_up static levels and switching
* ==============================================================================

* ---- supplies ----------------------------------------------------------------
vvdd  vdd  0  {vdd}
vvcc  vcc  0  {vcc}
vvss  vss  0  0

* ---- input from a CMOS gate, 200 ohm source ------------------------------------
vin   in_src  0  pulse(0 {vdd} 2n 100p 100p 8n 20n)
rin   in_src  in  200

xdut  in  out  out_b  vdd  vcc  vss  level_up

* ---- load: four hv pmos switch gates plus wire -----------------------------------
xlp1  vcc  out    vcc  vcc  sg13_hv_pmos w=8u l=0.4u ng=1 m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ four trim-leg switch gates
xlp2  vcc  out_b  vcc  vcc  sg13_hv_pmos w=8u l=0.4u ng=1 m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ same on out_b
xcw1  out    vss  cparasitic c=20f
xcw2  out_b  vss  cparasitic c=20f

.control
set num_threads=1
tran 5p 20n
meas tran out_high   avg v(out)   from=8n    to=10n
meas tran out_b_low  avg v(out_b) from=8n    to=10n
meas tran out_low    avg v(out)   from=17n   to=19.5n
meas tran out_b_high avg v(out_b) from=17n   to=19.5n
let half_vdd = v(vdd)[0]/2
let half_vcc = v(vcc)[0]/2
meas tran t_rise  trig v(in) val=$&half_vdd rise=1 targ v(out) val=$&half_vcc rise=1
meas tran t_fall  trig v(in) val=$&half_vdd fall=1 targ v(out) val=$&half_vcc fall=1
meas tran i_vcc_static avg i(vvcc) from=17n to=19.5n
meas tran i_vdd_static avg i(vvdd) from=17n to=19.5n
let tr_ps = t_rise*1e12
let tf_ps = t_fall*1e12
let icc_ua = -i_vcc_static*1e6
let idd_ua = -i_vdd_static*1e6
echo "level_out_high_v = $&out_high"
echo "level_out_low_v = $&out_low"
echo "level_out_b_high_v = $&out_b_high"
echo "level_out_b_low_v = $&out_b_low"
echo "level_delay_rise_ps = $&tr_ps"
echo "level_delay_fall_ps = $&tf_ps"
echo "level_icc_static_ua = $&icc_ua"
echo "level_idd_static_ua = $&idd_ua"
.endc
.end
