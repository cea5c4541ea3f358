* ==============================================================================
* predriver_settle_nodeset.sp : predriver_settle_tb operating point start values, cold corner
* ==============================================================================

* Generated, do not edit. Written by benches/blocks/tap_nodeset.py with
*   signoff sim benches/blocks/tap_nodeset.toml predriver_settle_nodeset --corner cold
*   cp build/signoff/tap_nodeset.sim.predriver_settle_nodeset/spec/predriver_settle_nodeset/cold/predriver_settle_nodeset*.sp benches/blocks/
* State: codes 15, positive signs, data at time zero.
* Seeded from predriver_settle_nodeset.sp. Delete the stored file first for a
* start from the next seed.
.nodeset v(cki_n)=2.27493
.nodeset v(cki_p)=2.075
.nodeset v(ckq_n)=2.27493
.nodeset v(ckq_p)=2.075
.nodeset v(dh0)=2.37498
.nodeset v(dh0_b)=3.59027e-12
.nodeset v(dh1)=3.59016e-12
.nodeset v(dh1_b)=2.37498
.nodeset v(dh2)=3.59015e-12
.nodeset v(dh2_b)=2.37498
.nodeset v(dh3)=3.59025e-12
.nodeset v(dh3_b)=2.37498
.nodeset v(dh4)=3.59026e-12
.nodeset v(dh4_b)=2.37498
.nodeset v(dh5)=2.37498
.nodeset v(dh5_b)=3.59026e-12
.nodeset v(e0_n)=2.0764
.nodeset v(e0_p)=2.37495
.nodeset v(e_n)=2.075
.nodeset v(e_p)=2.375
.nodeset v(em1_n)=2.07643
.nodeset v(em1_p)=2.37449
.nodeset v(em2_n)=2.07643
.nodeset v(em2_p)=2.374
.nodeset v(ep1_n)=2.07642
.nodeset v(ep1_p)=2.37448
.nodeset v(ep2_n)=2.07643
.nodeset v(ep2_p)=2.37449
.nodeset v(iref)=0.506012
.nodeset v(ki_n)=1.30858
.nodeset v(ki_p)=1.10212
.nodeset v(kq_n)=1.30855
.nodeset v(kq_p)=1.10212
.nodeset v(o0_n)=2.37397
.nodeset v(o0_p)=2.0764
.nodeset v(o_n)=2.37477
.nodeset v(o_p)=2.075
.nodeset v(om1_n)=2.37449
.nodeset v(om1_p)=2.07643
.nodeset v(om2_n)=2.37498
.nodeset v(om2_p)=2.07643
.nodeset v(op1_n)=2.37448
.nodeset v(op1_p)=2.07642
.nodeset v(op2_n)=2.37498
.nodeset v(op2_p)=2.07643
.nodeset v(pad_n)=2.02665
.nodeset v(pad_p)=1.74679
.nodeset v(tail_0)=0.371408
.nodeset v(tail_m1)=0.370435
.nodeset v(tail_mh)=0.370402
.nodeset v(tail_p1)=0.370419
.nodeset v(tail_ph)=0.371009
.nodeset v(vbn)=0.505976
.nodeset v(xbufi.dc0)=1.32662
.nodeset v(xbufi.dc1)=1.31924
.nodeset v(xbufi.dc2)=1.31924
.nodeset v(xbufi.dc3)=1.31925
.nodeset v(xbufi.dc4)=1.31925
.nodeset v(xbufi.dc5)=1.32665
.nodeset v(xbufi.dd0)=0.504946
.nodeset v(xbufi.dd1)=0.504773
.nodeset v(xbufi.dd2)=0.504776
.nodeset v(xbufi.dd3)=0.504777
.nodeset v(xbufi.dd4)=0.504778
.nodeset v(xbufi.dd5)=0.504956
.nodeset v(xbufi.ddf)=0.525457
.nodeset v(xbufi.e1)=1.33262
.nodeset v(xbufi.e2)=1.34334
.nodeset v(xbufi.nbc)=0.476533
.nodeset v(xbufi.s1_n)=2.28524
.nodeset v(xbufi.s1_p)=2.02592
.nodeset v(xbufi.s2_n)=2.24736
.nodeset v(xbufi.s2_p)=2.03814
.nodeset v(xbufi.t1)=0.439081
.nodeset v(xbufi.t2)=0.439284
.nodeset v(xbufi.tn)=0.438623
.nodeset v(xbufi.top2)=2.24786
.nodeset v(xbufi.tp)=0.434491
.nodeset v(xbufi.vbc)=1.50147
.nodeset v(xbufq.dc0)=1.32662
.nodeset v(xbufq.dc1)=1.31924
.nodeset v(xbufq.dc2)=1.31924
.nodeset v(xbufq.dc3)=1.31925
.nodeset v(xbufq.dc4)=1.31925
.nodeset v(xbufq.dc5)=1.32665
.nodeset v(xbufq.dd0)=0.504946
.nodeset v(xbufq.dd1)=0.504773
.nodeset v(xbufq.dd2)=0.504776
.nodeset v(xbufq.dd3)=0.504777
.nodeset v(xbufq.dd4)=0.504778
.nodeset v(xbufq.dd5)=0.504956
.nodeset v(xbufq.ddf)=0.525457
.nodeset v(xbufq.e1)=1.33262
.nodeset v(xbufq.e2)=1.34334
.nodeset v(xbufq.nbc)=0.476533
.nodeset v(xbufq.s1_n)=2.28524
.nodeset v(xbufq.s1_p)=2.02592
.nodeset v(xbufq.s2_n)=2.24736
.nodeset v(xbufq.s2_p)=2.03814
.nodeset v(xbufq.t1)=0.439081
.nodeset v(xbufq.t2)=0.439284
.nodeset v(xbufq.tn)=0.438623
.nodeset v(xbufq.top2)=2.24786
.nodeset v(xbufq.tp)=0.434491
.nodeset v(xbufq.vbc)=1.50147
.nodeset v(xc0.even)=1.21961
.nodeset v(xc0.ke)=0.218037
.nodeset v(xc0.ko)=0.0919035
.nodeset v(xc0.odd)=1.04512
.nodeset v(xcm1.even)=1.0931
.nodeset v(xcm1.ke)=0.171782
.nodeset v(xcm1.ko)=0.284981
.nodeset v(xcm1.odd)=1.23517
.nodeset v(xcmh.even)=1.09303
.nodeset v(xcmh.ke)=0.171726
.nodeset v(xcmh.ko)=0.285038
.nodeset v(xcmh.odd)=1.23524
.nodeset v(xcp1.even)=1.04357
.nodeset v(xcp1.ke)=0.132507
.nodeset v(xcp1.ko)=0.269716
.nodeset v(xcp1.odd)=1.21847
.nodeset v(xcph.even)=1.21557
.nodeset v(xcph.ke)=0.233033
.nodeset v(xcph.ko)=0.102958
.nodeset v(xcph.odd)=1.04089
.nodeset v(xd0.b0n)=2.36055e-09
.nodeset v(xd0.b1n)=2.36055e-09
.nodeset v(xd0.b2n)=2.36055e-09
.nodeset v(xd0.b3n)=2.36055e-09
.nodeset v(xd0.bias)=0.423538
.nodeset v(xd0.d0)=0.0900655
.nodeset v(xd0.d1)=0.0900654
.nodeset v(xd0.d2)=0.0900654
.nodeset v(xd0.d3)=0.0900653
.nodeset v(xd0.g0)=0.725873
.nodeset v(xd0.g1)=0.725873
.nodeset v(xd0.g2)=0.725872
.nodeset v(xd0.g3)=0.725872
.nodeset v(xd0.ndio)=0.0925552
.nodeset v(xd0.pref)=0.519112
.nodeset v(xd0.vcas)=0.725881
.nodeset v(xdm1.b0n)=2.36055e-09
.nodeset v(xdm1.b1n)=2.36055e-09
.nodeset v(xdm1.b2n)=2.36055e-09
.nodeset v(xdm1.b3n)=2.36055e-09
.nodeset v(xdm1.bias)=0.423538
.nodeset v(xdm1.d0)=0.0900182
.nodeset v(xdm1.d1)=0.0900182
.nodeset v(xdm1.d2)=0.0900182
.nodeset v(xdm1.d3)=0.0900182
.nodeset v(xdm1.g0)=0.725873
.nodeset v(xdm1.g1)=0.725873
.nodeset v(xdm1.g2)=0.725873
.nodeset v(xdm1.g3)=0.725873
.nodeset v(xdm1.ndio)=0.0925555
.nodeset v(xdm1.pref)=0.519112
.nodeset v(xdm1.vcas)=0.725881
.nodeset v(xdmh.b0n)=2.36055e-09
.nodeset v(xdmh.b1n)=2.36055e-09
.nodeset v(xdmh.b2n)=2.36055e-09
.nodeset v(xdmh.b3n)=2.36055e-09
.nodeset v(xdmh.bias)=0.423538
.nodeset v(xdmh.d0)=0.0900165
.nodeset v(xdmh.d1)=0.0900166
.nodeset v(xdmh.d2)=0.0900166
.nodeset v(xdmh.d3)=0.0900166
.nodeset v(xdmh.g0)=0.725873
.nodeset v(xdmh.g1)=0.725873
.nodeset v(xdmh.g2)=0.725873
.nodeset v(xdmh.g3)=0.725873
.nodeset v(xdmh.ndio)=0.0925555
.nodeset v(xdmh.pref)=0.519112
.nodeset v(xdmh.vcas)=0.725881
.nodeset v(xdp1.b0n)=2.36055e-09
.nodeset v(xdp1.b1n)=2.36055e-09
.nodeset v(xdp1.b2n)=2.36055e-09
.nodeset v(xdp1.b3n)=2.36055e-09
.nodeset v(xdp1.bias)=0.423538
.nodeset v(xdp1.d0)=0.0900174
.nodeset v(xdp1.d1)=0.0900174
.nodeset v(xdp1.d2)=0.0900174
.nodeset v(xdp1.d3)=0.0900174
.nodeset v(xdp1.g0)=0.725873
.nodeset v(xdp1.g1)=0.725873
.nodeset v(xdp1.g2)=0.725873
.nodeset v(xdp1.g3)=0.725873
.nodeset v(xdp1.ndio)=0.0925555
.nodeset v(xdp1.pref)=0.519112
.nodeset v(xdp1.vcas)=0.725881
.nodeset v(xdph.b0n)=2.36055e-09
.nodeset v(xdph.b1n)=2.36055e-09
.nodeset v(xdph.b2n)=2.36055e-09
.nodeset v(xdph.b3n)=2.36055e-09
.nodeset v(xdph.bias)=0.423538
.nodeset v(xdph.d0)=0.0900461
.nodeset v(xdph.d1)=0.0900461
.nodeset v(xdph.d2)=0.0900461
.nodeset v(xdph.d3)=0.090046
.nodeset v(xdph.g0)=0.725873
.nodeset v(xdph.g1)=0.725873
.nodeset v(xdph.g2)=0.725873
.nodeset v(xdph.g3)=0.725873
.nodeset v(xdph.ndio)=0.0925553
.nodeset v(xdph.pref)=0.519112
.nodeset v(xdph.vcas)=0.725881
.nodeset v(xle1.hld)=1.40823
.nodeset v(xle1.tail)=0.347668
.nodeset v(xle1.trk)=1.62034
.nodeset v(xle2.hld)=1.61986
.nodeset v(xle2.tail)=0.3477
.nodeset v(xle2.trk)=1.40823
.nodeset v(xle3.hld)=1.62029
.nodeset v(xle3.tail)=0.347674
.nodeset v(xle3.trk)=1.40871
.nodeset v(xle4.hld)=1.4087
.nodeset v(xle4.tail)=0.347706
.nodeset v(xle4.trk)=1.62032
.nodeset v(xle5.hld)=1.40871
.nodeset v(xle5.tail)=0.347674
.nodeset v(xle5.trk)=1.61983
.nodeset v(xlo1.hld)=1.62033
.nodeset v(xlo1.tail)=0.347678
.nodeset v(xlo1.trk)=1.40899
.nodeset v(xlo2.hld)=1.40871
.nodeset v(xlo2.tail)=0.347706
.nodeset v(xlo2.trk)=1.62036
.nodeset v(xlo3.hld)=1.40819
.nodeset v(xlo3.tail)=0.347668
.nodeset v(xlo3.trk)=1.61983
.nodeset v(xlo4.hld)=1.61985
.nodeset v(xlo4.tail)=0.3477
.nodeset v(xlo4.trk)=1.40819
.nodeset v(xlo5.hld)=1.62033
.nodeset v(xlo5.tail)=0.347674
.nodeset v(xlo5.trk)=1.4087
.nodeset v(xlu0.in_b)=1.38166e-09
.nodeset v(xlu0.node)=2.37485
.nodeset v(xlu0.node_b)=2.67664e-12
.nodeset v(xlu1.in_b)=1.13999
.nodeset v(xlu1.node)=2.67659e-12
.nodeset v(xlu1.node_b)=2.37485
.nodeset v(xlu2.in_b)=1.13999
.nodeset v(xlu2.node)=2.67645e-12
.nodeset v(xlu2.node_b)=2.37485
.nodeset v(xlu3.in_b)=1.13999
.nodeset v(xlu3.node)=2.67651e-12
.nodeset v(xlu3.node_b)=2.37485
.nodeset v(xlu4.in_b)=1.13999
.nodeset v(xlu4.node)=2.67651e-12
.nodeset v(xlu4.node_b)=2.37485
.nodeset v(xlu5.in_b)=1.38166e-09
.nodeset v(xlu5.node)=2.37485
.nodeset v(xlu5.node_b)=2.67655e-12
.nodeset v(xpe0.a_n)=1.18783
.nodeset v(xpe0.a_p)=1.478
.nodeset v(xpe0.c_n)=1.2637
.nodeset v(xpe0.c_p)=1.37118
.nodeset v(xpe0.cb)=2.18282
.nodeset v(xpe0.mid)=0.531328
.nodeset v(xpe0.tail_s)=0.559824
.nodeset v(xpe0.tail_x)=0.66635
.nodeset v(xpe0.top)=2.03947
.nodeset v(xpem1.a_n)=1.22287
.nodeset v(xpem1.a_p)=1.5149
.nodeset v(xpem1.c_n)=1.25967
.nodeset v(xpem1.c_p)=1.36686
.nodeset v(xpem1.cb)=2.17998
.nodeset v(xpem1.mid)=0.565148
.nodeset v(xpem1.tail_s)=0.595209
.nodeset v(xpem1.tail_x)=0.70177
.nodeset v(xpem1.top)=2.03449
.nodeset v(xpemh.a_n)=1.22286
.nodeset v(xpemh.a_p)=1.51538
.nodeset v(xpemh.c_n)=1.25962
.nodeset v(xpemh.c_p)=1.36681
.nodeset v(xpemh.cb)=2.17994
.nodeset v(xpemh.mid)=0.565595
.nodeset v(xpemh.tail_s)=0.595677
.nodeset v(xpemh.tail_x)=0.702237
.nodeset v(xpemh.top)=2.03442
.nodeset v(xpep1.a_n)=1.22287
.nodeset v(xpep1.a_p)=1.51538
.nodeset v(xpep1.c_n)=1.25896
.nodeset v(xpep1.c_p)=1.36614
.nodeset v(xpep1.cb)=2.17928
.nodeset v(xpep1.mid)=0.565592
.nodeset v(xpep1.tail_s)=0.595674
.nodeset v(xpep1.tail_x)=0.702238
.nodeset v(xpep1.top)=2.03325
.nodeset v(xpeph.a_n)=1.20666
.nodeset v(xpeph.a_p)=1.4982
.nodeset v(xpeph.c_n)=1.26158
.nodeset v(xpeph.c_p)=1.36896
.nodeset v(xpeph.cb)=2.18134
.nodeset v(xpeph.mid)=0.54987
.nodeset v(xpeph.tail_s)=0.579205
.nodeset v(xpeph.tail_x)=0.68581
.nodeset v(xpeph.top)=2.03687
.nodeset v(xpo0.a_n)=1.47705
.nodeset v(xpo0.a_p)=1.18783
.nodeset v(xpo0.c_n)=1.36999
.nodeset v(xpo0.c_p)=1.26249
.nodeset v(xpo0.cb)=2.1816
.nodeset v(xpo0.mid)=0.530433
.nodeset v(xpo0.tail_s)=0.558889
.nodeset v(xpo0.tail_x)=0.665427
.nodeset v(xpo0.top)=2.03734
.nodeset v(xpom1.a_n)=1.51586
.nodeset v(xpom1.a_p)=1.22287
.nodeset v(xpom1.c_n)=1.36716
.nodeset v(xpom1.c_p)=1.25998
.nodeset v(xpom1.cb)=2.18031
.nodeset v(xpom1.mid)=0.566044
.nodeset v(xpom1.tail_s)=0.596148
.nodeset v(xpom1.tail_x)=0.702704
.nodeset v(xpom1.top)=2.03505
.nodeset v(xpomh.a_n)=1.51538
.nodeset v(xpomh.a_p)=1.22286
.nodeset v(xpomh.c_n)=1.36721
.nodeset v(xpomh.c_p)=1.26003
.nodeset v(xpomh.cb)=2.18035
.nodeset v(xpomh.mid)=0.565597
.nodeset v(xpomh.tail_s)=0.59568
.nodeset v(xpomh.tail_x)=0.702237
.nodeset v(xpomh.top)=2.03512
.nodeset v(xpop1.a_n)=1.51586
.nodeset v(xpop1.a_p)=1.22287
.nodeset v(xpop1.c_n)=1.36715
.nodeset v(xpop1.c_p)=1.25998
.nodeset v(xpop1.cb)=2.1803
.nodeset v(xpop1.mid)=0.566045
.nodeset v(xpop1.tail_s)=0.596149
.nodeset v(xpop1.tail_x)=0.702704
.nodeset v(xpop1.top)=2.03505
.nodeset v(xpoph.a_n)=1.4982
.nodeset v(xpoph.a_p)=1.20666
.nodeset v(xpoph.c_n)=1.36741
.nodeset v(xpoph.c_p)=1.26002
.nodeset v(xpoph.cb)=2.17979
.nodeset v(xpoph.mid)=0.549861
.nodeset v(xpoph.tail_s)=0.579196
.nodeset v(xpoph.tail_x)=0.685809
.nodeset v(xpoph.top)=2.03416
.nodeset v(xterm.g0)=0
.nodeset v(xterm.g1)=0
.nodeset v(xterm.g2)=0
.nodeset v(xterm.g3)=2.3748
.nodeset v(xterm.s0n)=2.19885
.nodeset v(xterm.s0p)=2.04697
.nodeset v(xterm.s1n)=2.19935
.nodeset v(xterm.s1p)=2.04792
.nodeset v(xterm.s2n)=2.1996
.nodeset v(xterm.s2p)=2.04839
.nodeset v(xterm.s3n)=2.02665
.nodeset v(xterm.s3p)=1.74679
.nodeset v(yen_0)=1.81179
.nodeset v(yen_m1)=1.80416
.nodeset v(yen_mh)=1.80405
.nodeset v(yen_p1)=1.80289
.nodeset v(yen_ph)=1.80755
.nodeset v(yep_0)=2.03549
.nodeset v(yep_m1)=2.02975
.nodeset v(yep_mh)=2.02967
.nodeset v(yep_p1)=2.02771
.nodeset v(yep_ph)=2.03275
.nodeset v(yon_0)=2.03179
.nodeset v(yon_m1)=2.03079
.nodeset v(yon_mh)=2.03087
.nodeset v(yon_p1)=2.03079
.nodeset v(yon_ph)=2.02817
.nodeset v(yop_0)=1.80975
.nodeset v(yop_m1)=1.80464
.nodeset v(yop_mh)=1.80475
.nodeset v(yop_p1)=1.80463
.nodeset v(yop_ph)=1.80484
