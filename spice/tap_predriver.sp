* ==============================================================================
* tap_predriver.sp : sign select and level shift into a tap column
* ==============================================================================

* units is the tail current in 100 uA (10, 10, 60, 30, 10). Output high is
* vcc - 0.35 V and low vcc - 0.55 V, and sign high passes the data straight.

.subckt tap_predriver d_p d_n y_p y_n sign sign_b vbn vcc vss units=10

* ---- input followers ----------------------------------------------------------
* The followers drop the CML input by one Vbe, so the selector collectors can
* sit 0.35 to 0.55 V below vcc without saturating. Their loads are rppd
* because the emitters sit above what an sg13_lv drain may take.
xqfp   vcc d_p a_p vss npn13G2 Nx=1                         $ a quarter of the tail current, well under 1 mA
xqfn   vcc d_n a_n vss npn13G2 Nx=1                         $ a quarter of the tail current
xrfp   a_p vss vss rppd w={units*0.1u} l=25.1u              $ 6.6 kohm at units 10, a quarter of the tail at vcc - Vbe
xrfn   a_n vss vss rppd w={units*0.1u} l=25.1u              $ same as xrfp

* ---- sign selector ------------------------------------------------------------
xqs1   y_n a_p tail_s vss npn13G2 Nx={units/10}             $ 1 mA per Nx with the tail on
xqs2   y_p a_n tail_s vss npn13G2 Nx={units/10}             $ 1 mA per Nx
xqx1   y_p a_p tail_x vss npn13G2 Nx={units/10}             $ crossed pair, same size
xqx2   y_n a_n tail_x vss npn13G2 Nx={units/10}             $ crossed pair, same size

* ---- loads --------------------------------------------------------------------
* The shared resistor drops vcc by 0.35 V at every sign, and each load gives
* the 0.2 V swing.
xrcm   vcc top vss rppd w={units*0.2u} l=2.42u              $ 350 ohm at units 10, 0.35 V shift
xrlp   top y_p vss rppd w={units*0.2u} l=1.27u              $ 200 ohm at units 10, 0.2 V swing
xrln   top y_n vss rppd w={units*0.2u} l=1.27u              $ same as xrlp

* ---- tails --------------------------------------------------------------------
* The sg13_hv switch sits above the mirror. The selector emitters are two Vbe
* below vcc (0.35 to 1.1 V), so the sg13_lv mirror stays under 1.32 V. The
* mirror keeps the 5u fingers of the vbn reference, because the kit's lv
* model gives wider fingers up to half as much current again.
xmws   tail_s sign   mid_s vss sg13_hv_nmos w={units*6u}  l=0.45u ng={units} ad={units*1.02p} as={units*2.04p} pd={units*6.68u} ps={units*13.36u}  $ about 50 mV drop at the tail current
xmwx   tail_x sign_b mid_x vss sg13_hv_nmos w={units*6u}  l=0.45u ng={units} ad={units*1.02p} as={units*2.04p} pd={units*6.68u} ps={units*13.36u}  $ about 50 mV drop
xmts   mid_s  vbn    vss   vss sg13_lv_nmos w={units*10u} l=0.5u  ng={units*2} ad={units*1.7p} as={units*3.4p} pd={units*10.68u} ps={units*21.36u}  $ 10u per 100 uA in 5u fingers, as the reference
xmtx   mid_x  vbn    vss   vss sg13_lv_nmos w={units*10u} l=0.5u  ng={units*2} ad={units*1.7p} as={units*3.4p} pd={units*10.68u} ps={units*21.36u}  $ as xmts

.ends tap_predriver
