duty_sensor_tb : duty sensors on both clock buffers against the DCC code

* ==============================================================================
* duty_sensor_tb.sp : sensor output against the measured duty
* ==============================================================================

* ---- supplies and bias ----------------------------------------------------------
vvcc   vcc  0  {vcc}
vvdd   vdd  0  {vdd}
vvss   vss  0  0
iref   vcc  iref 100u
rref   vcc  iref 1meg
xbias  iref vbn vss bias
xcwb   vbn  vss cparasitic c=200f                        $ bias spread over the lane

* ---- bench clocks, 45 % crossing duty, Q 50 ps behind I, 50 ohm per side -------
vip    ip_s 0  pulse({vcc-0.3} {vcc-0.1} 0   20p 20p 70p 200p)
vin    in_s 0  pulse({vcc-0.1} {vcc-0.3} 0   20p 20p 70p 200p)
vqp    qp_s 0  pulse({vcc-0.3} {vcc-0.1} 50p 20p 20p 70p 200p)
vqn    qn_s 0  pulse({vcc-0.1} {vcc-0.3} 50p 20p 20p 70p 200p)
rip    ip_s cki_p 50
rin    in_s cki_n 50
rqp    qp_s ckq_p 50
rqn    qn_s ckq_n 50

* ---- DCC code from the logic, both buffers at one code ----------------------------
* Each bit is a bench source at vdd levels and crosses to vcc through its own
* level_up, whose two outputs drive the bit and its complement.
.param code=32
.param c0={floor(code/1)  - 2*floor(code/2)}
.param c1={floor(code/2)  - 2*floor(code/4)}
.param c2={floor(code/4)  - 2*floor(code/8)}
.param c3={floor(code/8)  - 2*floor(code/16)}
.param c4={floor(code/16) - 2*floor(code/32)}
.param c5={floor(code/32) - 2*floor(code/64)}
vc0    b0_s 0 {vdd*c0}
vc1    b1_s 0 {vdd*c1}
vc2    b2_s 0 {vdd*c2}
vc3    b3_s 0 {vdd*c3}
vc4    b4_s 0 {vdd*c4}
vc5    b5_s 0 {vdd*c5}
rc0    b0_s b0 200
rc1    b1_s b1 200
rc2    b2_s b2 200
rc3    b3_s b3 200
rc4    b4_s b4 200
rc5    b5_s b5 200
xlu0   b0 d0 d0_b vdd vcc vss level_up
xlu1   b1 d1 d1_b vdd vcc vss level_up
xlu2   b2 d2 d2_b vdd vcc vss level_up
xlu3   b3 d3 d3_b vdd vcc vss level_up
xlu4   b4 d4 d4_b vdd vcc vss level_up
xlu5   b5 d5 d5_b vdd vcc vss level_up

* ---- buffers ----------------------------------------------------------------------
xbuf_i cki_p cki_n ki_p ki_n d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b vbn vcc vss clock_buffer
xbuf_q ckq_p ckq_n kq_p kq_n d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b vbn vcc vss clock_buffer

* ---- clock loads ------------------------------------------------------------------
* The spines and one follower pair a phase stand in for the chains and taps,
* to keep the bench short. The sensor figure is taken against the duty at
* these same nodes, so the load only moves the operating code.
xcsi1  ki_p vss cparasitic c=60f                          $ 300 um to taps and chains
xcsi2  ki_n vss cparasitic c=60f
xcsq1  kq_p vss cparasitic c=60f
xcsq2  kq_n vss cparasitic c=60f
xqip   vcc  ki_p dmi vss npn13G2 Nx=2
xqin   vcc  ki_n dmi vss npn13G2 Nx=2
xmdi   dmi  vbn  vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=3.4p ps=42.7u pd=21.4u
xqqp   vcc  kq_p dmq vss npn13G2 Nx=2
xqqn   vcc  kq_n dmq vss npn13G2 Nx=2
xmdq   dmq  vbn  vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=3.4p ps=42.7u pd=21.4u

* ==============================================================================
* Sensors and their comparators
* ==============================================================================

xsi    ki_p ki_n si_p si_n vss duty_sensor
xsq    kq_p kq_n sq_p sq_n vss duty_sensor

* The comparators rest in reset with their inputs straight, so they only load
* the sensors.
vstb   stb 0 0
vswp   swp 0 0
xlstb  stb clk clk_b vdd vcc vss level_up
xlswp  swp swap swap_b vdd vcc vss level_up
xcmpi  si_p si_n swap swap_b clk cmp_i vbn vdd vcc vss comparator
xcmpq  sq_p sq_n swap swap_b clk cmp_q vbn vdd vcc vss comparator

* The sensor nodes start balanced, as a settled loop leaves them, so 30 ns
* settles the step between codes. An uneven start would need about 60 ns.
.ic v(xsi.m_p)={vcc-1.05} v(xsi.m_n)={vcc-1.05} v(si_p)={vcc-1.05} v(si_n)={vcc-1.05}
.ic v(xsq.m_p)={vcc-1.05} v(xsq.m_n)={vcc-1.05} v(sq_p)={vcc-1.05} v(sq_n)={vcc-1.05}

* Off DAC branches leave floating nodes, and the operating point only
* converges with a small shunt conductance on every node.
.option rshunt=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(ki_p) v(ki_n) v(kq_p) v(kq_n) v(si_p) v(si_n) v(sq_p) v(sq_n)
foreach code 16 32 48
  alterparam code=$code
  reset
  tran 5p 30n 24n
  wrdata sensor_code_$code v(ki_p) v(ki_n) v(kq_p) v(kq_n) v(si_p) v(si_n) v(sq_p) v(sq_n)
  destroy all
end
.endc

.end
