tap_cell_tb : main tap edge delay against code, with and without keep-alive

* ==============================================================================
* tap_cell_tb.sp : main tap delay at codes 1 and 15
* ==============================================================================

vvcc   vcc 0 {vcc}
vvss   vss 0 0
vvdd   vdd 0 {vdd}

* ---- bias ---------------------------------------------------------------------
iref   vdd  ref 100u
rref   ref  vbn 1k
xmref  vbn  vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u

* ---- controls -----------------------------------------------------------------
vsign  sign   0 {vcc}
vsignb sign_b 0 0
vb0    b0 0 {vdd}
vb1    b1 0 {vdd}
vb2    b2 0 {vdd}
vb3    b3 0 {vdd}
vt3    t3 0 {vcc}

* ---- clock I/Ib at CK level ---------------------------------------------------
* 5 GHz after duty correction, 25 ps edges, rising crossing of I at 200 ps.
vcki_p cki_p 0 pulse({vcc-1.15} {vcc-0.9} 187.5p 25p 25p 75p 200p)
vcki_n cki_n 0 pulse({vcc-0.9} {vcc-1.15} 187.5p 25p 25p 75p 200p)

* ---- latch stand-ins, E(0) and O(0) -------------------------------------------
* Each copy crosses 20 ps after its latch clock edge, with 20 ps ramps.
ve0_p  se0_p 0 pwl(0 {vcc}
+ 560p {vcc}  580p {vcc-0.3}  960p {vcc-0.3}  980p {vcc}
+ 1360p {vcc}  1380p {vcc-0.3}  1560p {vcc-0.3}  1580p {vcc}
+ 2160p {vcc}  2180p {vcc-0.3}  2560p {vcc-0.3}  2580p {vcc}
+ 2960p {vcc}  2980p {vcc-0.3}  3160p {vcc-0.3}  3180p {vcc}
+ 3760p {vcc}  3780p {vcc-0.3}  4160p {vcc-0.3}  4180p {vcc}
+ 4560p {vcc}  4580p {vcc-0.3}  4760p {vcc-0.3}  4780p {vcc})
ve0_n  se0_n 0 pwl(0 {vcc-0.3}
+ 560p {vcc-0.3}  580p {vcc}  960p {vcc}  980p {vcc-0.3}
+ 1360p {vcc-0.3}  1380p {vcc}  1560p {vcc}  1580p {vcc-0.3}
+ 2160p {vcc-0.3}  2180p {vcc}  2560p {vcc}  2580p {vcc-0.3}
+ 2960p {vcc-0.3}  2980p {vcc}  3160p {vcc}  3180p {vcc-0.3}
+ 3760p {vcc-0.3}  3780p {vcc}  4160p {vcc}  4180p {vcc-0.3}
+ 4560p {vcc-0.3}  4580p {vcc}  4760p {vcc}  4780p {vcc-0.3})
vo0_p  so0_p 0 pwl(0 {vcc-0.3}
+ 260p {vcc-0.3}  280p {vcc}  660p {vcc}  680p {vcc-0.3}
+ 1460p {vcc-0.3}  1480p {vcc}  1660p {vcc}  1680p {vcc-0.3}
+ 1860p {vcc-0.3}  1880p {vcc}  2260p {vcc}  2280p {vcc-0.3}
+ 3060p {vcc-0.3}  3080p {vcc}  3260p {vcc}  3280p {vcc-0.3}
+ 3460p {vcc-0.3}  3480p {vcc}  3860p {vcc}  3880p {vcc-0.3}
+ 4660p {vcc-0.3}  4680p {vcc}  4860p {vcc}  4880p {vcc-0.3})
vo0_n  so0_n 0 pwl(0 {vcc}
+ 260p {vcc}  280p {vcc-0.3}  660p {vcc-0.3}  680p {vcc}
+ 1460p {vcc}  1480p {vcc-0.3}  1660p {vcc-0.3}  1680p {vcc}
+ 1860p {vcc}  1880p {vcc-0.3}  2260p {vcc-0.3}  2280p {vcc}
+ 3060p {vcc}  3080p {vcc-0.3}  3260p {vcc-0.3}  3280p {vcc}
+ 3460p {vcc}  3480p {vcc-0.3}  3860p {vcc-0.3}  3880p {vcc}
+ 4660p {vcc}  4680p {vcc-0.3}  4860p {vcc-0.3}  4880p {vcc})

* ==============================================================================
* Copy a: keep-alive at 4 %, copy b: keep-alive at 0.2 %
* ==============================================================================

