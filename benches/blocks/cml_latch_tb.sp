cml_latch_tb : chain and retiming latches into their real loads

* ==============================================================================
* cml_latch_tb.sp : clock-to-output of cml_latch at 3 and 1.5 mA
* ==============================================================================

* ---- supplies and bias -------------------------------------------------------
Vcc    vcc  0  {vcc}
Vss    vss  0  0
Iref   vcc  nref  100u
Rref   vcc  nref  1meg
XMref  nref nref vss vss  sg13_lv_nmos  w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u
Rvbn   nref vbn  1k
Cvbn   vbn  vss  20p

* ---- clock at CK level, 5 GHz ------------------------------------------------
Vckp   ckp_s 0  pulse({vcc-1.15} {vcc-0.9} 0 20p 20p 80p 200p)
Vckn   ckn_s 0  pulse({vcc-0.9} {vcc-1.15} 0 20p 20p 80p 200p)
Rckp   ckp_s ck_p 50
Rckn   ckn_s ck_n 50

* ---- data at CML level, changes while the clock is low -----------------------
Vdp    dp_s 0  pulse({vcc-0.3} {vcc} 140p 20p 20p 380p 800p)
Vdn    dn_s 0  pulse({vcc} {vcc-0.3} 140p 20p 20p 380p 800p)
Rdp    dp_s d_p 50
Rdn    dn_s d_n 50

* ---- chain latch at 3 mA -----------------------------------------------------
Xchain  d_p d_n ck_p ck_n qc_p qc_n vbn vcc vss cml_latch units=30
Xnext   qc_p qc_n ck_n ck_p nc1_p nc1_n vbn vcc vss cml_latch units=30
XQtp1   vcc qc_p ntp vss npn13G2 Nx=4
XQtp2   vcc qc_n ntp vss npn13G2 Nx=4
XMtp    ntp vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=40 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XCwc1   qc_p vss cparasitic c=20f
XCwc2   qc_n vss cparasitic c=20f

* ---- retiming latch at 1.5 mA ------------------------------------------------
Vir    vcc  nir 0
Xretime d_p d_n ck_p ck_n qr_p qr_n vbn nir vss cml_latch units=15
Xrnext  qr_p qr_n ck_n ck_p nr1_p nr1_n vbn vcc vss cml_latch units=15
XCwr1   qr_p vss cparasitic c=20f
XCwr2   qr_n vss cparasitic c=20f

.control
set num_threads=1
tran 0.5p 2n

* ---- clock-to-output, one edge of each polarity ------------------------------
let ckd = v(ck_p) - v(ck_n)
let qcd = v(qc_p) - v(qc_n)
let qrd = v(qr_p) - v(qr_n)
meas tran tck1 when ckd=0 rise=8
meas tran tck2 when ckd=0 rise=10
meas tran tqc1 when qcd=0 cross=1 td=1.3n
meas tran tqc2 when qcd=0 cross=1 td=1.7n
meas tran tqr1 when qrd=0 cross=1 td=1.3n
meas tran tqr2 when qrd=0 cross=1 td=1.7n
let tcq_chain  = 0.5e12 * (tqc1 - tck1 + tqc2 - tck2)
let tcq_retime = 0.5e12 * (tqr1 - tck1 + tqr2 - tck2)

* ---- settled swing and current -----------------------------------------------
meas tran qhigh avg v(qc_p) from=1.45n to=1.5n
meas tran qlow  avg v(qc_p) from=1.85n to=1.9n
meas tran ir    avg i(Vir) from=1.0n to=1.8n
let swing_chain = 1e3 * abs(qhigh - qlow)
let i_retime    = 1e3 * ir

echo "tcq_chain_ps = $&tcq_chain"
echo "tcq_retime_ps = $&tcq_retime"
echo "swing_chain_mv = $&swing_chain"
echo "i_retime_ma = $&i_retime"
.endc
.end
