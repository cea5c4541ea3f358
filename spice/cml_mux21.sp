* ==============================================================================
* cml_mux21.sp : HBT CML 2:1 selector, select pair on an NMOS tail
* ==============================================================================

* nx overrides the device size where the tail is under one Nx at 1.5 mA, as
* in the 0.5 mA flip-flops and 8:4 (nx=1).
.subckt cml_mux21 a_p a_n b_p b_n s_p s_n y_p y_n vbn vcc vss units=30 nx=0

* ---- loads -------------------------------------------------------------------
XRp    vcc  y_p  vss  rppd  w={units*0.15u}  l=1.46u    $ 0.3 V over the tail current, heads included
XRn    vcc  y_n  vss  rppd  w={units*0.15u}  l=1.46u    $ as XRp

* ---- data pairs --------------------------------------------------------------
XQa1   y_n  a_p  ea   vss   npn13G2  Nx={nx > 0 ? nx : units/15}  $ 1.5 mA per Nx, near peak fT, unless nx is given
XQa2   y_p  a_n  ea   vss   npn13G2  Nx={nx > 0 ? nx : units/15}  $ as XQa1
XQb1   y_n  b_p  eb   vss   npn13G2  Nx={nx > 0 ? nx : units/15}  $ as XQa1
XQb2   y_p  b_n  eb   vss   npn13G2  Nx={nx > 0 ? nx : units/15}  $ as XQa1

* ---- select pair -------------------------------------------------------------
XQs1   ea   s_p  tail vss   npn13G2  Nx={nx > 0 ? nx : units/15}  $ carries the whole tail on each phase
XQs2   eb   s_n  tail vss   npn13G2  Nx={nx > 0 ? nx : units/15}  $ as XQs1

* ---- tail --------------------------------------------------------------------
XMt    tail vbn  vss  vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m={units}
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ 100 uA per unit, mirror of the vbn reference

.ends cml_mux21
