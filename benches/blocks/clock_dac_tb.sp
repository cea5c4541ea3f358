clock_dac_tb : duty DAC steps of clock_buffer at every code

* ==============================================================================
* clock_dac_tb.sp : duty DAC offset and monotonicity, operating points
* ==============================================================================

* ---- supplies and bias -------------------------------------------------------
Vcc    vcc  0  {vcc}
Vss    vss  0  0
Iref   vcc  iref 100u
Rref   vcc  iref 1meg
Xbias  iref vbn vss bias

* ---- bench clock held at its crossing, 50 ohm per side -----------------------
Vip    ip_s 0  {vcc-0.2}
Vin    in_s 0  {vcc-0.2}
Rip    ip_s in_p 50
Rin    in_s in_n 50

* ---- duty code, set from the control section ---------------------------------
.param code=32
.param bit0={floor(code/1)  - 2*floor(code/2)}
.param bit1={floor(code/2)  - 2*floor(code/4)}
.param bit2={floor(code/4)  - 2*floor(code/8)}
.param bit3={floor(code/8)  - 2*floor(code/16)}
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

* ---- device under test, spine wire as load -----------------------------------
Xdut   in_p in_n out_p out_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5
+      dcc0_b dcc1_b dcc2_b dcc3_b dcc4_b dcc5_b vbn vcc vss clock_buffer
XCwp   out_p vss cparasitic c=60f                        $ 300 um to taps and chains
XCwn   out_n vss cparasitic c=60f                        $ 300 um to taps and chains

.option rshunt=1e9

.control
set num_threads=1
let offset = vector(64)
let index  = 0

* ---- first-stage offset at every code ----------------------------------------
while index < 64
  alterparam code=$&index
  reset
  op
  let offset[index] = (v(xdut.s1_p) - v(xdut.s1_n)) * 1e3
  let index = index + 1
end

* ---- steps, zero crossing ----------------------------------------------------
let step_min = 1e9
let step_max = -1e9
let zero = -1
let index = 1
while index < 64
  let step = offset[index] - offset[index-1]
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  if zero < 0
    if offset[index] >= 0
      let zero = index - 1 + (0 - offset[index-1]) / step
    end
  end
  let index = index + 1
end
let monotonic = 0
if step_min > 0
  let monotonic = 1
end
let first = offset[0]
let mid = offset[32]
let last = offset[63]
let span = last - first
echo "dac_offset_code_0_mv = $&first"
echo "dac_offset_code_32_mv = $&mid"
echo "dac_offset_code_63_mv = $&last"
echo "dac_span_mv = $&span"
echo "dac_step_min_mv = $&step_min"
echo "dac_step_max_mv = $&step_max"
echo "dac_monotonic = $&monotonic"
echo "dac_zero_offset_code = $&zero"
.endc
.end
