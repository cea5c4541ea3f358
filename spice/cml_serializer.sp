* ==============================================================================
* cml_serializer.sp : retimers and 4:2 mux, four streams to E and O
* ==============================================================================

.subckt cml_serializer r0_p r0_n r1_p r1_n r2_p r2_n r3_p r3_n ce_p ce_n co_p co_n
+ e_p e_n o_p o_n vbn vcc vss

* ---- even retimers, capture on the falling edge of ce_p ----------------------
X0m    r0_p r0_n ce_p ce_n m0_p m0_n vbn vcc vss cml_latch units=15
X0s    m0_p m0_n ce_n ce_p a0_p a0_n vbn vcc vss cml_latch units=15
X1m    r1_p r1_n ce_p ce_n m1_p m1_n vbn vcc vss cml_latch units=15
X1s    m1_p m1_n ce_n ce_p f1_p f1_n vbn vcc vss cml_latch units=15
X1h    f1_p f1_n ce_p ce_n b1_p b1_n vbn vcc vss cml_latch units=15

* ---- odd retimers, capture on the falling edge of co_p -----------------------
X2m    r2_p r2_n co_p co_n m2_p m2_n vbn vcc vss cml_latch units=15
X2s    m2_p m2_n co_n co_p a2_p a2_n vbn vcc vss cml_latch units=15
X3m    r3_p r3_n co_p co_n m3_p m3_n vbn vcc vss cml_latch units=15
X3s    m3_p m3_n co_n co_p f3_p f3_n vbn vcc vss cml_latch units=15
X3h    f3_p f3_n co_p co_n b3_p b3_n vbn vcc vss cml_latch units=15

* ---- 4:2 ---------------------------------------------------------------------
* r0 and r2 are sent while their select is high, r1 and r3 half a period later.
Xe     a0_p a0_n b1_p b1_n ce_p ce_n e_p e_n vbn vcc vss cml_mux21 units=30
Xo     a2_p a2_n b3_p b3_n co_p co_n o_p o_n vbn vcc vss cml_mux21 units=30

* ---- wire estimates ----------------------------------------------------------
XWm0p  m0_p vss cparasitic c=10f
XWm0n  m0_n vss cparasitic c=10f
XWm1p  m1_p vss cparasitic c=10f
XWm1n  m1_n vss cparasitic c=10f
XWm2p  m2_p vss cparasitic c=10f
XWm2n  m2_n vss cparasitic c=10f
XWm3p  m3_p vss cparasitic c=10f
XWm3n  m3_n vss cparasitic c=10f
XWf1p  f1_p vss cparasitic c=10f
XWf1n  f1_n vss cparasitic c=10f
XWf3p  f3_p vss cparasitic c=10f
XWf3n  f3_n vss cparasitic c=10f
XWa0p  a0_p vss cparasitic c=20f
XWa0n  a0_n vss cparasitic c=20f
XWb1p  b1_p vss cparasitic c=20f
XWb1n  b1_n vss cparasitic c=20f
XWa2p  a2_p vss cparasitic c=20f
XWa2n  a2_n vss cparasitic c=20f
XWb3p  b3_p vss cparasitic c=20f
XWb3n  b3_n vss cparasitic c=20f
XWcep  ce_p vss cparasitic c=40f
XWcen  ce_n vss cparasitic c=40f
XWcop  co_p vss cparasitic c=40f
XWcon  co_n vss cparasitic c=40f
XWep   e_p  vss cparasitic c=30f
XWen   e_n  vss cparasitic c=30f
XWop   o_p  vss cparasitic c=30f
XWon   o_n  vss cparasitic c=30f

.ends cml_serializer
