* ==============================================================================
* comparator.sp : clocked hv comparator with input swap
* ==============================================================================

* The output is high when inp is above inn with swap low, and when inn is
* above inp with swap high. The strobe clk is at vcc levels, and the decision
* is held on out at vdd levels from the clk rising edge to the next one.
*
* The input range is 1.2 V (filtered clocks at the cold corner) to vcc - 0.25 V
* (replica), so the inputs take an nmos pair and the swap switches are pmos.
* Offset is set by the preamp pair, because its gain of about 12 divides the
* latch's own offset.

.subckt comparator inp inn swap swap_b clk out vbn vdd vcc vss

* ==============================================================================
* Input swap
* ==============================================================================

xms1   a    swap   inp  vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ straight, gates only behind it
xms2   b    swap   inn  vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmx1   b    swap_b inp  vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ crossed
xmx2   a    swap_b inn  vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ==============================================================================
* Preamp, 0.1 mA with its bias
* ==============================================================================

xrla   vcc  pre_n  vss rppd w=1u l=76u                     $ 20 kohm, gain about 12, output 0.8 V under vcc
xrlb   vcc  pre_p  vss rppd w=1u l=76u                     $ as xrla
xmpa   pre_n a   tail vss sg13_hv_nmos w=80u l=1u ng=8
+      as=13.6p ad=13.6p ps=94.7u pd=94.7u                 $ 80 um2, 1.1 mV sigma for the pair
xmpb   pre_p b   tail vss sg13_hv_nmos w=80u l=1u ng=8
+      as=13.6p ad=13.6p ps=94.7u pd=94.7u                 $ as xmpa

* The tail is hv with no cascode, because at the cold corner the filtered
* clocks leave only about 0.4 V under the pair, and at the replica's level the
* tail reaches 1.5 V. Its gate comes from an hv diode fed from vcc by rppd, so
* the tail moves about 25 % over the corners, which only scales the gain.
xrbd   vcc  bd   vss  rppd w=0.5u l=152u                   $ 80 kohm, 20 uA
xmbd   bd   bd   vss  vss sg13_hv_nmos w=4u l=1u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u                 $ hv diode
xmtl   tail bd   vss  vss sg13_hv_nmos w=4u l=1u ng=1 m=4
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u                 $ 80 uA tail

* ==============================================================================
* Latch, reset while clk is low
* ==============================================================================

xml0   ls   clk   vss  vss sg13_hv_nmos w=4u l=0.45u ng=2 as=0.9p ad=0.9p ps=5.4u pd=5.4u
xml1   dn   pre_p ls   vss sg13_hv_nmos w=8u l=1u    ng=4 as=1.4p ad=1.4p ps=10.4u pd=10.4u  $ 8 um2, its offset over the preamp gain
xml2   dp   pre_n ls   vss sg13_hv_nmos w=8u l=1u    ng=4 as=1.4p ad=1.4p ps=10.4u pd=10.4u
xml3   on   op    dn   vss sg13_hv_nmos w=3u l=0.6u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 1.8 um2 to cut the latch offset
xml4   op   on    dp   vss sg13_hv_nmos w=3u l=0.6u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xml5   on   op    vcc  vcc sg13_hv_pmos w=3u l=0.6u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xml6   op   on    vcc  vcc sg13_hv_pmos w=3u l=0.6u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr1   on   clk   vcc  vcc sg13_hv_pmos w=2u l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ resets in under 0.5 ns, or the last decision biases the next
xmr2   op   clk   vcc  vcc sg13_hv_pmos w=2u l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr3   dn   clk   vcc  vcc sg13_hv_pmos w=2u l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr4   dp   clk   vcc  vcc sg13_hv_pmos w=2u l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ==============================================================================
* Down to vdd, and hold
* ==============================================================================

* hv inverters on vdd take the vcc-level latch nodes, so no lv gate sees vcc.
xmsn   set  on    vss  vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsp   set  on    vdd  vdd sg13_hv_pmos w=3u l=0.4u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ wide, only vdd of drive
xmrn   rst  op    vss  vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrp   rst  op    vdd  vdd sg13_hv_pmos w=3u l=0.4u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ---- NOR latch on vdd -------------------------------------------------------------
xmqp1  qa   rst   vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmqp2  q    qb    qa   vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmqn1  q    rst   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmqn2  q    qb    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbp1  qba  set   vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbp2  qb   q     qba  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbn1  qb   set   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbn2  qb   q     vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- output buffer ------------------------------------------------------------------
xmop   out  qb    vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmon   out  qb    vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
