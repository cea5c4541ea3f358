trim : termination resistance at every trim code

* ==============================================================================
* trim.sp : pad resistance over the 16 trim codes, DC
* ==============================================================================

vvcc   vcc  0  {vcc}
vvdd   vdd  0  {vdd}
vvss   vss  0  0

* ---- trim code from the logic, swept 0 to 15 -------------------------------------
* Each bit is taken from the swept code by a bench source at vdd levels and
* crosses to vcc through its own level_up, as in the lane.
vcode  code 0 0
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

* ---- termination, both pads at the lane's 10 mA -------------------------------------
xterm  pad_p pad_n t0 t1 t2 t3 vcc vss termination
ipadp  pad_p 0 dc 10m
ipadn  pad_n 0 dc 10m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* A 1 mA step drawn from each pad gives its slope at the operating point.
dc vcode 0 15 1
wrdata trim.dat v(pad_p) v(pad_n)
alter ipadp dc = 11m
alter ipadn dc = 11m
dc vcode 0 15 1
wrdata trim_step.dat v(pad_p) v(pad_n)
.endc

.end
