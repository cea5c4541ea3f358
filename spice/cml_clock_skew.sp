* ==============================================================================
* cml_clock_skew.sp : RC ladder skewing the flip-flop and CMOS clocks
* ==============================================================================

* The slaves take the middle of the ladder and the masters the far end. A
* slave then opens after the half-period latch behind it has closed, and a
* master opens after its slave has closed. Without the skew both handovers
* were held only by the clock-to-output time of the latch ahead, about 13 ps.
* The CMOS clock converter is driven through followers from a tap ahead of
* the slaves, which sets the launch against the capture. Its coupling
* capacitors on the ladder itself delayed the launch by about 60 ps more at
* cold than at fast.
* rppd is about 257 ohm a square with 70 ohm um of heads, so the short slave
* section is 2 um wide and the others 1 um.
.subckt cml_clock_skew ck_p ck_n slave_p slave_n launch_p launch_n master_p master_n
+ vbn vcc vss rl=375 rs=125 rm=650

* ---- to the launch tap -----------------------------------------------------------
XRlp   ck_p     tap_p    vss  rppd  w=1u  l={(rl-70)/257*1u}  $ tap about 35 ps after ck at typical
XRln   ck_n     tap_n    vss  rppd  w=1u  l={(rl-70)/257*1u}  $ as XRlp

* ---- to the slaves ---------------------------------------------------------------
XRsp   tap_p    slave_p  vss  rppd  w=2u  l={(rs-35)/128.5*1u} $ slave clock about 50 ps after ck at typical
XRsn   tap_n    slave_n  vss  rppd  w=2u  l={(rs-35)/128.5*1u} $ as XRsp

* ---- to the masters --------------------------------------------------------------
XRmp   slave_p  master_p vss  rppd  w=1u  l={(rm-70)/257*1u}  $ master clock about 50 ps after the slaves
XRmn   slave_n  master_n vss  rppd  w=1u  l={(rm-70)/257*1u}  $ as XRmp

* ---- followers to the CMOS clock converter ---------------------------------------
* The collector resistors hold Vce near 1.2 V, because the outputs sit two
* Vbe under vcc.
XRcp   vcc      col_p    vss  rppd  w=1u  l=9.5u              $ about 2.5 kohm, 0.75 V at 0.3 mA
XRcn   vcc      col_n    vss  rppd  w=1u  l=9.5u              $ as XRcp
XQfp   col_p    tap_p    launch_p  vss  npn13G2  Nx=1          $ one Vbe under the tap
XQfn   col_n    tap_n    launch_n  vss  npn13G2  Nx=1          $ as XQfp
XMfp   launch_p vbn      vss  vss  sg13_lv_nmos  w=10u l=0.5u ng=2 m=3
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                         $ 0.3 mA, falling slew into the coupling capacitors
XMfn   launch_n vbn      vss  vss  sg13_lv_nmos  w=10u l=0.5u ng=2 m=3
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                         $ as XMfp

.ends cml_clock_skew
