cmos_from_cml_tb : cml_to_cmos duty and delay at 1.25 GHz
* ==============================================================================
* cmos_from_cml_tb.sp : cml_to_cmos driving the third tree stage
* ==============================================================================

* ---- supplies ----------------------------------------------------------------
vvdd   vdd     0  {vdd}
vvddl  vdd_load  0  {vdd}
vvcc   vcc     0  {vcc}
vvss   vss     0  0

* ---- 1.25 GHz clock at CK level, 50 ohm emitter-follower impedance --------------
* High at vcc - 0.9 V, 0.25 V single-ended swing, 60 ps edges.
vckp   ck_src_p  0  pulse({vcc-1.15} {vcc-0.9} 1n 60p 60p 340p 800p)
vckn   ck_src_n  0  pulse({vcc-0.9} {vcc-1.15} 1n 60p 60p 340p 800p)
rckp   ck_src_p  in_p  50
rckn   ck_src_n  in_n  50
xcip   in_p    vss  cparasitic c=10f
xcin   in_n    vss  cparasitic c=10f

xdut   in_p  in_n  ck  vdd  vcc  vss  cml_to_cmos

* ---- load: four third-stage muxes, the first divider and 15 fF of wire ---------
xcw    ck      vss  cparasitic c=15f
xm0    vss  vss  ck  y0  vdd_load  vss  cmos_mux21 drive=3
xm1    vss  vss  ck  y1  vdd_load  vss  cmos_mux21 drive=3
xm2    vss  vss  ck  y2  vdd_load  vss  cmos_mux21 drive=3
xm3    vss  vss  ck  y3  vdd_load  vss  cmos_mux21 drive=3
xdiv   ck   vdd_load  q625  q625_b  vdd_load  vss  cmos_div2

.control
set num_threads=1
tran 1p 24n
let half_vdd = v(vdd)[0]/2
let diff = v(in_p) - v(in_n)

* ---- duty and delay, after the coupling caps settle ---------------------------
meas tran t_in_rise   when diff=0 rise=20
meas tran t_out_rise  when v(ck)=$&half_vdd rise=1 td=$&t_in_rise
meas tran t_in_fall   when diff=0 fall=1 td=$&t_in_rise
meas tran t_out_fall  when v(ck)=$&half_vdd fall=1 td=$&t_in_fall
meas tran t_out_next  when v(ck)=$&half_vdd rise=1 td=$&t_out_fall
let duty = 100*(t_out_fall - t_out_rise)/(t_out_next - t_out_rise)
let dr_ps = (t_out_rise - t_in_rise)*1e12
let df_ps = (t_out_fall - t_in_fall)*1e12
meas tran ck_max max v(ck) from=16n to=24n
meas tran ck_min min v(ck) from=16n to=24n
meas tran i_dd avg i(vvdd) from=16n to=24n
let idd_ma = -i_dd*1e3
echo "c2m_duty_pct = $&duty"
echo "c2m_delay_rise_ps = $&dr_ps"
echo "c2m_delay_fall_ps = $&df_ps"
echo "c2m_out_high_v = $&ck_max"
echo "c2m_out_low_v = $&ck_min"
echo "c2m_idd_ma = $&idd_ma"
.endc
.end
