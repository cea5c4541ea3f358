cmos_tree_tb : 32:8 tree with PRBS7 words, bit order and margins
* ==============================================================================
* cmos_tree_tb.sp : cmos_tree word-to-stream check
* ==============================================================================

* ---- supplies -------------------------------------------------------------------
vvdd   vdd     0  {vdd}
vvss   vss     0  0

* ---- 1.25 GHz CMOS clock, 50 ohm and 40 ps edges ----------------------------------
vck    ck_src  0  pulse(0 {vdd} 1n 40p 40p 360p 800p)
rck    ck_src  ck  50

* ---- reset released during ck low -----------------------------------------------
vrst   rst_src  0  pwl(0 0 4.6n 0 4.7n {vdd})
rrst   rst_src  rst_n  200

* ---- PRBS7 words, bit 0 first, 200 ohm and 50 ps edges --------------------------
* Word w is launched at 9.821 ns + w x 3.2 ns, 1.6 ns after the ck rise that
* starts its clk_word cycle, so it sits inside the capture window at every corner.
vd0   dsrc0   0  pwl(0 {1*vdd} 16.221n {1*vdd} 16.271n {0*vdd} 19.421n {0*vdd}
+ 19.471n {1*vdd} 29.021n {1*vdd} 29.071n {0*vdd})
rd0   dsrc0   d0   200
vd1   dsrc1   0  pwl(0 {1*vdd} 16.221n {1*vdd} 16.271n {0*vdd} 22.621n {0*vdd}
+ 22.671n {1*vdd} 29.021n {1*vdd} 29.071n {0*vdd})
rd1   dsrc1   d1   200
vd2   dsrc2   0  pwl(0 {1*vdd} 16.221n {1*vdd} 16.271n {0*vdd} 22.621n {0*vdd}
+ 22.671n {1*vdd} 25.821n {1*vdd} 25.871n {0*vdd} 29.021n {0*vdd} 29.071n
+ {1*vdd})
rd2   dsrc2   d2   200
vd3   dsrc3   0  pwl(0 {1*vdd} 13.021n {1*vdd} 13.071n {0*vdd} 16.221n {0*vdd}
+ 16.271n {1*vdd} 19.421n {1*vdd} 19.471n {0*vdd} 22.621n {0*vdd} 22.671n
+ {1*vdd} 25.821n {1*vdd} 25.871n {0*vdd} 29.021n {0*vdd} 29.071n {1*vdd})
rd3   dsrc3   d3   200
vd4   dsrc4   0  pwl(0 {1*vdd} 13.021n {1*vdd} 13.071n {0*vdd} 16.221n {0*vdd}
+ 16.271n {1*vdd})
rd4   dsrc4   d4   200
vd5   dsrc5   0  pwl(0 {1*vdd} 25.821n {1*vdd} 25.871n {0*vdd})
rd5   dsrc5   d5   200
vd6   dsrc6   0  pwl(0 {1*vdd} 13.021n {1*vdd} 13.071n {0*vdd})
rd6   dsrc6   d6   200
vd7   dsrc7   0  pwl(0 {0*vdd} 19.421n {0*vdd} 19.471n {1*vdd} 22.621n {1*vdd}
+ 22.671n {0*vdd})
rd7   dsrc7   d7   200
vd8   dsrc8   0  pwl(0 {0*vdd} 25.821n {0*vdd} 25.871n {1*vdd})
rd8   dsrc8   d8   200
vd9   dsrc9   0  pwl(0 {0*vdd} 13.021n {0*vdd} 13.071n {1*vdd} 19.421n {1*vdd}
+ 19.471n {0*vdd})
rd9   dsrc9   d9   200
vd10  dsrc10  0  pwl(0 {0*vdd} 19.421n {0*vdd} 19.471n {1*vdd} 22.621n {1*vdd}
+ 22.671n {0*vdd} 25.821n {0*vdd} 25.871n {1*vdd} 29.021n {1*vdd} 29.071n
+ {0*vdd})
rd10  dsrc10  d10  200
vd11  dsrc11  0  pwl(0 {0*vdd} 13.021n {0*vdd} 13.071n {1*vdd} 16.221n {1*vdd}
+ 16.271n {0*vdd} 25.821n {0*vdd} 25.871n {1*vdd})
rd11  dsrc11  d11  200
vd12  dsrc12  0  pwl(0 {0*vdd} 13.021n {0*vdd} 13.071n {1*vdd} 25.821n {1*vdd}
+ 25.871n {0*vdd})
rd12  dsrc12  d12  200
vd13  dsrc13  0  pwl(0 {1*vdd} 13.021n {1*vdd} 13.071n {0*vdd} 19.421n {0*vdd}
+ 19.471n {1*vdd} 22.621n {1*vdd} 22.671n {0*vdd})
rd13  dsrc13  d13  200
vd14  dsrc14  0  pwl(0 {0*vdd} 19.421n {0*vdd} 19.471n {1*vdd} 22.621n {1*vdd}
+ 22.671n {0*vdd} 25.821n {0*vdd} 25.871n {1*vdd})
rd14  dsrc14  d14  200
vd15  dsrc15  0  pwl(0 {0*vdd} 13.021n {0*vdd} 13.071n {1*vdd} 19.421n {1*vdd}
+ 19.471n {0*vdd} 25.821n {0*vdd} 25.871n {1*vdd})
rd15  dsrc15  d15  200
vd16  dsrc16  0  pwl(0 {0*vdd} 13.021n {0*vdd} 13.071n {1*vdd} 22.621n {1*vdd}
+ 22.671n {0*vdd} 25.821n {0*vdd} 25.871n {1*vdd} 29.021n {1*vdd} 29.071n
+ {0*vdd})
rd16  dsrc16  d16  200
vd17  dsrc17  0  pwl(0 {0*vdd} 13.021n {0*vdd} 13.071n {1*vdd} 16.221n {1*vdd}
+ 16.271n {0*vdd} 19.421n {0*vdd} 19.471n {1*vdd} 22.621n {1*vdd} 22.671n
+ {0*vdd} 29.021n {0*vdd} 29.071n {1*vdd})
rd17  dsrc17  d17  200
vd18  dsrc18  0  pwl(0 {0*vdd} 16.221n {0*vdd} 16.271n {1*vdd})
rd18  dsrc18  d18  200
vd19  dsrc19  0  pwl(0 {1*vdd} 19.421n {1*vdd} 19.471n {0*vdd} 22.621n {0*vdd}
+ 22.671n {1*vdd} 25.821n {1*vdd} 25.871n {0*vdd})
rd19  dsrc19  d19  200
vd20  dsrc20  0  pwl(0 {1*vdd} 13.021n {1*vdd} 13.071n {0*vdd} 25.821n {0*vdd}
+ 25.871n {1*vdd})
rd20  dsrc20  d20  200
vd21  dsrc21  0  pwl(0 {0*vdd} 13.021n {0*vdd} 13.071n {1*vdd} 22.621n {1*vdd}
+ 22.671n {0*vdd})
rd21  dsrc21  d21  200
vd22  dsrc22  0  pwl(0 {0*vdd} 19.421n {0*vdd} 19.471n {1*vdd} 22.621n {1*vdd}
+ 22.671n {0*vdd} 29.021n {0*vdd} 29.071n {1*vdd})
rd22  dsrc22  d22  200
vd23  dsrc23  0  pwl(0 {0*vdd} 16.221n {0*vdd} 16.271n {1*vdd} 19.421n {1*vdd}
+ 19.471n {0*vdd} 25.821n {0*vdd} 25.871n {1*vdd})
rd23  dsrc23  d23  200
vd24  dsrc24  0  pwl(0 {0*vdd} 13.021n {0*vdd} 13.071n {1*vdd} 19.421n {1*vdd}
+ 19.471n {0*vdd} 22.621n {0*vdd} 22.671n {1*vdd} 29.021n {1*vdd} 29.071n
+ {0*vdd})
rd24  dsrc24  d24  200
vd25  dsrc25  0  pwl(0 {1*vdd} 16.221n {1*vdd} 16.271n {0*vdd} 19.421n {0*vdd}
+ 19.471n {1*vdd} 22.621n {1*vdd} 22.671n {0*vdd} 25.821n {0*vdd} 25.871n
+ {1*vdd})
rd25  dsrc25  d25  200
vd26  dsrc26  0  pwl(0 {0*vdd} 13.021n {0*vdd} 13.071n {1*vdd} 19.421n {1*vdd}
+ 19.471n {0*vdd} 22.621n {0*vdd} 22.671n {1*vdd})
rd26  dsrc26  d26  200
vd27  dsrc27  0  pwl(0 {1*vdd} 22.621n {1*vdd} 22.671n {0*vdd} 25.821n {0*vdd}
+ 25.871n {1*vdd})
rd27  dsrc27  d27  200
vd28  dsrc28  0  pwl(0 {0*vdd} 13.021n {0*vdd} 13.071n {1*vdd} 19.421n {1*vdd}
+ 19.471n {0*vdd} 29.021n {0*vdd} 29.071n {1*vdd})
rd28  dsrc28  d28  200
vd29  dsrc29  0  pwl(0 {0*vdd} 16.221n {0*vdd} 16.271n {1*vdd} 22.621n {1*vdd}
+ 22.671n {0*vdd} 25.821n {0*vdd} 25.871n {1*vdd} 29.021n {1*vdd} 29.071n
+ {0*vdd})
rd29  dsrc29  d29  200
vd30  dsrc30  0  pwl(0 {0*vdd} 13.021n {0*vdd} 13.071n {1*vdd} 16.221n {1*vdd}
+ 16.271n {0*vdd} 22.621n {0*vdd} 22.671n {1*vdd} 25.821n {1*vdd} 25.871n
+ {0*vdd} 29.021n {0*vdd} 29.071n {1*vdd})
rd30  dsrc30  d30  200
vd31  dsrc31  0  pwl(0 {1*vdd} 13.021n {1*vdd} 13.071n {0*vdd} 16.221n {0*vdd}
+ 16.271n {1*vdd} 25.821n {1*vdd} 25.871n {0*vdd} 29.021n {0*vdd} 29.071n
+ {1*vdd})
rd31  dsrc31  d31  200

