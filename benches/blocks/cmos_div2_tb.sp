cmos_div2_tb : cmos_div2 reset, delay and highest toggle rate
* ==============================================================================
* cmos_div2_tb.sp : first divider with the second-stage load
* ==============================================================================

* ---- supplies ----------------------------------------------------------------
vvdd   vdd     0  {vdd}
vvddl  vdd_load  0  {vdd}
vvss   vss     0  0

* ---- CMOS clock, 50 ohm and 40 ps edges; the period is altered below -----------
vck    ck_src  0  pulse(0 {vdd} 1n 40p 40p 360p 800p)
rck    ck_src  ck  50
vrst   rst_src  0  pwl(0 0 4.6n 0 4.7n {vdd})
rrst   rst_src  rst_n  200

xdut   ck  rst_n  q  qb  vdd  vss  cmos_div2

* ---- load: eight second-stage muxes, the second divider and 15 fF of wire -------
xcw    q       vss  cparasitic c=15f
xm0    vss  vss  q  y0  vdd_load  vss  cmos_mux21 drive=1
xm1    vss  vss  q  y1  vdd_load  vss  cmos_mux21 drive=1
xm2    vss  vss  q  y2  vdd_load  vss  cmos_mux21 drive=1
xm3    vss  vss  q  y3  vdd_load  vss  cmos_mux21 drive=1
xm4    vss  vss  q  y4  vdd_load  vss  cmos_mux21 drive=1
xm5    vss  vss  q  y5  vdd_load  vss  cmos_mux21 drive=1
xm6    vss  vss  q  y6  vdd_load  vss  cmos_mux21 drive=1
xm7    vss  vss  q  y7  vdd_load  vss  cmos_mux21 drive=1
xdiv   q   rst_n  q_word  q_word_b  vdd_load  vss  cmos_div2
xcwb   qb      vss  cparasitic c=5f

.control
set num_threads=1

* ---- 1.25 GHz: reset, delay and supply current -------------------------------------
tran 1p 16n
let hv = v(vdd)[0]/2
meas tran q_in_reset max v(q) from=1n to=4.6n
meas tran t_ck when v(ck)=$&hv rise=12
meas tran t_q  when v(q)=$&hv cross=1 td=$&t_ck
meas tran t_q2 when v(q)=$&hv rise=3
meas tran t_q4 when v(q)=$&hv rise=5
meas tran i_dd avg i(vvdd) from=8n to=16n
let tcq_ps = (t_q - t_ck)*1e12
let ratio = (t_q4 - t_q2)/1.6e-9
let idd_ma = -i_dd*1e3
echo "div_q_in_reset_v = $&q_in_reset"
echo "div_ck_to_q_ps = $&tcq_ps"
echo "div_ratio_at_1g25 = $&ratio"
echo "div_idd_ma = $&idd_ma"

* ---- toggle-rate sweep, input period from 800 to 400 ps --------------------------
* A rate passes when three q cycles span exactly six input periods.
* Loop state is kept in shell variables, because each tran opens a new plot.
let vhigh = 2*hv
set half_level = "$&hv"
set high_level = "$&vhigh"
set fmax = 0
set failed = 0
foreach period 800e-12 600e-12 500e-12 450e-12 400e-12
  let width = $period/2 - 40e-12
  alter @vck[pulse] = [ 0 $high_level 1n 40p 40p $&width $period ]
  tran 2p 13n
  let tq_a = 0
  let tq_b = 0
  meas tran tq_a when v(q)=$half_level rise=2
  meas tran tq_b when v(q)=$half_level rise=5
  let measured = (tq_b - tq_a)/(6*$period)
  let pass = 0
  if measured > 0.98
    if measured < 1.02
      let pass = 1
    end
  end
  if pass = 0
    set failed = 1
  end
  if $failed = 0
    let rate = 1e-9/$period
    set fmax = "$&rate"
  end
end
echo "div_fmax_ghz = $fmax"
.endc
.end
