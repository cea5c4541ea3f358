* ==============================================================================
* tap_predriver.sp : sign select and level shift into a tap column
* ==============================================================================

* units is the whole current in 100 uA (10, 10, 40, 20, 10 for the five taps).
* Output high is vcc - 0.35 V and low vcc - 0.59 V, and sign high passes the
* data straight.
*
* A cascode sits between the selector and the loads. Without it the selector
* emitters sit two Vbe below vcc against collectors 0.35 V below it, which
* gave a Vce of 1.52 V at the cold corner against BVCEO = 1.4 V.

.subckt tap_predriver d_p d_n y_p y_n sign sign_b vbn vcc vss units=10

* ---- input followers ----------------------------------------------------------
* The followers drop the CML input by one Vbe. Their loads are rppd, because
* the emitters sit above what an sg13_lv drain may take, and each takes a
* tenth of the current.
xqfp   vcc d_p a_p vss npn13G2 Nx=1                         $ 0.1 to 0.4 mA
xqfn   vcc d_n a_n vss npn13G2 Nx=1                         $ as xqfp
xrfp   a_p vss vss rppd w={units*0.05u} l=29u               $ 15 kohm at units 10, 0.1 mA at vcc - 1 V
xrfn   a_n vss vss rppd w={units*0.05u} l=29u               $ as xrfp

* ---- sign selector ------------------------------------------------------------
xqs1   c_n a_p tail_s vss npn13G2 Nx={units/10}             $ 0.7 mA per Nx with its tail on
xqs2   c_p a_n tail_s vss npn13G2 Nx={units/10}             $ as xqs1
xqx1   c_p a_p tail_x vss npn13G2 Nx={units/10}             $ crossed pair, same size
xqx2   c_n a_n tail_x vss npn13G2 Nx={units/10}             $ crossed pair, same size

* ---- cascode ------------------------------------------------------------------
* Bases 0.2 V below vcc put the selector collectors one Vbe lower, so the
* selector Vce is about Vbe - 0.2 V, and both the selector and the cascode
* keep their Vbc at 0.4 V or less.
xqcp   y_p cb c_p vss npn13G2 Nx={units/10}                 $ 0.7 mA per Nx
xqcn   y_n cb c_n vss npn13G2 Nx={units/10}                 $ as xqcp

* ---- loads --------------------------------------------------------------------
* The shared resistor drops vcc by 0.35 V at every sign, tapped at 0.2 V for
* the cascode bases, and each load gives the 0.24 V swing. The tap data pairs
* run at 2 mA per emitter, and their emitter resistance takes about 40 mV of
* the swing at the wcs corners, so 0.2 V left 3 % of the tap on the wrong pad.
xrcm1  vcc cb  vss rppd w={units*0.2u} l=1.91u              $ 282 ohm at units 10, 0.2 V at 0.71 mA
xrcm2  cb  top vss rppd w={units*0.2u} l=1.36u              $ 211 ohm at units 10, the other 0.15 V
xrlp   top y_p vss rppd w={units*0.2u} l=2.36u              $ 348 ohm at units 10, 0.24 V at 0.69 mA
xrln   top y_n vss rppd w={units*0.2u} l=2.36u              $ as xrlp

* ---- tail ---------------------------------------------------------------------
* One mirror feeds whichever pair the sign selects through an sg13_hv switch.
* The selector emitters sit two Vbe below vcc (0.4 to 1.1 V), so the sg13_lv
* mirror stays under 1.32 V. The mirror keeps the 5u fingers of the vbn
* reference, because the kit's lv model gives wider fingers up to half as
* much current again.
xmws   tail_s sign   mid vss sg13_hv_nmos w={units*4.5u} l=0.45u ng={units/2} ad={units*0.765p} as={units*1.53p} pd={units*5.01u} ps={units*10.02u}  $ about 50 mV drop at the tail current
xmwx   tail_x sign_b mid vss sg13_hv_nmos w={units*4.5u} l=0.45u ng={units/2} ad={units*0.765p} as={units*1.53p} pd={units*5.01u} ps={units*10.02u}  $ as xmws
xmt    mid    vbn    vss vss sg13_lv_nmos w={units*6u} l=0.5u  ng={units*1.2} ad={units*1.02p} as={units*2.04p} pd={units*6.41u} ps={units*12.82u}  $ 60 uA a unit by ratio in 5u fingers, 69 uA as the drain sits 0.3 V above the reference

* ---- tail bleeds --------------------------------------------------------------
* A small bleed on each tail holds the deselected pair at a defined point
* rather than floating. It steers about 2 % of the tail by the data with the
* other sign, which costs 4 % of the swing and puts nothing on the pads.
xrbs   tail_s vss vss rppd w={units*0.05u} l=110u           $ 56 kohm at units 10, about 15 uA
xrbx   tail_x vss vss rppd w={units*0.05u} l=110u           $ as xrbs

.ends tap_predriver
