term_replica_tb : replica search over every trim code, the termination at each, and settling

* ==============================================================================
* term_replica_tb.sp : comparator input per code, pad resistance and settling
* ==============================================================================

* ---- supplies and bias ----------------------------------------------------------
vvcc   vcc  0  {vcc}
vvdd   vdd  0  {vdd}
vvss   vss  0  0
iref   vcc  iref 100u
rref   vcc  iref 1meg
xbias  iref vbn vss bias

* ---- trim code from the logic ------------------------------------------------------
* Each bit is taken from the code by a bench source at vdd levels and crosses
* to vcc through its own level_up, which drives the replica and the
* termination as in the lane. The code source is swept at DC, and in the
* transient it steps 0 to 15 at 20 ns and back at 70 ns, with 100 ps edges.
vcode  code 0 dc 0 pwl(0 0  20n 0  20.1n 15  70n 15  70.1n 0)
bb0    b0_s 0 v = {vdd} * (floor(v(code) + 0.1)       - 2 * floor((v(code) + 0.1) / 2))
bb1    b1_s 0 v = {vdd} * (floor((v(code) + 0.1) / 2) - 2 * floor((v(code) + 0.1) / 4))
bb2    b2_s 0 v = {vdd} * (floor((v(code) + 0.1) / 4) - 2 * floor((v(code) + 0.1) / 8))
bb3    b3_s 0 v = {vdd} * floor((v(code) + 0.1) / 8)
rb0    b0_s b0 200
rb1    b1_s b1 200
rb2    b2_s b2 200
rb3    b3_s b3 200
xlu0   b0 t0 t0_b vdd vcc vss level_up
xlu1   b1 t1 t1_b vdd vcc vss level_up
xlu2   b2 t2 t2_b vdd vcc vss level_up
xlu3   b3 t3 t3_b vdd vcc vss level_up
xwt0   t0 vss cparasitic c=5f                $ static trim route, as in the lane
xwt1   t1 vss cparasitic c=5f
xwt2   t2 vss cparasitic c=5f
xwt3   t3 vss cparasitic c=5f

* ==============================================================================
* Replica, bench resistor and comparator
* ==============================================================================

* The comparator takes the replica on inp and the bench resistor on inn, as
* the lane wires it. It rests in reset. Its swap is low at DC, and in the
* transient it rises at 120 ns at code 0.
* The replica's vcc comes through its own 0 V source, which reads the
* replica mirror's current, and the bench resistor reads the other.
vrepi  vcc  vcc_rep 0
xrep   rep rext t0 t1 t2 t3 vbn vdd vcc_rep vss term_replica
rbench vcc rext 500
xwrep  rep  vss cparasitic c=20f             $ route to the comparator
xwrext rext vss cparasitic c=20f

vstb   stb 0 0
vswp   swp_s 0 dc 0 pwl(0 0  120n 0  120.1n {vdd})
rswp   swp_s swp 200
xlstb  stb clk clk_b vdd vcc vss level_up
xlswp  swp swap swap_b vdd vcc vss level_up
xcmp   rep rext swap swap_b clk cmp_out vbn vdd vcc vss comparator
ccmp   cmp_out 0 5f

* ==============================================================================
* Termination on the same code, one pad at 10 mA as in the trim bench
* ==============================================================================

xterm  nterm ntermb t0 t1 t2 t3 vcc vss termination
iterm  nterm  0 dc 10m
itermb ntermb 0 dc 10m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* ---- every code, swap low and high -----------------------------------------------
op
let vddv = v(vdd)
set vdds = $&vddv
dc vcode 0 15 1
wrdata replica.dat v(xcmp.a) v(xcmp.b) v(nterm)
let rext_drop = v(vcc) - v(rext)
let mirror_pct = 100 * (i(vrepi) * 500 / rext_drop - 1)
meas dc rext_drop_v find rext_drop at=8
meas dc mirror_mismatch_pct find mirror_pct at=8
alter vswp dc = $vdds
dc vcode 0 15 1
wrdata replica_swapped.dat v(xcmp.a) v(xcmp.b) v(nterm)
alter vswp dc = 0

* A 1 mA step at the pad gives the termination's slope at every code.
alter iterm dc = 11m
dc vcode 0 15 1
wrdata replica_step.dat v(xcmp.a) v(xcmp.b) v(nterm)
alter iterm dc = 10m

* ---- settling after full-scale code steps and a swap step ---------------------------
tran 20p 170n
wrdata replica_settle.dat v(xcmp.a) v(xcmp.b)
.endc

.end
