term_replica_tb : replica against the bench resistor over every trim code, and the termination at each

* ==============================================================================
* term_replica_tb.sp : replica search and the termination it lands on
* ==============================================================================

* ---- supplies and bias ----------------------------------------------------------
vvcc   vcc  0  {vcc}
vvdd   vdd  0  {vdd}
vvss   vss  0  0
iref   vcc  iref 100u
rref   vcc  iref 1meg
xbias  iref vbn vss bias

* ---- trim code from the logic, swept 0 to 15 -------------------------------------
* Each bit is taken from the swept code by a bench source at vdd levels and
* crosses to vcc through its own level_up, which drives the replica and the
* termination as in the lane.
vcode  code 0 0
bb0    b0_s 0 v = {vdd} * (floor(v(code) + 0.1)     - 2 * floor((v(code) + 0.1) / 2))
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

* ==============================================================================
* Replica, bench resistor and comparator
* ==============================================================================

xrep   rep rext t0 t1 t2 t3 vbn vdd vcc vss term_replica
rbench vcc rext 500

* The comparator rests in reset with its inputs straight. Its gates draw no
* DC current, so it only loads the two nodes.
vstb   stb 0 0
vswp   swp 0 0
xlstb  stb clk clk_b vdd vcc vss level_up
xlswp  swp swap swap_b vdd vcc vss level_up
xcmp   rep rext swap swap_b clk cmp_out vbn vdd vcc vss comparator

* ==============================================================================
* Termination on the same code, one pad at 10 mA as in term_tb
* ==============================================================================

xterm  nterm ntermb t0 t1 t2 t3 vcc vss termination
iterm  nterm  0 dc 10m
itermb ntermb 0 dc 10m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vcode 0 15 1
wrdata replica.dat v(rep) v(rext) v(nterm)
let rext_drop = v(vcc) - v(rext)
let rep_drop = v(vcc) - v(rep)
meas dc rext_drop_v       find rext_drop at=8
meas dc rep_drop_code0_v  find rep_drop at=0
meas dc rep_drop_code15_v find rep_drop at=15

* A 1 mA step at the pad gives the termination's slope at every code.
alter iterm dc = 11m
dc vcode 0 15 1
wrdata replica_step.dat v(rep) v(rext) v(nterm)
.endc

.end