xdut
+ d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31
+ ck rst_n s0 s1 s2 s3 s4 s5 s6 s7 clk_word vdd vss cmos_tree

* ---- loads: converter inputs and wire -----------------------------------------------
xcs0   s0      vss  cparasitic c=30f  $ cmos_to_cml input gates and wire
xcs1   s1      vss  cparasitic c=30f  $ cmos_to_cml input gates and wire
xcs2   s2      vss  cparasitic c=30f  $ cmos_to_cml input gates and wire
xcs3   s3      vss  cparasitic c=30f  $ cmos_to_cml input gates and wire
xcs4   s4      vss  cparasitic c=30f  $ cmos_to_cml input gates and wire
xcs5   s5      vss  cparasitic c=30f  $ cmos_to_cml input gates and wire
xcs6   s6      vss  cparasitic c=30f  $ cmos_to_cml input gates and wire
xcs7   s7      vss  cparasitic c=30f  $ cmos_to_cml input gates and wire
xcword  clk_word  vss  cparasitic c=50f  $ logic clock tree input

.control
set num_threads=1
tran 5p 33.5n
let hv = v(vdd)[0]/2

* ---- expected bits, word by word ------------------------------------------------
compose word0 values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1
compose word1 values 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
compose word2 values 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1
compose word3 values 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1
compose word4 values 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1
compose word5 values 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0
compose word6 values 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1

