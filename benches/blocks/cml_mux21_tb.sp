cml_mux21_tb : 2:1 selector into the first chain latch

* ==============================================================================
* cml_mux21_tb.sp : select-to-output delay of cml_mux21
* ==============================================================================

* ---- supplies and bias -------------------------------------------------------
Vcc    vcc  0  {vcc}
Vss    vss  0  0
Vm     vcc  vccm 0
Iref   vcc  nref 100u
Rref   vcc  nref 1meg
XMref  nref nref vss vss  sg13_lv_nmos  w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u
Rvbn   nref vbn  1k
Cvbn   vbn  vss  20p

* ---- 2.5 GHz select at CK level ----------------------------------------------
Vsp    sp_s 0  pulse({vcc-1.15} {vcc-0.85} 0 20p 20p 180p 400p)
Vsn    sn_s 0  pulse({vcc-0.85} {vcc-1.15} 0 20p 20p 180p 400p)
Rsp    sp_s s_p 50
Rsn    sn_s s_n 50

* ---- data: a held high and b held low, so y follows the select ---------------
Vap    ap_s 0  {vcc}
Van    an_s 0  {vcc-0.3}
Vbp    bp_s 0  {vcc-0.3}
Vbn    bn_s 0  {vcc}
Rap    ap_s a_p 50
Ran    an_s a_n 50
Rbp    bp_s b_p 50
Rbn    bn_s b_n 50

* ---- mux and its load --------------------------------------------------------
Xdut   a_p a_n b_p b_n s_p s_n y_p y_n vbn vccm vss cml_mux21
Xnext  y_p y_n ck_p ck_n n_p n_n vbn vcc vss cml_latch units=30
Vckp   ck_p 0 {vcc-0.9}
Vckn   ck_n 0 {vcc-1.1}
XCw1   y_p vss cparasitic c=20f
XCw2   y_n vss cparasitic c=20f

.control
set num_threads=1
tran 0.5p 3.2n
let sd = v(s_p) - v(s_n)
let yd = v(y_p) - v(y_n)
meas tran ts1 when sd=0 rise=1 td=1.6n
meas tran ty1 when yd=0 cross=1 td=1.6n
meas tran ts2 when sd=0 fall=1 td=1.6n
meas tran ty2 when yd=0 fall=1 td=1.6n
meas tran yhigh avg v(y_p) from=1.75n to=1.8n
meas tran ylow  avg v(y_p) from=1.95n to=2.0n
meas tran imux avg i(Vm) from=1.6n to=3.2n
let tsel_a = (ty1 - ts1) * 1e12
let tsel_b = (ty2 - ts2) * 1e12
let swing = (yhigh - ylow) * 1e3
let current = imux * 1e3
echo "tsel_a_ps = $&tsel_a"
echo "tsel_b_ps = $&tsel_b"
echo "swing_mv = $&swing"
echo "i_mux_ma = $&current"
.endc
.end
