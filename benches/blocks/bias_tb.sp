bias_tb : vbn from the bench reference with the lane's tail gates on it

* ==============================================================================
* bias_tb.sp : vbn level, mirror accuracy and ripple under tail kickback
* ==============================================================================

* ---- supplies and reference --------------------------------------------------
Vcc    vcc  0  {vcc}
Vss    vss  0  0
Iref   vcc  iref 100u
Rref   vcc  iref 1meg

* ---- device under test -------------------------------------------------------
Xdut   iref vbn vss bias

* ---- a 3 mA tail at a typical drain voltage ----------------------------------
XMt3   dtail3 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=30 as=3.4p ad=1.7p ps=21.4u pd=10.7u
Vm3    dtail3 0 0.7

* ---- 100 mA of tails whose drains swing 0.2 V at 5 GHz, in phase -------------
* All drains move together here, which is the worst case for Cgd kickback.
Vkick  kick 0 pulse(0.5 0.7 0 20p 20p 80p 200p)
XMbank kick vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1000 as=3.4p ad=1.7p ps=21.4u pd=10.7u

.control
set num_threads=1
op
let vbn_dc = v(vbn)
let i_tail = -i(Vm3) * 1e3
set vbn_op = "$&vbn_dc"
echo "vbn_v = $&vbn_dc"
echo "i_tail_3ma_ma = $&i_tail"
tran 1p 40n
meas tran vmax max v(vbn) from=30n to=40n
meas tran vmin min v(vbn) from=30n to=40n
meas tran vavg avg v(vbn) from=30n to=40n
let ripple = (vmax - vmin) * 1e3
let shift = (vavg - $vbn_op) * 1e3
echo "vbn_ripple_mv = $&ripple"
echo "vbn_shift_mv = $&shift"
.endc
.end