* ---- clock edges -------------------------------------------------------------------
meas tran t_word_rise when v(clk_word)=$&hv rise=1
meas tran t_ck_launch when v(ck)=$&hv rise=10

* ---- clock to stream delay, from the ck edge before an s0 change -------------------
meas tran t_s0_edge when v(s0)=$&hv cross=1 td=$&t_word_rise
let t_ck_search = t_s0_edge - 0.8e-9
meas tran t_ck_edge when v(ck)=$&hv rise=1 td=$&t_ck_search
let ck_to_s_ps = (t_s0_edge - t_ck_edge)*1e12

* ---- check every bit of words 0 to 4 at the bit centre -----------------------------
* Every 800 ps slot carries d[8m] to d[8m+7] of one word on s0 to s7, so the
* words laid end to end are the expected slots. Slots are read from the first
* s0 change on, and the alignment with the fewest errors is taken.
let expected = vector(160)
let index = 0
while index < 32
  let expected[index] = word0[index]
  let expected[index + 32] = word1[index]
  let expected[index + 64] = word2[index]
  let expected[index + 96] = word3[index]
  let expected[index + 128] = word4[index]
  let index = index + 1
end
let got = vector(256)
let n = 0
while n < 32
  let t = t_s0_edge + 0.4e-9 + n*0.8e-9
  let k = 0
  foreach stream s0 s1 s2 s3 s4 s5 s6 s7
    meas tran level find v({$stream}) at=$&t
    let got[8*n + k] = level gt hv
    let k = k + 1
  end
  let n = n + 1
