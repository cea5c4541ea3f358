* ==============================================================================
* tap_pad_nodeset.sp : tap_pad_tb operating point start values, cold corner
* ==============================================================================

* Generated, do not edit. Written by benches/blocks/tap_nodeset.py with
*   signoff sim benches/blocks/tap_nodeset.toml tap_pad_nodeset --corner cold
*   cp build/signoff/tap_nodeset.sim.tap_pad_nodeset/spec/tap_pad_nodeset/cold/tap_pad_nodeset*.sp benches/blocks/
* State: codes 15, trim code 0, I and Q high, data high.
* Seeded from tap_pad_nodeset.sp. Delete the stored file first for a
* start from the next seed.
.nodeset v(cki_n)=2.075
.nodeset v(cki_p)=2.27493
.nodeset v(ckq_n)=2.075
.nodeset v(ckq_p)=2.27493
.nodeset v(dh0)=2.37498
.nodeset v(dh0_b)=3.59019e-12
.nodeset v(dh1)=3.59013e-12
.nodeset v(dh1_b)=2.37498
.nodeset v(dh2)=3.59013e-12
.nodeset v(dh2_b)=2.37498
.nodeset v(dh3)=3.59025e-12
.nodeset v(dh3_b)=2.37498
.nodeset v(dh4)=3.59017e-12
.nodeset v(dh4_b)=2.37498
.nodeset v(dh5)=2.37498
.nodeset v(dh5_b)=3.5902e-12
.nodeset v(xdut.xedge.e0_n)=2.07496
.nodeset v(xdut.xedge.e0_p)=2.37495
.nodeset v(xdut.em1_n)=2.07499
.nodeset v(xdut.em1_p)=2.37499
.nodeset v(xdut.em2_n)=2.07499
.nodeset v(xdut.em2_p)=2.37499
.nodeset v(xdut.ep1_n)=2.07498
.nodeset v(xdut.ep1_p)=2.37498
.nodeset v(xdut.ep2_n)=2.07499
.nodeset v(xdut.ep2_p)=2.37499
.nodeset v(iref)=0.506017
.nodeset v(ki_n)=1.10191
.nodeset v(ki_p)=1.30887
.nodeset v(kq_n)=1.10192
.nodeset v(kq_p)=1.30902
.nodeset v(neg0)=3.59023e-12
.nodeset v(negm1)=3.59016e-12
.nodeset v(negmh)=3.59024e-12
.nodeset v(negp1)=3.59024e-12
.nodeset v(negph)=3.59018e-12
.nodeset v(ntn)=1.92496
.nodeset v(ntp)=1.92496
.nodeset v(xdut.xedge.o0_n)=2.07496
.nodeset v(xdut.xedge.o0_p)=2.37495
.nodeset v(xdut.om1_n)=2.07499
.nodeset v(xdut.om1_p)=2.37499
.nodeset v(xdut.om2_n)=2.07499
.nodeset v(xdut.om2_p)=2.37499
.nodeset v(xdut.op1_n)=2.07498
.nodeset v(xdut.op1_p)=2.37498
.nodeset v(xdut.op2_n)=2.07499
.nodeset v(xdut.op2_p)=2.37499
.nodeset v(pad_n)=1.74484
.nodeset v(pad_p)=2.18007
.nodeset v(port_c)=1.96246
.nodeset v(port_n)=1.96246
.nodeset v(port_p)=1.96246
.nodeset v(pos0)=2.37498
.nodeset v(posm1)=2.37498
.nodeset v(posmh)=2.37498
.nodeset v(posp1)=2.37498
.nodeset v(posph)=2.37498
.nodeset v(trim0)=3.59021e-12
.nodeset v(trim0_b)=2.37499
.nodeset v(trim1)=3.59027e-12
.nodeset v(trim1_b)=2.37499
.nodeset v(trim2)=3.5903e-12
.nodeset v(trim2_b)=2.37499
.nodeset v(trim3)=3.59025e-12
.nodeset v(trim3_b)=2.37499
.nodeset v(vbn)=0.505987
.nodeset v(xbufi.dc0)=1.31768
.nodeset v(xbufi.dc1)=1.32807
.nodeset v(xbufi.dc2)=1.32808
.nodeset v(xbufi.dc3)=1.32808
.nodeset v(xbufi.dc4)=1.32808
.nodeset v(xbufi.dc5)=1.31771
.nodeset v(xbufi.dd0)=0.50472
.nodeset v(xbufi.dd1)=0.504974
.nodeset v(xbufi.dd2)=0.504977
.nodeset v(xbufi.dd3)=0.504978
.nodeset v(xbufi.dd4)=0.504979
.nodeset v(xbufi.dd5)=0.50473
.nodeset v(xbufi.ddf)=0.519152
.nodeset v(xbufi.e1)=1.33218
.nodeset v(xbufi.e2)=1.39478
.nodeset v(xbufi.nbc)=0.476533
.nodeset v(xbufi.s1_n)=1.97406
.nodeset v(xbufi.s1_p)=2.33719
.nodeset v(xbufi.s2_n)=2.03793
.nodeset v(xbufi.s2_p)=2.2473
.nodeset v(xbufi.t1)=0.43906
.nodeset v(xbufi.t2)=0.440237
.nodeset v(xbufi.tn)=0.434474
.nodeset v(xbufi.top2)=2.24778
.nodeset v(xbufi.tp)=0.438616
.nodeset v(xbufi.vbc)=1.50147
.nodeset v(xbufq.dc0)=1.31768
.nodeset v(xbufq.dc1)=1.32807
.nodeset v(xbufq.dc2)=1.32808
.nodeset v(xbufq.dc3)=1.32808
.nodeset v(xbufq.dc4)=1.32808
.nodeset v(xbufq.dc5)=1.31771
.nodeset v(xbufq.dd0)=0.50472
.nodeset v(xbufq.dd1)=0.504974
.nodeset v(xbufq.dd2)=0.504977
.nodeset v(xbufq.dd3)=0.504978
.nodeset v(xbufq.dd4)=0.504979
.nodeset v(xbufq.dd5)=0.50473
.nodeset v(xbufq.ddf)=0.519152
.nodeset v(xbufq.e1)=1.33218
.nodeset v(xbufq.e2)=1.39478
.nodeset v(xbufq.nbc)=0.476533
.nodeset v(xbufq.s1_n)=1.97406
.nodeset v(xbufq.s1_p)=2.33719
.nodeset v(xbufq.s2_n)=2.03793
.nodeset v(xbufq.s2_p)=2.2473
.nodeset v(xbufq.t1)=0.43906
.nodeset v(xbufq.t2)=0.440237
.nodeset v(xbufq.tn)=0.434474
.nodeset v(xbufq.top2)=2.24778
.nodeset v(xbufq.tp)=0.438619
.nodeset v(xbufq.vbc)=1.50147
.nodeset v(xdut.tail_0)=0.371683
.nodeset v(xdut.tail_m1)=0.370695
.nodeset v(xdut.tail_mh)=0.370843
.nodeset v(xdut.tail_p1)=0.370662
.nodeset v(xdut.tail_ph)=0.371466
.nodeset v(xdut.xedge.even)=1.04488
.nodeset v(xdut.xedge.ke)=0.0917588
.nodeset v(xdut.xedge.ko)=0.217939
.nodeset v(xdut.xedge.odd)=1.2195
.nodeset v(xdut.xc_m1.even)=1.23514
.nodeset v(xdut.xc_m1.ke)=0.28495
.nodeset v(xdut.xc_m1.ko)=0.169883
.nodeset v(xdut.xc_m1.odd)=1.0907
.nodeset v(xdut.xc_mh.even)=1.23515
.nodeset v(xdut.xc_mh.ke)=0.284955
.nodeset v(xdut.xc_mh.ko)=0.169882
.nodeset v(xdut.xc_mh.odd)=1.0907
.nodeset v(xdut.xc_p1.even)=1.21844
.nodeset v(xdut.xc_p1.ke)=0.269683
.nodeset v(xdut.xc_p1.ko)=0.129315
.nodeset v(xdut.xc_p1.odd)=1.0393
.nodeset v(xdut.xc_ph.even)=1.04072
.nodeset v(xdut.xc_ph.ke)=0.102847
.nodeset v(xdut.xc_ph.ko)=0.232881
.nodeset v(xdut.xc_ph.odd)=1.2154
.nodeset v(xdut.xd_0.b0n)=2.36067e-09
.nodeset v(xdut.xd_0.b1n)=2.36067e-09
.nodeset v(xdut.xd_0.b2n)=2.36067e-09
.nodeset v(xdut.xd_0.b3n)=2.36067e-09
.nodeset v(xdut.xd_0.bias)=0.423542
.nodeset v(xdut.xd_0.d0)=0.0900921
.nodeset v(xdut.xd_0.d1)=0.0900921
.nodeset v(xdut.xd_0.d2)=0.0900921
.nodeset v(xdut.xd_0.d3)=0.090092
.nodeset v(xdut.xd_0.g0)=0.725896
.nodeset v(xdut.xd_0.g1)=0.725896
.nodeset v(xdut.xd_0.g2)=0.725896
.nodeset v(xdut.xd_0.g3)=0.725896
.nodeset v(xdut.xd_0.ndio)=0.0925687
.nodeset v(xdut.xd_0.pref)=0.5191
.nodeset v(xdut.xd_0.vcas)=0.725904
.nodeset v(xdut.xd_m1.b0n)=2.36067e-09
.nodeset v(xdut.xd_m1.b1n)=2.36067e-09
.nodeset v(xdut.xd_m1.b2n)=2.36067e-09
.nodeset v(xdut.xd_m1.b3n)=2.36067e-09
.nodeset v(xdut.xd_m1.bias)=0.423542
.nodeset v(xdut.xd_m1.d0)=0.0900441
.nodeset v(xdut.xd_m1.d1)=0.0900441
.nodeset v(xdut.xd_m1.d2)=0.0900441
.nodeset v(xdut.xd_m1.d3)=0.0900441
.nodeset v(xdut.xd_m1.g0)=0.725897
.nodeset v(xdut.xd_m1.g1)=0.725897
.nodeset v(xdut.xd_m1.g2)=0.725897
.nodeset v(xdut.xd_m1.g3)=0.725897
.nodeset v(xdut.xd_m1.ndio)=0.0925691
.nodeset v(xdut.xd_m1.pref)=0.5191
.nodeset v(xdut.xd_m1.vcas)=0.725905
.nodeset v(xdut.xd_mh.b0n)=2.36067e-09
.nodeset v(xdut.xd_mh.b1n)=2.36067e-09
.nodeset v(xdut.xd_mh.b2n)=2.36067e-09
.nodeset v(xdut.xd_mh.b3n)=2.36067e-09
.nodeset v(xdut.xd_mh.bias)=0.423542
.nodeset v(xdut.xd_mh.d0)=0.0900513
.nodeset v(xdut.xd_mh.d1)=0.0900514
.nodeset v(xdut.xd_mh.d2)=0.0900514
.nodeset v(xdut.xd_mh.d3)=0.0900514
.nodeset v(xdut.xd_mh.g0)=0.725897
.nodeset v(xdut.xd_mh.g1)=0.725897
.nodeset v(xdut.xd_mh.g2)=0.725897
.nodeset v(xdut.xd_mh.g3)=0.725897
.nodeset v(xdut.xd_mh.ndio)=0.0925691
.nodeset v(xdut.xd_mh.pref)=0.5191
.nodeset v(xdut.xd_mh.vcas)=0.725905
.nodeset v(xdut.xd_p1.b0n)=2.36067e-09
.nodeset v(xdut.xd_p1.b1n)=2.36067e-09
.nodeset v(xdut.xd_p1.b2n)=2.36067e-09
.nodeset v(xdut.xd_p1.b3n)=2.36067e-09
.nodeset v(xdut.xd_p1.bias)=0.423542
.nodeset v(xdut.xd_p1.d0)=0.0900424
.nodeset v(xdut.xd_p1.d1)=0.0900425
.nodeset v(xdut.xd_p1.d2)=0.0900425
.nodeset v(xdut.xd_p1.d3)=0.0900424
.nodeset v(xdut.xd_p1.g0)=0.725897
.nodeset v(xdut.xd_p1.g1)=0.725897
.nodeset v(xdut.xd_p1.g2)=0.725897
.nodeset v(xdut.xd_p1.g3)=0.725897
.nodeset v(xdut.xd_p1.ndio)=0.092569
.nodeset v(xdut.xd_p1.pref)=0.5191
.nodeset v(xdut.xd_p1.vcas)=0.725905
.nodeset v(xdut.xd_ph.b0n)=2.36067e-09
.nodeset v(xdut.xd_ph.b1n)=2.36067e-09
.nodeset v(xdut.xd_ph.b2n)=2.36067e-09
.nodeset v(xdut.xd_ph.b3n)=2.36067e-09
.nodeset v(xdut.xd_ph.bias)=0.423542
.nodeset v(xdut.xd_ph.d0)=0.0900816
.nodeset v(xdut.xd_ph.d1)=0.0900816
.nodeset v(xdut.xd_ph.d2)=0.0900816
.nodeset v(xdut.xd_ph.d3)=0.0900816
.nodeset v(xdut.xd_ph.g0)=0.725897
.nodeset v(xdut.xd_ph.g1)=0.725897
.nodeset v(xdut.xd_ph.g2)=0.725896
.nodeset v(xdut.xd_ph.g3)=0.725896
.nodeset v(xdut.xd_ph.ndio)=0.0925689
.nodeset v(xdut.xd_ph.pref)=0.5191
.nodeset v(xdut.xd_ph.vcas)=0.725905
.nodeset v(xdut.xedge.pe_a_n)=1.18643
.nodeset v(xdut.xedge.pe_a_p)=1.47801
.nodeset v(xdut.xedge.pe_c_n)=1.26236
.nodeset v(xdut.xedge.pe_c_p)=1.36985
.nodeset v(xdut.xedge.pe_cb)=2.1815
.nodeset v(xdut.xedge.pe_mid)=0.531319
.nodeset v(xdut.xedge.pe_tail_s)=0.559819
.nodeset v(xdut.xedge.pe_tail_x)=0.666358
.nodeset v(xdut.xedge.pe_top)=2.03716
.nodeset v(xdut.xpe_m1.a_n)=1.22145
.nodeset v(xdut.xpe_m1.a_p)=1.51586
.nodeset v(xdut.xpe_m1.c_n)=1.25995
.nodeset v(xdut.xpe_m1.c_p)=1.36713
.nodeset v(xdut.xpe_m1.cb)=2.18028
.nodeset v(xdut.xpe_m1.mid)=0.56604
.nodeset v(xdut.xpe_m1.tail_s)=0.596148
.nodeset v(xdut.xpe_m1.tail_x)=0.70271
.nodeset v(xdut.xpe_m1.top)=2.03501
.nodeset v(xdut.xpe_mh.a_n)=1.22145
.nodeset v(xdut.xpe_mh.a_p)=1.51586
.nodeset v(xdut.xpe_mh.c_n)=1.25995
.nodeset v(xdut.xpe_mh.c_p)=1.36713
.nodeset v(xdut.xpe_mh.cb)=2.18028
.nodeset v(xdut.xpe_mh.mid)=0.56604
.nodeset v(xdut.xpe_mh.tail_s)=0.596148
.nodeset v(xdut.xpe_mh.tail_x)=0.70271
.nodeset v(xdut.xpe_mh.top)=2.03501
.nodeset v(xdut.xpe_p1.a_n)=1.22145
.nodeset v(xdut.xpe_p1.a_p)=1.51586
.nodeset v(xdut.xpe_p1.c_n)=1.25995
.nodeset v(xdut.xpe_p1.c_p)=1.36713
.nodeset v(xdut.xpe_p1.cb)=2.18028
.nodeset v(xdut.xpe_p1.mid)=0.56604
.nodeset v(xdut.xpe_p1.tail_s)=0.596148
.nodeset v(xdut.xpe_p1.tail_x)=0.70271
.nodeset v(xdut.xpe_p1.top)=2.03501
.nodeset v(xdut.xpe_ph.a_n)=1.20525
.nodeset v(xdut.xpe_ph.a_p)=1.49868
.nodeset v(xdut.xpe_ph.c_n)=1.25994
.nodeset v(xdut.xpe_ph.c_p)=1.36733
.nodeset v(xdut.xpe_ph.cb)=2.17972
.nodeset v(xdut.xpe_ph.mid)=0.550304
.nodeset v(xdut.xpe_ph.tail_s)=0.579664
.nodeset v(xdut.xpe_ph.tail_x)=0.686281
.nodeset v(xdut.xpe_ph.top)=2.03405
.nodeset v(xdut.xedge.po_a_n)=1.18643
.nodeset v(xdut.xedge.po_a_p)=1.47801
.nodeset v(xdut.xedge.po_c_n)=1.26367
.nodeset v(xdut.xedge.po_c_p)=1.37115
.nodeset v(xdut.xedge.po_cb)=2.1828
.nodeset v(xdut.xedge.po_mid)=0.531327
.nodeset v(xdut.xedge.po_tail_s)=0.559827
.nodeset v(xdut.xedge.po_tail_x)=0.666359
.nodeset v(xdut.xedge.po_top)=2.03943
.nodeset v(xdut.xpo_m1.a_n)=1.22145
.nodeset v(xdut.xpo_m1.a_p)=1.51586
.nodeset v(xdut.xpo_m1.c_n)=1.25956
.nodeset v(xdut.xpo_m1.c_p)=1.36674
.nodeset v(xdut.xpo_m1.cb)=2.17989
.nodeset v(xdut.xpo_m1.mid)=0.566038
.nodeset v(xdut.xpo_m1.tail_s)=0.596146
.nodeset v(xdut.xpo_m1.tail_x)=0.70271
.nodeset v(xdut.xpo_m1.top)=2.03432
.nodeset v(xdut.xpo_mh.a_n)=1.22145
.nodeset v(xdut.xpo_mh.a_p)=1.51586
.nodeset v(xdut.xpo_mh.c_n)=1.25956
.nodeset v(xdut.xpo_mh.c_p)=1.36674
.nodeset v(xdut.xpo_mh.cb)=2.17989
.nodeset v(xdut.xpo_mh.mid)=0.566038
.nodeset v(xdut.xpo_mh.tail_s)=0.596146
.nodeset v(xdut.xpo_mh.tail_x)=0.70271
.nodeset v(xdut.xpo_mh.top)=2.03432
.nodeset v(xdut.xpo_p1.a_n)=1.22145
.nodeset v(xdut.xpo_p1.a_p)=1.51586
.nodeset v(xdut.xpo_p1.c_n)=1.25893
.nodeset v(xdut.xpo_p1.c_p)=1.36612
.nodeset v(xdut.xpo_p1.cb)=2.17927
.nodeset v(xdut.xpo_p1.mid)=0.566035
.nodeset v(xdut.xpo_p1.tail_s)=0.596143
.nodeset v(xdut.xpo_p1.tail_x)=0.702709
.nodeset v(xdut.xpo_p1.top)=2.03324
.nodeset v(xdut.xpo_ph.a_n)=1.20525
.nodeset v(xdut.xpo_ph.a_p)=1.49868
.nodeset v(xdut.xpo_ph.c_n)=1.2615
.nodeset v(xdut.xpo_ph.c_p)=1.36888
.nodeset v(xdut.xpo_ph.cb)=2.18127
.nodeset v(xdut.xpo_ph.mid)=0.550312
.nodeset v(xdut.xpo_ph.tail_s)=0.579673
.nodeset v(xdut.xpo_ph.tail_x)=0.686281
.nodeset v(xdut.xpo_ph.top)=2.03676
.nodeset v(xdut.xterm.g0)=3.58991e-12
.nodeset v(xdut.xterm.g1)=3.58996e-12
.nodeset v(xdut.xterm.g2)=3.58999e-12
.nodeset v(xdut.xterm.g3)=3.58994e-12
.nodeset v(xdut.xterm.s0n)=2.04587
.nodeset v(xdut.xterm.s0p)=2.27772
.nodeset v(xdut.xterm.s1n)=2.04681
.nodeset v(xdut.xterm.s1p)=2.278
.nodeset v(xdut.xterm.s2n)=2.04729
.nodeset v(xdut.xterm.s2p)=2.27814
.nodeset v(xdut.xterm.s3n)=2.04753
.nodeset v(xdut.xterm.s3p)=2.27821
.nodeset v(xdut.xedge.yen)=1.80945
.nodeset v(xdut.yen_m1)=1.80457
.nodeset v(xdut.yen_mh)=1.80457
.nodeset v(xdut.yen_p1)=1.80457
.nodeset v(xdut.yen_ph)=1.80465
.nodeset v(xdut.xedge.yep)=2.03161
.nodeset v(xdut.yep_m1)=2.03075
.nodeset v(xdut.yep_mh)=2.03075
.nodeset v(xdut.yep_p1)=2.03075
.nodeset v(xdut.yep_ph)=2.02806
.nodeset v(xdut.xedge.yon)=1.81172
.nodeset v(xdut.yon_m1)=1.80388
.nodeset v(xdut.yon_mh)=1.80388
.nodeset v(xdut.yon_p1)=1.80279
.nodeset v(xdut.yon_ph)=1.80736
.nodeset v(xdut.xedge.yop)=2.03545
.nodeset v(xdut.yop_m1)=2.02959
.nodeset v(xdut.yop_mh)=2.02959
.nodeset v(xdut.yop_p1)=2.02775
.nodeset v(xdut.yop_ph)=2.03263
.nodeset v(xlt0.in_b)=1.13999
.nodeset v(xlt0.node)=2.67653e-12
.nodeset v(xlt0.node_b)=2.37485
.nodeset v(xlt1.in_b)=1.13999
.nodeset v(xlt1.node)=2.67654e-12
.nodeset v(xlt1.node_b)=2.37485
.nodeset v(xlt2.in_b)=1.13999
.nodeset v(xlt2.node)=2.67644e-12
.nodeset v(xlt2.node_b)=2.37485
.nodeset v(xlt3.in_b)=1.13999
.nodeset v(xlt3.node)=2.67645e-12
.nodeset v(xlt3.node_b)=2.37485
.nodeset v(xlu0.in_b)=1.38166e-09
.nodeset v(xlu0.node)=2.37485
.nodeset v(xlu0.node_b)=2.67654e-12
.nodeset v(xlu1.in_b)=1.13999
.nodeset v(xlu1.node)=2.6766e-12
.nodeset v(xlu1.node_b)=2.37485
.nodeset v(xlu2.in_b)=1.13999
.nodeset v(xlu2.node)=2.67658e-12
.nodeset v(xlu2.node_b)=2.37485
.nodeset v(xlu3.in_b)=1.13999
.nodeset v(xlu3.node)=2.67658e-12
.nodeset v(xlu3.node_b)=2.37485
.nodeset v(xlu4.in_b)=1.13999
.nodeset v(xlu4.node)=2.67648e-12
.nodeset v(xlu4.node_b)=2.37485
.nodeset v(xlu5.in_b)=1.38166e-09
.nodeset v(xlu5.node)=2.37485
.nodeset v(xlu5.node_b)=2.6766e-12
.nodeset v(xs0.in_b)=1.13999
.nodeset v(xs0.node)=2.67647e-12
.nodeset v(xs0.node_b)=2.37485
.nodeset v(xsm1.in_b)=1.13999
.nodeset v(xsm1.node)=2.67645e-12
.nodeset v(xsm1.node_b)=2.37485
.nodeset v(xsmh.in_b)=1.13999
.nodeset v(xsmh.node)=2.67658e-12
.nodeset v(xsmh.node_b)=2.37485
.nodeset v(xsp1.in_b)=1.13999
.nodeset v(xsp1.node)=2.67655e-12
.nodeset v(xsp1.node_b)=2.37485
.nodeset v(xsph.in_b)=1.13999
.nodeset v(xsph.node)=2.67647e-12
.nodeset v(xsph.node_b)=2.37485
.nodeset v(xtcopy.g0)=0
.nodeset v(xtcopy.g1)=0
.nodeset v(xtcopy.g2)=0
.nodeset v(xtcopy.g3)=0
.nodeset v(xtcopy.s0n)=2.14504
.nodeset v(xtcopy.s0p)=2.14504
.nodeset v(xtcopy.s1n)=2.14569
.nodeset v(xtcopy.s1p)=2.14569
.nodeset v(xtcopy.s2n)=2.14602
.nodeset v(xtcopy.s2p)=2.14602
.nodeset v(xtcopy.s3n)=2.14619
.nodeset v(xtcopy.s3p)=2.14619