ria_ep  se0_p ea_dp 100
ria_en  se0_n ea_dn 100
ria_op  so0_p oa_dp 100
ria_on  so0_n oa_dn 100
rca_p   cki_p cka_p 50
rca_n   cki_n cka_n 50
xpa_e   ea_dp ea_dn ea_p ea_n sign sign_b vbn vcc vss tap_predriver units=60
xpa_o   oa_dp oa_dn oa_p oa_n sign sign_b vbn vcc vss tap_predriver units=60
xwa1    ea_p vss cparasitic c=5f
xwa2    ea_n vss cparasitic c=5f
xwa3    oa_p vss cparasitic c=5f
xwa4    oa_n vss cparasitic c=5f
xwa5    cka_p vss cparasitic c=20f
xwa6    cka_n vss cparasitic c=20f
xwa7    taila vss cparasitic c=2f
xca     ea_p ea_n oa_p oa_n cka_p cka_n pada_p pada_n taila vbn vcc vss tap_cell nx=10 alive=0.04
xda     taila b0 b1 b2 b3 vbn vdd vss tap_dac fs=100
xta     pada_p pada_n 0 0 0 t3 vcc vss termination
xpada_p pada_p vcc vss pad
xpada_n pada_n vcc vss pad
xwa8    pada_p vss cparasitic c=30f
xwa9    pada_n vss cparasitic c=30f
rfara   pada_p pada_n 100

rib_ep  se0_p eb_dp 100
rib_en  se0_n eb_dn 100
rib_op  so0_p ob_dp 100
rib_on  so0_n ob_dn 100
rcb_p   cki_p ckb_p 50
rcb_n   cki_n ckb_n 50
xpb_e   eb_dp eb_dn eb_p eb_n sign sign_b vbn vcc vss tap_predriver units=60
xpb_o   ob_dp ob_dn ob_p ob_n sign sign_b vbn vcc vss tap_predriver units=60
xwb1    eb_p vss cparasitic c=5f
xwb2    eb_n vss cparasitic c=5f
xwb3    ob_p vss cparasitic c=5f
xwb4    ob_n vss cparasitic c=5f
xwb5    ckb_p vss cparasitic c=20f
xwb6    ckb_n vss cparasitic c=20f
xwb7    tailb vss cparasitic c=2f
xcb     eb_p eb_n ob_p ob_n ckb_p ckb_n padb_p padb_n tailb vbn vcc vss tap_cell nx=10 alive=0.002
xdb     tailb b0 b1 b2 b3 vbn vdd vss tap_dac fs=100
xtb     padb_p padb_n 0 0 0 t3 vcc vss termination
xpadb_p padb_p vcc vss pad
xpadb_n padb_n vcc vss pad
xwb8    padb_p vss cparasitic c=30f
xwb9    padb_n vss cparasitic c=30f
rfarb   padb_p padb_n 100

.control
set num_threads=1
let codes = vector(2)
let codes[0] = 15
let codes[1] = 1
let ic = 0
while ic < 2
  let code = codes[ic]
  if code = 1
    alter vb1 dc = 0
    alter vb2 dc = 0
    alter vb3 dc = 0
  end
  tran 0.5p 3.5n 0 0.5p
  let vda = v(pada_p) - v(pada_n)
  let vdb = v(padb_p) - v(padb_n)
  let vcka = v(cka_p) - v(cka_n)
  let vckb = v(ckb_p) - v(ckb_n)

* ---- mean delay from clock crossing to output crossing, eight edges ---------------
  let suma = 0
  let sumb = 0
  let k = 1
  while k <= 8
    meas tran txa when vda=0 cross=$&k from=1.8n
    let tf = txa - 90p
    meas tran tca when vcka=0 cross=1 from=$&tf
    let suma = suma + txa - tca
    meas tran txb when vdb=0 cross=$&k from=1.8n
    let tf = txb - 90p
    meas tran tcb when vckb=0 cross=1 from=$&tf
    let sumb = sumb + txb - tcb
    let k = k + 1
  end
  let da = suma / 8 * 1e12
  let db = sumb / 8 * 1e12
  meas tran swa pp vda from=1.8n to=3.4n
  meas tran swb pp vdb from=1.8n to=3.4n
  if code = 15
    echo "main_delay_ps_code15 = $&da"
    echo "main_delay_ps_code15_nokeep = $&db"
    echo "main_peak_vppd_code15 = $&swa"
  else
    echo "main_delay_ps_code1 = $&da"
    echo "main_delay_ps_code1_nokeep = $&db"
    echo "main_peak_vppd_code1 = $&swa"
  end
  let ic = ic + 1
end
.endc

.end