end
let errors = 160
let align = -1
let offset = 0
while offset < 12
  let wrong = 0
  let index = 0
  while index < 160
    let other = index + 8*offset
    if got[other] ne expected[index]
      let wrong = wrong + 1
    end
    let index = index + 1
  end
  if wrong < errors
    let errors = wrong
    let align = offset
  end
  let offset = offset + 1
end
let checked = 160

* ---- capture margins at the mux pins ----------------------------------------------
* Time from each capture edge to the next change of the data it samples.
let t_from = t_word_rise + 6.4e-9
meas tran t_d_change when v(d0)=$&hv cross=1 td=$&t_from
let t_from = t_d_change - 3.2e-9
meas tran t_cap1 when v(clk_word)=$&hv rise=1 td=$&t_from
let hold1_ps = (t_d_change - t_cap1)*1e12
let setup1_ps = 3200 - hold1_ps
let t_from = t_word_rise + 6.4e-9
meas tran t_t1_change when v(xdut.t1_0)=$&hv cross=1 td=$&t_from
let t_from = t_t1_change - 1.6e-9
meas tran t_cap2 when v(xdut.ck625)=$&hv rise=1 td=$&t_from
let hold2_ps = (t_t1_change - t_cap2)*1e12
let setup2_ps = 1600 - hold2_ps

* ---- supply current -------------------------------------------------------------
let t_from = t_word_rise + 3.2e-9
let t_to = t_word_rise + 16e-9
meas tran i_dd avg i(vvdd) from=$&t_from to=$&t_to
let idd_ma = -i_dd*1e3
let word_rise_ns = t_word_rise*1e9

echo "tree_bit_errors = $&errors"
echo "tree_bits_checked = $&checked"
echo "tree_ck_to_s_ps = $&ck_to_s_ps"
echo "tree_word_clock_rise_ns = $&word_rise_ns"
echo "tree_setup1_ps = $&setup1_ps"
echo "tree_hold1_ps = $&hold1_ps"
echo "tree_setup2_ps = $&setup2_ps"
echo "tree_hold2_ps = $&hold2_ps"
echo "tree_align_slots = $&align"
echo "tree_idd_ma = $&idd_ma"
.endc
.end
