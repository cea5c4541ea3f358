* ==============================================================================
* clock_buffer.sp : 5 GHz clock buffer with duty-cycle DAC
* ==============================================================================

.subckt clock_buffer in_p in_n out_p out_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5
+ dcc0_b dcc1_b dcc2_b dcc3_b dcc4_b dcc5_b vbn vcc vss

* ---- cascode bias ------------------------------------------------------------
* Every source below sits under an sg13_hv cascode on vbc, because the nodes
* above it reach 1.4 to 1.8 V. The stack makes vbc one lv and one hv Vgs above
* ground, so each lv drain settles near 0.45 V.
XRc    vcc  vbc  vss  rppd  w=0.5u l=23u                $ about 12 kohm, 100 uA at 1.3 V across
XMhc   vbc  vbc  nbc  vss   sg13_hv_nmos  w=10u l=0.5u ng=2
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ same density as every hv cascode
XMlc   nbc  nbc  vss  vss   sg13_lv_nmos  w=10u l=0.5u ng=2
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ copy of the vbn reference device

* ---- input stage with duty offset --------------------------------------------
* The stage is slowed on purpose (R1 C1 near 15 ps) so that the DAC offset
* moves both crossings by up to about 15 ps without clipping.
XR1p   vcc  s1_p vss  rppd  w=1.5u l=1.46u              $ 300 ohm, 0.6 Vppd at 1 mA
XR1n   vcc  s1_n vss  rppd  w=1.5u l=1.46u              $ as XR1p
XC1p   s1_p vcc       cap_cmim  w=5.8u l=5.8u           $ 50 fF edge shaping
XC1n   s1_n vcc       cap_cmim  w=5.8u l=5.8u           $ as XC1p
XQi1   s1_n in_p e1   vss   npn13G2  Nx=1               $ 1 mA, input capacitance kept small for the 50 ohm source
XQi2   s1_p in_n e1   vss   npn13G2  Nx=1               $ as XQi1
XMcs1  e1   vbc  t1   vss   sg13_hv_nmos  w=10u l=0.5u ng=2 m=10
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ cascode of the 1 mA tail
XMt1   t1   vbn  vss  vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m=10
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ 1 mA from vbn

* ---- duty DAC ----------------------------------------------------------------
* Each bit steers its binary weight to s1_n when set and to s1_p when clear.
* The 39 fixed units on s1_n add about 6.5 % of duty, so the bench's 45 %
* clock is corrected near code 32 and the stage is balanced at code 12.
XMdac0 dd0  vbn    vss  vss   sg13_lv_nmos  w=0.6u l=0.5u  ng=1 m=1
+      as=0.2p ad=0.2p ps=1.28u pd=1.28u                $ weight 1 of the 6 uA unit
XMcas0 dc0  vbc    dd0  vss   sg13_hv_nmos  w=0.6u l=0.5u  ng=1 m=1
+      as=0.2p ad=0.2p ps=1.28u pd=1.28u                $ keeps the lv source drain under 1 V
XMset0 s1_n dcc0   dc0  vss   sg13_hv_nmos  w=1u   l=0.45u ng=1 m=1
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ gate at vcc when set, on vss when clear
XMclr0 s1_p dcc0_b dc0  vss   sg13_hv_nmos  w=1u   l=0.45u ng=1 m=1
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ as XMset0, other side

XMdac1 dd1  vbn    vss  vss   sg13_lv_nmos  w=0.6u l=0.5u  ng=1 m=2
+      as=0.2p ad=0.2p ps=1.28u pd=1.28u                $ weight 2 of the 6 uA unit
XMcas1 dc1  vbc    dd1  vss   sg13_hv_nmos  w=0.6u l=0.5u  ng=1 m=2
+      as=0.2p ad=0.2p ps=1.28u pd=1.28u                $ keeps the lv source drain under 1 V
XMset1 s1_n dcc1   dc1  vss   sg13_hv_nmos  w=1u   l=0.45u ng=1 m=2
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ gate at vcc when set, on vss when clear
XMclr1 s1_p dcc1_b dc1  vss   sg13_hv_nmos  w=1u   l=0.45u ng=1 m=2
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ as XMset1, other side

XMdac2 dd2  vbn    vss  vss   sg13_lv_nmos  w=0.6u l=0.5u  ng=1 m=4
+      as=0.2p ad=0.2p ps=1.28u pd=1.28u                $ weight 4 of the 6 uA unit
XMcas2 dc2  vbc    dd2  vss   sg13_hv_nmos  w=0.6u l=0.5u  ng=1 m=4
+      as=0.2p ad=0.2p ps=1.28u pd=1.28u                $ keeps the lv source drain under 1 V
XMset2 s1_n dcc2   dc2  vss   sg13_hv_nmos  w=1u   l=0.45u ng=1 m=4
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ gate at vcc when set, on vss when clear
XMclr2 s1_p dcc2_b dc2  vss   sg13_hv_nmos  w=1u   l=0.45u ng=1 m=4
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ as XMset2, other side

