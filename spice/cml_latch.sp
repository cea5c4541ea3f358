* ==============================================================================
* cml_latch.sp : HBT CML latch, clocked pair on an NMOS tail
* ==============================================================================

* nx overrides the device size where the tail is under one Nx at 1.5 mA, as
* in the 0.5 mA flip-flops and 8:4 (nx=1).
.subckt cml_latch d_p d_n ck_p ck_n q_p q_n vbn vcc vss units=30 nx=0

* ---- loads -------------------------------------------------------------------
* Width follows the tail so that R = 3000 / units ohm and the swing stays 0.3 V.
XRp    vcc  q_p  vss  rppd  w={units*0.15u}  l=1.46u    $ 0.3 V over the tail current, heads included
XRn    vcc  q_n  vss  rppd  w={units*0.15u}  l=1.46u    $ as XRp

* ---- track pair --------------------------------------------------------------
XQd1   q_n  d_p  trk  vss   npn13G2  Nx={nx > 0 ? nx : units/15}  $ 1.5 mA per Nx, near peak fT, unless nx is given
XQd2   q_p  d_n  trk  vss   npn13G2  Nx={nx > 0 ? nx : units/15}  $ as XQd1

* ---- hold pair ---------------------------------------------------------------
XQh1   q_n  q_p  hld  vss   npn13G2  Nx={nx > 0 ? nx : units/15}  $ same density as the track pair
XQh2   q_p  q_n  hld  vss   npn13G2  Nx={nx > 0 ? nx : units/15}  $ as XQh1

* ---- clock pair --------------------------------------------------------------
XQc1   trk  ck_p tail vss   npn13G2  Nx={nx > 0 ? nx : units/15}  $ carries the whole tail on each phase
XQc2   hld  ck_n tail vss   npn13G2  Nx={nx > 0 ? nx : units/15}  $ as XQc1

* ---- tail --------------------------------------------------------------------
XMt    tail vbn  vss  vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m={units}
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ 100 uA per unit, mirror of the vbn reference

.ends cml_latch
