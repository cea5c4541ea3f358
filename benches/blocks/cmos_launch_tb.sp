cmos_launch_tb : CML clock crossing to CML stream edge through the CMOS launch path
* ==============================================================================
* cmos_launch_tb.sp : cml_to_cmos, CMOS /2, last mux and cmos_to_cml
* ==============================================================================

* ---- supplies and bias --------------------------------------------------------
vvdd   vdd     0  {vdd}
vvcc   vcc     0  {vcc}
vvss   vss     0  0
ibias  vdd     vbn  100u
rbias  vdd     vbn  1meg
xmref  vbn     vbn  vss  vss  sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u  $ bench reference device

* ---- 1.25 GHz clock at CK level, 50 ohm emitter-follower impedance --------------
vckp   ck_src_p  0  pulse({vcc-1.15} {vcc-0.9} 1n 60p 60p 340p 800p)
vckn   ck_src_n  0  pulse({vcc-0.9} {vcc-1.15} 1n 60p 60p 340p 800p)
rckp   ck_src_p  in_p  50
rckn   ck_src_n  in_n  50
xcip   in_p    vss  cparasitic c=10f
xcin   in_n    vss  cparasitic c=10f

xconv  in_p  in_n  ck  vdd  vcc  vss  cml_to_cmos
xcwck  ck      vss  cparasitic c=15f

* ---- 625 MHz divider and last stage: a held high and b low ---------------------------
* y toggles on every edge of the 625 MHz clock, so every rising 1.25 GHz
* crossing launches one stream edge.
xdiv   ck   vdd  ck625  ck625_b  vdd  vss  cmos_div2
xcw625 ck625   vss  cparasitic c=15f
rhigh  vdd     a_in  200
rlow   vss     b_in  200
xcwa   a_in    vss  cparasitic c=8f
xcwb   b_in    vss  cparasitic c=8f
xm0    a_in  b_in  ck625  s0  vdd  vss  cmos_mux21 drive=3
xm1    a_in  b_in  ck625  s1  vdd  vss  cmos_mux21 drive=3
xm2    a_in  b_in  ck625  s2  vdd  vss  cmos_mux21 drive=3
xm3    a_in  b_in  ck625  s3  vdd  vss  cmos_mux21 drive=3
xm4    a_in  b_in  ck625  s4  vdd  vss  cmos_mux21 drive=3
xm5    a_in  b_in  ck625  s5  vdd  vss  cmos_mux21 drive=3
xm6    a_in  b_in  ck625  s6  vdd  vss  cmos_mux21 drive=3
xm7    a_in  b_in  ck625  s7  vdd  vss  cmos_mux21 drive=3

* ---- converters, each into a flip-flop master ---------------------------------------
xcws0  s0      vss  cparasitic c=10f
xcws1  s1      vss  cparasitic c=10f
xcws2  s2      vss  cparasitic c=10f
xcws3  s3      vss  cparasitic c=10f
xcws4  s4      vss  cparasitic c=10f
xcws5  s5      vss  cparasitic c=10f
xcws6  s6      vss  cparasitic c=10f
xcws7  s7      vss  cparasitic c=10f
xc2c0  s0  out_p   out_n   vbn  vdd  vcc  vss  cmos_to_cml
xc2c1  s1  out1_p  out1_n  vbn  vdd  vcc  vss  cmos_to_cml
xc2c2  s2  out2_p  out2_n  vbn  vdd  vcc  vss  cmos_to_cml
xc2c3  s3  out3_p  out3_n  vbn  vdd  vcc  vss  cmos_to_cml
xc2c4  s4  out4_p  out4_n  vbn  vdd  vcc  vss  cmos_to_cml
xc2c5  s5  out5_p  out5_n  vbn  vdd  vcc  vss  cmos_to_cml
xc2c6  s6  out6_p  out6_n  vbn  vdd  vcc  vss  cmos_to_cml
xc2c7  s7  out7_p  out7_n  vbn  vdd  vcc  vss  cmos_to_cml
xcwp   out_p   vss  cparasitic c=10f
xcwn   out_n   vss  cparasitic c=10f
xqlp   col_n   out_p  emit  vss  npn13G2 Nx=1
xqln   col_p   out_n  emit  vss  npn13G2 Nx=1
xrlp   vcc     col_n  vss  rppd w=0.75u l=1.46u
xrln   vcc     col_p  vss  rppd w=0.75u l=1.46u
xmlt   emit    vbn    vss  vss  sg13_lv_nmos w=10u l=0.5u ng=2 m=5 as=3.4p ad=1.7p ps=21.36u pd=10.68u  $ 0.5 mA flip-flop tail

.control
set num_threads=1
tran 1p 20n
let diff_in = v(in_p) - v(in_n)
let diff_out = v(out_p) - v(out_n)

* ---- launch delay on both clock edges --------------------------------------------
* Each stream edge follows a rising clock crossing by more than one period,
* so the edge is found first and the crossing two periods back.
meas tran t_out_rise  when diff_out=0 rise=1 td=14n
let t_from = t_out_rise - 1.6n
meas tran t_ck_a      when diff_in=0 rise=1 td=$&t_from
meas tran t_out_fall  when diff_out=0 fall=1 td=$&t_out_rise
let t_from = t_out_fall - 1.6n
meas tran t_ck_b      when diff_in=0 rise=1 td=$&t_from
let launch_rise_ps = (t_out_rise - t_ck_a)*1e12
let launch_fall_ps = (t_out_fall - t_ck_b)*1e12
let launch_rise_ps = launch_rise_ps - 800*floor(launch_rise_ps/800 - 0.5)
let launch_fall_ps = launch_fall_ps - 800*floor(launch_fall_ps/800 - 0.5)
let launch_ps = (launch_rise_ps + launch_fall_ps)/2

* ---- CML edges ---------------------------------------------------------------------
meas tran out_max max diff_out from=14n to=20n
meas tran out_min min diff_out from=14n to=20n
let d20 = out_min + 0.2*(out_max - out_min)
let d80 = out_min + 0.8*(out_max - out_min)
let t_edge_from = t_out_rise - 0.15e-9
meas tran t_r20 when diff_out=$&d20 rise=1 td=$&t_edge_from
meas tran t_r80 when diff_out=$&d80 rise=1 td=$&t_edge_from
let t_edge_from = t_out_fall - 0.15e-9
meas tran t_f80 when diff_out=$&d80 fall=1 td=$&t_edge_from
meas tran t_f20 when diff_out=$&d20 fall=1 td=$&t_edge_from
let rise_ps = (t_r80 - t_r20)*1e12
let fall_ps = (t_f20 - t_f80)*1e12

echo "launch_delay_rise_ps = $&launch_rise_ps"
echo "launch_delay_fall_ps = $&launch_fall_ps"
echo "launch_delay_ps = $&launch_ps"
echo "launch_cml_rise_20_80_ps = $&rise_ps"
echo "launch_cml_fall_80_20_ps = $&fall_ps"
.endc
.end