XMdac3 dd3  vbn    vss  vss   sg13_lv_nmos  w=0.6u l=0.5u  ng=1 m=8
+      as=0.2p ad=0.2p ps=1.28u pd=1.28u                $ weight 8 of the 6 uA unit
XMcas3 dc3  vbc    dd3  vss   sg13_hv_nmos  w=0.6u l=0.5u  ng=1 m=8
+      as=0.2p ad=0.2p ps=1.28u pd=1.28u                $ keeps the lv source drain under 1 V
XMset3 s1_n dcc3   dc3  vss   sg13_hv_nmos  w=1u   l=0.45u ng=1 m=8
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ gate at vcc when set, on vss when clear
XMclr3 s1_p dcc3_b dc3  vss   sg13_hv_nmos  w=1u   l=0.45u ng=1 m=8
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ as XMset3, other side

XMdac4 dd4  vbn    vss  vss   sg13_lv_nmos  w=0.6u l=0.5u  ng=1 m=16
+      as=0.2p ad=0.2p ps=1.28u pd=1.28u                $ weight 16 of the 6 uA unit
XMcas4 dc4  vbc    dd4  vss   sg13_hv_nmos  w=0.6u l=0.5u  ng=1 m=16
+      as=0.2p ad=0.2p ps=1.28u pd=1.28u                $ keeps the lv source drain under 1 V
XMset4 s1_n dcc4   dc4  vss   sg13_hv_nmos  w=1u   l=0.45u ng=1 m=16
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ gate at vcc when set, on vss when clear
XMclr4 s1_p dcc4_b dc4  vss   sg13_hv_nmos  w=1u   l=0.45u ng=1 m=16
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ as XMset4, other side

XMdac5 dd5  vbn    vss  vss   sg13_lv_nmos  w=0.6u l=0.5u  ng=1 m=32
+      as=0.2p ad=0.2p ps=1.28u pd=1.28u                $ weight 32 of the 6 uA unit
XMcas5 dc5  vbc    dd5  vss   sg13_hv_nmos  w=0.6u l=0.5u  ng=1 m=32
+      as=0.2p ad=0.2p ps=1.28u pd=1.28u                $ keeps the lv source drain under 1 V
XMset5 s1_n dcc5   dc5  vss   sg13_hv_nmos  w=1u   l=0.45u ng=1 m=32
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ gate at vcc when set, on vss when clear
XMclr5 s1_p dcc5_b dc5  vss   sg13_hv_nmos  w=1u   l=0.45u ng=1 m=32
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ as XMset5, other side

XMdacf ddf  vbn    vss  vss   sg13_lv_nmos  w=0.6u l=0.5u  ng=1 m=39
+      as=0.2p ad=0.2p ps=1.28u pd=1.28u                $ 39 fixed units, 20 codes of offset
XMcasf s1_n vbc    ddf  vss   sg13_hv_nmos  w=0.6u l=0.5u  ng=1 m=39
+      as=0.2p ad=0.2p ps=1.28u pd=1.28u                $ as XMcas0

* ---- limiting stage ----------------------------------------------------------
XRcm   vcc  top2 vss  rppd  w=10u l=2.05u               $ 60 ohm, lowers CK high by 120 mV for the tap clock pair
XR2p   top2 s2_p vss  rppd  w=4.5u l=1.46u              $ 100 ohm, 0.2 V at 2 mA
XR2n   top2 s2_n vss  rppd  w=4.5u l=1.46u              $ as XR2p
XQl1   s2_n s1_p e2   vss   npn13G2  Nx=2               $ 1 mA per Nx
XQl2   s2_p s1_n e2   vss   npn13G2  Nx=2               $ as XQl1
XMcs2  e2   vbc  t2   vss   sg13_hv_nmos  w=10u l=0.5u ng=2 m=20
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ cascode of the 2 mA tail
XMt2   t2   vbn  vss  vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m=20
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ 2 mA from vbn

* ---- output followers --------------------------------------------------------
XQop   vcc  s2_p out_p vss  npn13G2  Nx=3               $ 1 mA per Nx, sets CK high one Vbe down
XQon   vcc  s2_n out_n vss  npn13G2  Nx=3               $ as XQop
XMcop  out_p vbc tp   vss   sg13_hv_nmos  w=10u l=0.5u ng=2 m=30
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ cascode of the sink
XMcon  out_n vbc tn   vss   sg13_hv_nmos  w=10u l=0.5u ng=2 m=30
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ as XMcop
XMtop  tp   vbn  vss  vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m=30
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ 3 mA sink pulls the clock loads down
XMton  tn   vbn  vss  vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m=30
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ as XMtop

.ends clock_buffer
