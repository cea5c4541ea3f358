comparator_tb : comparator trip points, straight and swapped, at both input levels

* ==============================================================================
* comparator_tb.sp : offset, hysteresis and decision time of the comparator
* ==============================================================================

* ---- supplies and bias ----------------------------------------------------------
vvcc   vcc  0  {vcc}
vvdd   vdd  0  {vdd}
vvss   vss  0  0
iref   vcc  iref 100u
rref   vcc  iref 1meg
xbias  iref vbn vss bias

* ---- strobe and swap from the logic, through level_up -----------------------------
* The strobe runs at the logic's 312.5 MHz. level_up stretches it to about
* 1.7 ns high, which leaves 1.5 ns to reset the latch.
vstb   stb_s 0 pulse(0 {vdd} 1n 100p 100p 1.1n 3.2n)
rstb   stb_s stb 200
xlstb  stb clk clk_b vdd vcc vss level_up

* Swap is high in the second and fourth windows of 72 strobes.
vswp   swp_s 0 pwl(0 0  230.4n 0  230.6n {vdd}  460.8n {vdd}  461n 0  691.2n 0  691.4n {vdd})
rswp   swp_s swp 200
xlswp  swp swap swap_b vdd vcc vss level_up

* ---- inputs ----------------------------------------------------------------------
* Each window holds 6 strobes of settling, then a triangle from -8 mV to +8 mV
* and back, 32 strobes a side. The first two windows sit at the replica's
* level, the last two at the duty sensor's output level (its limiter loads'
* mean, vcc - 0.33 V). Each input is fed through 10 kohm and 0.1 pF. The duty
* sensor's filter is slower (20 kohm, 0.1 pF, 5 kohm), which only adds input
* lag, and the mean of the rising and falling trips removes that.
.param cmr={vcc-0.25} cmd={vcc-0.33}
vcm    cm_s 0 pwl(0 {cmr}  460.8n {cmr}  461.3n {cmd})
vdif   dif  0 pwl(0n -8m  19.2n -8m  121.6n 8m  224n -8m
+                 230.4n -8m  249.6n -8m  352n 8m  454.4n -8m
+                 460.8n -8m  480n -8m  582.4n 8m  684.8n -8m
+                 691.2n -8m  710.4n -8m  812.8n 8m  915.2n -8m)
binp   inp_s 0 v = v(cm_s) + v(dif) / 2
binn   inn_s 0 v = v(cm_s) - v(dif) / 2
rinp   inp_s inp 10k
rinn   inn_s inn 10k
cinp   inp  0 0.1p
cinn   inn  0 0.1p

* ---- comparator, loaded by a synchroniser flop's input --------------------------------
xdut   inp inn swap swap_b clk out vbn vdd vcc vss comparator
cout   out 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(xdut.set) v(xdut.rst) v(inp_s) v(inn_s) v(inp) v(inn) v(out)
tran 10p 921.6n
wrdata comparator.dat v(clk) v(xdut.set) v(xdut.rst) v(inp_s) v(inn_s) v(inp) v(inn) v(out)
.endc

.end
