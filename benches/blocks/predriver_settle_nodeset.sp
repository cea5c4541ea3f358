* ==============================================================================
* predriver_settle_nodeset.sp : predriver_settle_tb operating point start values, cold corner
* ==============================================================================

* Generated, do not edit. Written by benches/blocks/tap_nodeset.py with
*   signoff sim benches/blocks/tap_nodeset.toml predriver_settle_nodeset --corner cold
*   cp build/signoff/tap_nodeset.sim.predriver_settle_nodeset/spec/predriver_settle_nodeset/cold/predriver_settle_nodeset*.sp benches/blocks/
* State: codes 15, positive signs, data at time zero.
* Seeded from tap_cell_nodeset.sp. Delete the stored file first for a
* start from the next seed.
.nodeset v(cki_n)=2.27493
.nodeset v(cki_p)=2.075
.nodeset v(ckq_n)=2.27493
.nodeset v(ckq_p)=2.075
.nodeset v(dh0)=2.375
.nodeset v(dh0_b)=3.58987e-12
.nodeset v(dh1)=3.58992e-12
.nodeset v(dh1_b)=2.375
.nodeset v(dh2)=3.58991e-12
.nodeset v(dh2_b)=2.375
.nodeset v(dh3)=3.58985e-12
.nodeset v(dh3_b)=2.375
.nodeset v(dh4)=3.58986e-12
.nodeset v(dh4_b)=2.375
.nodeset v(dh5)=2.375
.nodeset v(dh5_b)=3.59002e-12
.nodeset v(e0_n)=2.07621
.nodeset v(e0_p)=2.37495
.nodeset v(e_n)=2.075
.nodeset v(e_p)=2.375
.nodeset v(em1_n)=2.07624
.nodeset v(em1_p)=2.3745
.nodeset v(em2_n)=2.07624
.nodeset v(em2_p)=2.37401
.nodeset v(ep1_n)=2.07623
.nodeset v(ep1_p)=2.37448
.nodeset v(ep2_n)=2.07624
.nodeset v(ep2_p)=2.3745
.nodeset v(iref)=0.50604
.nodeset v(ki_n)=1.30846
.nodeset v(ki_p)=1.10185
.nodeset v(kq_n)=1.30842
.nodeset v(kq_p)=1.10185
.nodeset v(o0_n)=2.37397
.nodeset v(o0_p)=2.07621
.nodeset v(o_n)=2.37477
.nodeset v(o_p)=2.075
.nodeset v(om1_n)=2.3745
.nodeset v(om1_p)=2.07624
.nodeset v(om2_n)=2.37499
.nodeset v(om2_p)=2.07624
.nodeset v(op1_n)=2.37448
.nodeset v(op1_p)=2.07623
.nodeset v(op2_n)=2.37499
.nodeset v(op2_p)=2.07624
.nodeset v(pad_n)=2.02563
.nodeset v(pad_p)=1.74712
.nodeset v(tail_0)=0.371252
.nodeset v(tail_m1)=0.370275
.nodeset v(tail_mh)=0.370241
.nodeset v(tail_p1)=0.370261
.nodeset v(tail_ph)=0.370853
.nodeset v(vbn)=0.506038
.nodeset v(xbufi.dc0)=1.32662
.nodeset v(xbufi.dc1)=1.31921
.nodeset v(xbufi.dc2)=1.31921
.nodeset v(xbufi.dc3)=1.31921
.nodeset v(xbufi.dc4)=1.31921
.nodeset v(xbufi.dc5)=1.32662
.nodeset v(xbufi.dd0)=0.504932
.nodeset v(xbufi.dd1)=0.504754
.nodeset v(xbufi.dd2)=0.504754
.nodeset v(xbufi.dd3)=0.504754
.nodeset v(xbufi.dd4)=0.504754
.nodeset v(xbufi.dd5)=0.504932
.nodeset v(xbufi.ddf)=0.525433
.nodeset v(xbufi.e1)=1.33258
.nodeset v(xbufi.e2)=1.34323
.nodeset v(xbufi.nbc)=0.476552
.nodeset v(xbufi.s1_n)=2.28518
.nodeset v(xbufi.s1_p)=2.02567
.nodeset v(xbufi.s2_n)=2.24728
.nodeset v(xbufi.s2_p)=2.0379
.nodeset v(xbufi.t1)=0.439046
.nodeset v(xbufi.t2)=0.439248
.nodeset v(xbufi.tn)=0.438587
.nodeset v(xbufi.top2)=2.24777
.nodeset v(xbufi.tp)=0.434451
.nodeset v(xbufi.vbc)=1.50152
.nodeset v(xbufq.dc0)=1.32662
.nodeset v(xbufq.dc1)=1.31921
.nodeset v(xbufq.dc2)=1.31921
.nodeset v(xbufq.dc3)=1.31921
.nodeset v(xbufq.dc4)=1.31921
.nodeset v(xbufq.dc5)=1.32662
.nodeset v(xbufq.dd0)=0.504932
.nodeset v(xbufq.dd1)=0.504754
.nodeset v(xbufq.dd2)=0.504754
.nodeset v(xbufq.dd3)=0.504754
.nodeset v(xbufq.dd4)=0.504754
.nodeset v(xbufq.dd5)=0.504932
.nodeset v(xbufq.ddf)=0.525433
.nodeset v(xbufq.e1)=1.33258
.nodeset v(xbufq.e2)=1.34323
.nodeset v(xbufq.nbc)=0.476552
.nodeset v(xbufq.s1_n)=2.28518
.nodeset v(xbufq.s1_p)=2.02567
.nodeset v(xbufq.s2_n)=2.24728
.nodeset v(xbufq.s2_p)=2.0379
.nodeset v(xbufq.t1)=0.439046
.nodeset v(xbufq.t2)=0.439248
.nodeset v(xbufq.tn)=0.438586
.nodeset v(xbufq.top2)=2.24777
.nodeset v(xbufq.tp)=0.434451
.nodeset v(xbufq.vbc)=1.50152
.nodeset v(xc0.even)=1.21997
.nodeset v(xc0.ke)=0.218248
.nodeset v(xc0.ko)=0.0922969
.nodeset v(xc0.odd)=1.04587
.nodeset v(xcm1.even)=1.09359
.nodeset v(xcm1.ke)=0.172106
.nodeset v(xcm1.ko)=0.285299
.nodeset v(xcm1.odd)=1.23564
.nodeset v(xcmh.even)=1.09352
.nodeset v(xcmh.ke)=0.17205
.nodeset v(xcmh.ko)=0.285355
.nodeset v(xcmh.odd)=1.23571
.nodeset v(xcp1.even)=1.04429
.nodeset v(xcp1.ke)=0.132985
.nodeset v(xcp1.ko)=0.270011
.nodeset v(xcp1.odd)=1.21892
.nodeset v(xcph.even)=1.21597
.nodeset v(xcph.ke)=0.233274
.nodeset v(xcph.ko)=0.10343
.nodeset v(xcph.odd)=1.04171
.nodeset v(xd0.b0n)=2.36165e-09
.nodeset v(xd0.b1n)=2.36165e-09
.nodeset v(xd0.b2n)=2.36165e-09
.nodeset v(xd0.b3n)=2.36165e-09
.nodeset v(xd0.bias)=0.423555
.nodeset v(xd0.d0)=0.0902083
.nodeset v(xd0.d1)=0.0902083
.nodeset v(xd0.d2)=0.0902083
.nodeset v(xd0.d3)=0.0902082
.nodeset v(xd0.g0)=0.726098
.nodeset v(xd0.g1)=0.726098
.nodeset v(xd0.g2)=0.726098
.nodeset v(xd0.g3)=0.726098
.nodeset v(xd0.ndio)=0.0927023
.nodeset v(xd0.pref)=0.519043
.nodeset v(xd0.vcas)=0.726098
.nodeset v(xdm1.b0n)=2.36165e-09
.nodeset v(xdm1.b1n)=2.36165e-09
.nodeset v(xdm1.b2n)=2.36165e-09
.nodeset v(xdm1.b3n)=2.36165e-09
.nodeset v(xdm1.bias)=0.423555
.nodeset v(xdm1.d0)=0.0901609
.nodeset v(xdm1.d1)=0.0901609
.nodeset v(xdm1.d2)=0.0901609
.nodeset v(xdm1.d3)=0.0901609
.nodeset v(xdm1.g0)=0.726099
.nodeset v(xdm1.g1)=0.726099
.nodeset v(xdm1.g2)=0.726099
.nodeset v(xdm1.g3)=0.726099
.nodeset v(xdm1.ndio)=0.0927026
.nodeset v(xdm1.pref)=0.519043
.nodeset v(xdm1.vcas)=0.726099
.nodeset v(xdmh.b0n)=2.36165e-09
.nodeset v(xdmh.b1n)=2.36165e-09
.nodeset v(xdmh.b2n)=2.36165e-09
.nodeset v(xdmh.b3n)=2.36165e-09
.nodeset v(xdmh.bias)=0.423555
.nodeset v(xdmh.d0)=0.0901592
.nodeset v(xdmh.d1)=0.0901592
.nodeset v(xdmh.d2)=0.0901592
.nodeset v(xdmh.d3)=0.0901592
.nodeset v(xdmh.g0)=0.726099
.nodeset v(xdmh.g1)=0.726099
.nodeset v(xdmh.g2)=0.726099
.nodeset v(xdmh.g3)=0.726099
.nodeset v(xdmh.ndio)=0.0927026
.nodeset v(xdmh.pref)=0.519043
.nodeset v(xdmh.vcas)=0.726099
.nodeset v(xdp1.b0n)=2.36165e-09
.nodeset v(xdp1.b1n)=2.36165e-09
.nodeset v(xdp1.b2n)=2.36165e-09
.nodeset v(xdp1.b3n)=2.36165e-09
.nodeset v(xdp1.bias)=0.423555
.nodeset v(xdp1.d0)=0.0901602
.nodeset v(xdp1.d1)=0.0901602
.nodeset v(xdp1.d2)=0.0901601
.nodeset v(xdp1.d3)=0.0901601
.nodeset v(xdp1.g0)=0.726099
.nodeset v(xdp1.g1)=0.726099
.nodeset v(xdp1.g2)=0.726099
.nodeset v(xdp1.g3)=0.726099
.nodeset v(xdp1.ndio)=0.0927026
.nodeset v(xdp1.pref)=0.519043
.nodeset v(xdp1.vcas)=0.726099
.nodeset v(xdph.b0n)=2.36165e-09
.nodeset v(xdph.b1n)=2.36165e-09
.nodeset v(xdph.b2n)=2.36165e-09
.nodeset v(xdph.b3n)=2.36165e-09
.nodeset v(xdph.bias)=0.423555
.nodeset v(xdph.d0)=0.090189
.nodeset v(xdph.d1)=0.0901889
.nodeset v(xdph.d2)=0.0901889
.nodeset v(xdph.d3)=0.0901889
.nodeset v(xdph.g0)=0.726099
.nodeset v(xdph.g1)=0.726099
.nodeset v(xdph.g2)=0.726099
.nodeset v(xdph.g3)=0.726099
.nodeset v(xdph.ndio)=0.0927024
.nodeset v(xdph.pref)=0.519043
.nodeset v(xdph.vcas)=0.726099
.nodeset v(xle1.hld)=1.40818
.nodeset v(xle1.tail)=0.347499
.nodeset v(xle1.trk)=1.62059
.nodeset v(xle2.hld)=1.62012
.nodeset v(xle2.tail)=0.34753
.nodeset v(xle2.trk)=1.40818
.nodeset v(xle3.hld)=1.62055
.nodeset v(xle3.tail)=0.347505
.nodeset v(xle3.trk)=1.40866
.nodeset v(xle4.hld)=1.40865
.nodeset v(xle4.tail)=0.347536
.nodeset v(xle4.trk)=1.62058
.nodeset v(xle5.hld)=1.40866
.nodeset v(xle5.tail)=0.347505
.nodeset v(xle5.trk)=1.62008
.nodeset v(xlo1.hld)=1.62059
.nodeset v(xlo1.tail)=0.347508
.nodeset v(xlo1.trk)=1.40894
.nodeset v(xlo2.hld)=1.40866
.nodeset v(xlo2.tail)=0.347536
.nodeset v(xlo2.trk)=1.62061
.nodeset v(xlo3.hld)=1.40814
.nodeset v(xlo3.tail)=0.347498
.nodeset v(xlo3.trk)=1.62009
.nodeset v(xlo4.hld)=1.62011
.nodeset v(xlo4.tail)=0.34753
.nodeset v(xlo4.trk)=1.40814
.nodeset v(xlo5.hld)=1.62058
.nodeset v(xlo5.tail)=0.347504
.nodeset v(xlo5.trk)=1.40865
.nodeset v(xlu0.in_b)=1.38167e-09
.nodeset v(xlu0.node)=2.375
.nodeset v(xlu0.node_b)=2.67644e-12
.nodeset v(xlu1.in_b)=1.14
.nodeset v(xlu1.node)=2.67661e-12
.nodeset v(xlu1.node_b)=2.375
.nodeset v(xlu2.in_b)=1.14
.nodeset v(xlu2.node)=2.67647e-12
.nodeset v(xlu2.node_b)=2.375
.nodeset v(xlu3.in_b)=1.14
.nodeset v(xlu3.node)=2.67653e-12
.nodeset v(xlu3.node_b)=2.375
.nodeset v(xlu4.in_b)=1.14
.nodeset v(xlu4.node)=2.67653e-12
.nodeset v(xlu4.node_b)=2.375
.nodeset v(xlu5.in_b)=1.38167e-09
.nodeset v(xlu5.node)=2.375
.nodeset v(xlu5.node_b)=2.67653e-12
.nodeset v(xpe0.a_n)=1.18764
.nodeset v(xpe0.a_p)=1.47801
.nodeset v(xpe0.c_n)=1.26376
.nodeset v(xpe0.c_p)=1.37106
.nodeset v(xpe0.cb)=2.1827
.nodeset v(xpe0.mid)=0.531283
.nodeset v(xpe0.tail_s)=0.559798
.nodeset v(xpe0.tail_x)=0.666356
.nodeset v(xpe0.top)=2.03925
.nodeset v(xpem1.a_n)=1.22268
.nodeset v(xpem1.a_p)=1.5149
.nodeset v(xpem1.c_n)=1.25973
.nodeset v(xpem1.c_p)=1.36678
.nodeset v(xpem1.cb)=2.17987
.nodeset v(xpem1.mid)=0.565103
.nodeset v(xpem1.tail_s)=0.595183
.nodeset v(xpem1.tail_x)=0.701781
.nodeset v(xpem1.top)=2.03429
.nodeset v(xpemh.a_n)=1.22268
.nodeset v(xpemh.a_p)=1.51538
.nodeset v(xpemh.c_n)=1.25968
.nodeset v(xpemh.c_p)=1.36672
.nodeset v(xpemh.cb)=2.17983
.nodeset v(xpemh.mid)=0.56555
.nodeset v(xpemh.tail_s)=0.595652
.nodeset v(xpemh.tail_x)=0.702248
.nodeset v(xpemh.top)=2.03422
.nodeset v(xpep1.a_n)=1.22268
.nodeset v(xpep1.a_p)=1.51538
.nodeset v(xpep1.c_n)=1.25901
.nodeset v(xpep1.c_p)=1.36606
.nodeset v(xpep1.cb)=2.17917
.nodeset v(xpep1.mid)=0.565547
.nodeset v(xpep1.tail_s)=0.595649
.nodeset v(xpep1.tail_x)=0.702248
.nodeset v(xpep1.top)=2.03306
.nodeset v(xpeph.a_n)=1.20647
.nodeset v(xpeph.a_p)=1.4982
.nodeset v(xpeph.c_n)=1.26163
.nodeset v(xpeph.c_p)=1.36885
.nodeset v(xpeph.cb)=2.18122
.nodeset v(xpeph.mid)=0.549824
.nodeset v(xpeph.tail_s)=0.579179
.nodeset v(xpeph.tail_x)=0.685817
.nodeset v(xpeph.top)=2.03666
.nodeset v(xpo0.a_n)=1.47706
.nodeset v(xpo0.a_p)=1.18765
.nodeset v(xpo0.c_n)=1.36987
.nodeset v(xpo0.c_p)=1.26255
.nodeset v(xpo0.cb)=2.18148
.nodeset v(xpo0.mid)=0.530387
.nodeset v(xpo0.tail_s)=0.558862
.nodeset v(xpo0.tail_x)=0.665432
.nodeset v(xpo0.top)=2.03712
.nodeset v(xpom1.a_n)=1.51586
.nodeset v(xpom1.a_p)=1.22268
.nodeset v(xpom1.c_n)=1.36707
.nodeset v(xpom1.c_p)=1.26003
.nodeset v(xpom1.cb)=2.1802
.nodeset v(xpom1.mid)=0.566
.nodeset v(xpom1.tail_s)=0.596124
.nodeset v(xpom1.tail_x)=0.702715
.nodeset v(xpom1.top)=2.03486
.nodeset v(xpomh.a_n)=1.51538
.nodeset v(xpomh.a_p)=1.22268
.nodeset v(xpomh.c_n)=1.36713
.nodeset v(xpomh.c_p)=1.26008
.nodeset v(xpomh.cb)=2.18024
.nodeset v(xpomh.mid)=0.565553
.nodeset v(xpomh.tail_s)=0.595655
.nodeset v(xpomh.tail_x)=0.702248
.nodeset v(xpomh.top)=2.03493
.nodeset v(xpop1.a_n)=1.51586
.nodeset v(xpop1.a_p)=1.22268
.nodeset v(xpop1.c_n)=1.36707
.nodeset v(xpop1.c_p)=1.26003
.nodeset v(xpop1.cb)=2.1802
.nodeset v(xpop1.mid)=0.566
.nodeset v(xpop1.tail_s)=0.596124
.nodeset v(xpop1.tail_x)=0.702715
.nodeset v(xpop1.top)=2.03486
.nodeset v(xpoph.a_n)=1.4982
.nodeset v(xpoph.a_p)=1.20647
.nodeset v(xpoph.c_n)=1.3673
.nodeset v(xpoph.c_p)=1.26008
.nodeset v(xpoph.cb)=2.17967
.nodeset v(xpoph.mid)=0.549815
.nodeset v(xpoph.tail_s)=0.57917
.nodeset v(xpoph.tail_x)=0.685817
.nodeset v(xpoph.top)=2.03395
.nodeset v(xterm.g0)=0
.nodeset v(xterm.g1)=0
.nodeset v(xterm.g2)=0
.nodeset v(xterm.g3)=2.375
.nodeset v(xterm.s0n)=2.19832
.nodeset v(xterm.s0p)=2.04716
.nodeset v(xterm.s1n)=2.19882
.nodeset v(xterm.s1p)=2.0481
.nodeset v(xterm.s2n)=2.19907
.nodeset v(xterm.s2p)=2.04858
.nodeset v(xterm.s3n)=2.02563
.nodeset v(xterm.s3p)=1.74712
.nodeset v(yen_0)=1.84529
.nodeset v(yen_m1)=1.83807
.nodeset v(yen_mh)=1.83796
.nodeset v(yen_p1)=1.8368
.nodeset v(yen_ph)=1.84129
.nodeset v(yep_0)=2.03587
.nodeset v(yep_m1)=2.03027
.nodeset v(yep_mh)=2.03019
.nodeset v(yep_p1)=2.02835
.nodeset v(yep_ph)=2.03316
.nodeset v(yon_0)=2.03241
.nodeset v(yon_m1)=2.03124
.nodeset v(yon_mh)=2.03131
.nodeset v(yon_p1)=2.03124
.nodeset v(yon_ph)=2.02886
.nodeset v(yop_0)=1.84324
.nodeset v(yop_m1)=1.83856
.nodeset v(yop_mh)=1.83867
.nodeset v(yop_p1)=1.83856
.nodeset v(yop_ph)=1.83859
