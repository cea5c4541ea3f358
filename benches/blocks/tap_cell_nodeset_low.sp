* ==============================================================================
* tap_cell_nodeset_low.sp : tap_cell_tb operating point start values, cold corner
* ==============================================================================

* Generated, do not edit. Written by benches/blocks/tap_nodeset.py with
*   signoff sim benches/blocks/tap_nodeset.toml tap_cell_nodeset --corner cold
*   cp build/signoff/tap_nodeset.sim.tap_cell_nodeset/spec/tap_cell_nodeset/cold/tap_cell_nodeset*.sp benches/blocks/
* State: codes 10, 1, 1, 1, 1, positive signs, data at time zero.
* Seeded from tap_cell_nodeset_low.sp. Delete the stored file first for a
* start from the next seed.
.nodeset v(cki_n)=2.27493
.nodeset v(cki_p)=2.075
.nodeset v(ckq_n)=2.27493
.nodeset v(ckq_p)=2.075
.nodeset v(dh0)=2.37498
.nodeset v(dh0_b)=3.5902e-12
.nodeset v(dh1)=3.5901e-12
.nodeset v(dh1_b)=2.37498
.nodeset v(dh2)=3.59016e-12
.nodeset v(dh2_b)=2.37498
.nodeset v(dh3)=3.59015e-12
.nodeset v(dh3_b)=2.37498
.nodeset v(dh4)=3.59019e-12
.nodeset v(dh4_b)=2.37498
.nodeset v(dh5)=2.37498
.nodeset v(dh5_b)=3.59021e-12
.nodeset v(e0_n)=2.07638
.nodeset v(e0_p)=2.37495
.nodeset v(e_n)=2.075
.nodeset v(e_p)=2.375
.nodeset v(em1_n)=2.07638
.nodeset v(em1_p)=2.37449
.nodeset v(em2_n)=2.07641
.nodeset v(em2_p)=2.374
.nodeset v(ep1_n)=2.07637
.nodeset v(ep1_p)=2.37448
.nodeset v(ep2_n)=2.0764
.nodeset v(ep2_p)=2.37449
.nodeset v(iref)=0.506012
.nodeset v(ki_n)=1.30888
.nodeset v(ki_p)=1.10213
.nodeset v(kq_n)=1.30871
.nodeset v(kq_p)=1.10212
.nodeset v(neg0)=3.59017e-12
.nodeset v(negm1)=3.59011e-12
.nodeset v(negmh)=3.59011e-12
.nodeset v(negp1)=3.59021e-12
.nodeset v(negph)=3.59011e-12
.nodeset v(o0_n)=2.37397
.nodeset v(o0_p)=2.07638
.nodeset v(o_n)=2.37477
.nodeset v(o_p)=2.075
.nodeset v(om1_n)=2.37449
.nodeset v(om1_p)=2.07638
.nodeset v(om2_n)=2.37498
.nodeset v(om2_p)=2.0764
.nodeset v(op1_n)=2.37448
.nodeset v(op1_p)=2.07637
.nodeset v(op2_n)=2.37498
.nodeset v(op2_p)=2.0764
.nodeset v(p0_n)=2.36295
.nodeset v(p0_p)=2.34716
.nodeset v(pm1_n)=2.35051
.nodeset v(pm1_p)=2.36621
.nodeset v(pmh_n)=2.3723
.nodeset v(pmh_p)=2.37388
.nodeset v(pos0)=2.37498
.nodeset v(posm1)=2.37498
.nodeset v(posmh)=2.37498
.nodeset v(posp1)=2.37498
.nodeset v(posph)=2.37498
.nodeset v(pp1_n)=2.36955
.nodeset v(pp1_p)=2.3727
.nodeset v(pph_n)=2.36763
.nodeset v(pph_p)=2.35816
.nodeset v(t0)=0.459986
.nodeset v(tm1)=0.391021
.nodeset v(tmh)=0.45971
.nodeset v(tp1)=0.459893
.nodeset v(tph)=0.459792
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
.nodeset v(xbufi.s2_n)=2.24737
.nodeset v(xbufi.s2_p)=2.03814
.nodeset v(xbufi.t1)=0.439081
.nodeset v(xbufi.t2)=0.439284
.nodeset v(xbufi.tn)=0.438629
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
.nodeset v(xbufq.s2_n)=2.24737
.nodeset v(xbufq.s2_p)=2.03814
.nodeset v(xbufq.t1)=0.439081
.nodeset v(xbufq.t2)=0.439284
.nodeset v(xbufq.tn)=0.438626
.nodeset v(xbufq.top2)=2.24786
.nodeset v(xbufq.tp)=0.434491
.nodeset v(xbufq.vbc)=1.50147
.nodeset v(xc0.even)=1.22034
.nodeset v(xc0.ke)=0.218609
.nodeset v(xc0.ko)=0.178356
.nodeset v(xc0.odd)=1.16841
.nodeset v(xcm1.even)=1.11493
.nodeset v(xcm1.ke)=0.188986
.nodeset v(xcm1.ko)=0.285518
.nodeset v(xcm1.odd)=1.23584
.nodeset v(xcmh.even)=1.18055
.nodeset v(xcmh.ke)=0.241185
.nodeset v(xcmh.ko)=0.285835
.nodeset v(xcmh.odd)=1.23623
.nodeset v(xcp1.even)=1.16381
.nodeset v(xcp1.ke)=0.226186
.nodeset v(xcp1.ko)=0.270471
.nodeset v(xcp1.odd)=1.21941
.nodeset v(xcph.even)=1.21628
.nodeset v(xcph.ke)=0.233592
.nodeset v(xcph.ko)=0.193622
.nodeset v(xcph.odd)=1.16526
.nodeset v(xd0.b0n)=2.36077e-09
.nodeset v(xd0.b1n)=1.14
.nodeset v(xd0.b2n)=1.14
.nodeset v(xd0.b3n)=1.14
.nodeset v(xd0.bias)=0.423533
.nodeset v(xd0.d0)=0.0942319
.nodeset v(xd0.d1)=1.40208e-09
.nodeset v(xd0.d2)=1.4021e-09
.nodeset v(xd0.d3)=1.40211e-09
.nodeset v(xd0.g0)=0.725917
.nodeset v(xd0.g1)=1.946e-09
.nodeset v(xd0.g2)=2.40469e-09
.nodeset v(xd0.g3)=3.32206e-09
.nodeset v(xd0.ndio)=0.0925928
.nodeset v(xd0.pref)=0.519112
.nodeset v(xd0.vcas)=0.725925
.nodeset v(xdm1.b0n)=1.14
.nodeset v(xdm1.b1n)=2.36069e-09
.nodeset v(xdm1.b2n)=1.14
.nodeset v(xdm1.b3n)=2.36069e-09
.nodeset v(xdm1.bias)=0.423535
.nodeset v(xdm1.d0)=1.39843e-09
.nodeset v(xdm1.d1)=0.0910373
.nodeset v(xdm1.d2)=1.39903e-09
.nodeset v(xdm1.d3)=0.0910373
.nodeset v(xdm1.g0)=1.50211e-09
.nodeset v(xdm1.g1)=0.725902
.nodeset v(xdm1.g2)=1.54652e-09
.nodeset v(xdm1.g3)=0.725902
.nodeset v(xdm1.ndio)=0.0925801
.nodeset v(xdm1.pref)=0.519112
.nodeset v(xdm1.vcas)=0.72591
.nodeset v(xdmh.b0n)=2.36077e-09
.nodeset v(xdmh.b1n)=1.14
.nodeset v(xdmh.b2n)=1.14
.nodeset v(xdmh.b3n)=1.14
.nodeset v(xdmh.bias)=0.423533
.nodeset v(xdmh.d0)=0.0942192
.nodeset v(xdmh.d1)=1.40172e-09
.nodeset v(xdmh.d2)=1.40191e-09
.nodeset v(xdmh.d3)=1.40201e-09
.nodeset v(xdmh.g0)=0.725917
.nodeset v(xdmh.g1)=1.5331e-09
.nodeset v(xdmh.g2)=1.57889e-09
.nodeset v(xdmh.g3)=1.67048e-09
.nodeset v(xdmh.ndio)=0.0925925
.nodeset v(xdmh.pref)=0.519112
.nodeset v(xdmh.vcas)=0.725925
.nodeset v(xdp1.b0n)=2.36077e-09
.nodeset v(xdp1.b1n)=1.14
.nodeset v(xdp1.b2n)=1.14
.nodeset v(xdp1.b3n)=1.14
.nodeset v(xdp1.bias)=0.423533
.nodeset v(xdp1.d0)=0.0942275
.nodeset v(xdp1.d1)=1.40192e-09
.nodeset v(xdp1.d2)=1.40202e-09
.nodeset v(xdp1.d3)=1.40206e-09
.nodeset v(xdp1.g0)=0.725917
.nodeset v(xdp1.g1)=1.579e-09
.nodeset v(xdp1.g2)=1.67068e-09
.nodeset v(xdp1.g3)=1.85405e-09
.nodeset v(xdp1.ndio)=0.0925925
.nodeset v(xdp1.pref)=0.519112
.nodeset v(xdp1.vcas)=0.725925
.nodeset v(xdph.b0n)=2.36077e-09
.nodeset v(xdph.b1n)=1.14
.nodeset v(xdph.b2n)=1.14
.nodeset v(xdph.b3n)=1.14
.nodeset v(xdph.bias)=0.423533
.nodeset v(xdph.d0)=0.0942231
.nodeset v(xdph.d1)=1.40204e-09
.nodeset v(xdph.d2)=1.40207e-09
.nodeset v(xdph.d3)=1.40209e-09
.nodeset v(xdph.g0)=0.725917
.nodeset v(xdph.g1)=1.7622e-09
.nodeset v(xdph.g2)=2.03709e-09
.nodeset v(xdph.g3)=2.58687e-09
.nodeset v(xdph.ndio)=0.0925926
.nodeset v(xdph.pref)=0.519112
.nodeset v(xdph.vcas)=0.725925
.nodeset v(xle1.hld)=1.40822
.nodeset v(xle1.tail)=0.347825
.nodeset v(xle1.trk)=1.62049
.nodeset v(xle2.hld)=1.62014
.nodeset v(xle2.tail)=0.347978
.nodeset v(xle2.trk)=1.40821
.nodeset v(xle3.hld)=1.62044
.nodeset v(xle3.tail)=0.347831
.nodeset v(xle3.trk)=1.4087
.nodeset v(xle4.hld)=1.40868
.nodeset v(xle4.tail)=0.347984
.nodeset v(xle4.trk)=1.6206
.nodeset v(xle5.hld)=1.4087
.nodeset v(xle5.tail)=0.347831
.nodeset v(xle5.trk)=1.61998
.nodeset v(xlo1.hld)=1.62048
.nodeset v(xlo1.tail)=0.347834
.nodeset v(xlo1.trk)=1.40898
.nodeset v(xlo2.hld)=1.4087
.nodeset v(xlo2.tail)=0.347984
.nodeset v(xlo2.trk)=1.62063
.nodeset v(xlo3.hld)=1.40818
.nodeset v(xlo3.tail)=0.347824
.nodeset v(xlo3.trk)=1.61999
.nodeset v(xlo4.hld)=1.62013
.nodeset v(xlo4.tail)=0.347978
.nodeset v(xlo4.trk)=1.40818
.nodeset v(xlo5.hld)=1.62048
.nodeset v(xlo5.tail)=0.34783
.nodeset v(xlo5.trk)=1.40869
.nodeset v(xlu0.in_b)=1.38166e-09
.nodeset v(xlu0.node)=2.37485
.nodeset v(xlu0.node_b)=2.67652e-12
.nodeset v(xlu1.in_b)=1.13999
.nodeset v(xlu1.node)=2.67666e-12
.nodeset v(xlu1.node_b)=2.37485
.nodeset v(xlu2.in_b)=1.13999
.nodeset v(xlu2.node)=2.6765e-12
.nodeset v(xlu2.node_b)=2.37485
.nodeset v(xlu3.in_b)=1.13999
.nodeset v(xlu3.node)=2.67666e-12
.nodeset v(xlu3.node_b)=2.37485
.nodeset v(xlu4.in_b)=1.13999
.nodeset v(xlu4.node)=2.67666e-12
.nodeset v(xlu4.node_b)=2.37485
.nodeset v(xlu5.in_b)=1.38166e-09
.nodeset v(xlu5.node)=2.37485
.nodeset v(xlu5.node_b)=2.67652e-12
.nodeset v(xpe0.a_n)=1.1878
.nodeset v(xpe0.a_p)=1.478
.nodeset v(xpe0.c_n)=1.2637
.nodeset v(xpe0.c_p)=1.37118
.nodeset v(xpe0.cb)=2.18282
.nodeset v(xpe0.mid)=0.531328
.nodeset v(xpe0.tail_s)=0.559824
.nodeset v(xpe0.tail_x)=0.66635
.nodeset v(xpe0.top)=2.03947
.nodeset v(xpem1.a_n)=1.22284
.nodeset v(xpem1.a_p)=1.5149
.nodeset v(xpem1.c_n)=1.25983
.nodeset v(xpem1.c_p)=1.36702
.nodeset v(xpem1.cb)=2.18014
.nodeset v(xpem1.mid)=0.565148
.nodeset v(xpem1.tail_s)=0.59521
.nodeset v(xpem1.tail_x)=0.70177
.nodeset v(xpem1.top)=2.03476
.nodeset v(xpemh.a_n)=1.22282
.nodeset v(xpemh.a_p)=1.51538
.nodeset v(xpemh.c_n)=1.26001
.nodeset v(xpemh.c_p)=1.36719
.nodeset v(xpemh.cb)=2.18032
.nodeset v(xpemh.mid)=0.565597
.nodeset v(xpemh.tail_s)=0.59568
.nodeset v(xpemh.tail_x)=0.702237
.nodeset v(xpemh.top)=2.03508
.nodeset v(xpep1.a_n)=1.22284
.nodeset v(xpep1.a_p)=1.51538
.nodeset v(xpep1.c_n)=1.25998
.nodeset v(xpep1.c_p)=1.36717
.nodeset v(xpep1.cb)=2.1803
.nodeset v(xpep1.mid)=0.565597
.nodeset v(xpep1.tail_s)=0.59568
.nodeset v(xpep1.tail_x)=0.702238
.nodeset v(xpep1.top)=2.03504
.nodeset v(xpeph.a_n)=1.20661
.nodeset v(xpeph.a_p)=1.4982
.nodeset v(xpeph.c_n)=1.26158
.nodeset v(xpeph.c_p)=1.36896
.nodeset v(xpeph.cb)=2.18134
.nodeset v(xpeph.mid)=0.549869
.nodeset v(xpeph.tail_s)=0.579205
.nodeset v(xpeph.tail_x)=0.68581
.nodeset v(xpeph.top)=2.03687
.nodeset v(xpo0.a_n)=1.47705
.nodeset v(xpo0.a_p)=1.1878
.nodeset v(xpo0.c_n)=1.37123
.nodeset v(xpo0.c_p)=1.26375
.nodeset v(xpo0.cb)=2.18285
.nodeset v(xpo0.mid)=0.53044
.nodeset v(xpo0.tail_s)=0.558897
.nodeset v(xpo0.tail_x)=0.665427
.nodeset v(xpo0.top)=2.03952
.nodeset v(xpom1.a_n)=1.51586
.nodeset v(xpom1.a_p)=1.22284
.nodeset v(xpom1.c_n)=1.36716
.nodeset v(xpom1.c_p)=1.25998
.nodeset v(xpom1.cb)=2.18031
.nodeset v(xpom1.mid)=0.566044
.nodeset v(xpom1.tail_s)=0.596148
.nodeset v(xpom1.tail_x)=0.702704
.nodeset v(xpom1.top)=2.03505
.nodeset v(xpomh.a_n)=1.51538
.nodeset v(xpomh.a_p)=1.22282
.nodeset v(xpomh.c_n)=1.36721
.nodeset v(xpomh.c_p)=1.26003
.nodeset v(xpomh.cb)=2.18035
.nodeset v(xpomh.mid)=0.565597
.nodeset v(xpomh.tail_s)=0.59568
.nodeset v(xpomh.tail_x)=0.702237
.nodeset v(xpomh.top)=2.03512
.nodeset v(xpop1.a_n)=1.51586
.nodeset v(xpop1.a_p)=1.22284
.nodeset v(xpop1.c_n)=1.36715
.nodeset v(xpop1.c_p)=1.25998
.nodeset v(xpop1.cb)=2.1803
.nodeset v(xpop1.mid)=0.566044
.nodeset v(xpop1.tail_s)=0.596149
.nodeset v(xpop1.tail_x)=0.702704
.nodeset v(xpop1.top)=2.03505
.nodeset v(xpoph.a_n)=1.4982
.nodeset v(xpoph.a_p)=1.20661
.nodeset v(xpoph.c_n)=1.36889
.nodeset v(xpoph.c_p)=1.26151
.nodeset v(xpoph.cb)=2.18127
.nodeset v(xpoph.mid)=0.549869
.nodeset v(xpoph.tail_s)=0.579205
.nodeset v(xpoph.tail_x)=0.68581
.nodeset v(xpoph.top)=2.03676
.nodeset v(xs0.in_b)=1.13999
.nodeset v(xs0.node)=2.67666e-12
.nodeset v(xs0.node_b)=2.37485
.nodeset v(xsm1.in_b)=1.13999
.nodeset v(xsm1.node)=2.67666e-12
.nodeset v(xsm1.node_b)=2.37485
.nodeset v(xsmh.in_b)=1.13999
.nodeset v(xsmh.node)=2.67666e-12
.nodeset v(xsmh.node_b)=2.37485
.nodeset v(xsp1.in_b)=1.13999
.nodeset v(xsp1.node)=2.67666e-12
.nodeset v(xsp1.node_b)=2.37485
.nodeset v(xsph.in_b)=1.13999
.nodeset v(xsph.node)=2.67666e-12
.nodeset v(xsph.node_b)=2.37485
.nodeset v(xt0.g0)=2.3748
.nodeset v(xt0.g1)=0
.nodeset v(xt0.g2)=0
.nodeset v(xt0.g3)=2.3748
.nodeset v(xt0.s0n)=2.36294
.nodeset v(xt0.s0p)=2.34716
.nodeset v(xt0.s1n)=2.36908
.nodeset v(xt0.s1p)=2.36131
.nodeset v(xt0.s2n)=2.36909
.nodeset v(xt0.s2p)=2.36133
.nodeset v(xt0.s3n)=2.36295
.nodeset v(xt0.s3p)=2.34716
.nodeset v(xtm1.g0)=2.3748
.nodeset v(xtm1.g1)=0
.nodeset v(xtm1.g2)=0
.nodeset v(xtm1.g3)=2.3748
.nodeset v(xtm1.s0n)=2.3505
.nodeset v(xtm1.s0p)=2.3662
.nodeset v(xtm1.s1n)=2.36295
.nodeset v(xtm1.s1p)=2.37068
.nodeset v(xtm1.s2n)=2.36297
.nodeset v(xtm1.s2p)=2.37068
.nodeset v(xtm1.s3n)=2.35051
.nodeset v(xtm1.s3p)=2.3662
.nodeset v(xtmh.g0)=2.3748
.nodeset v(xtmh.g1)=0
.nodeset v(xtmh.g2)=0
.nodeset v(xtmh.g3)=2.3748
.nodeset v(xtmh.s0n)=2.3723
.nodeset v(xtmh.s0p)=2.37388
.nodeset v(xtmh.s1n)=2.37367
.nodeset v(xtmh.s1p)=2.37445
.nodeset v(xtmh.s2n)=2.37368
.nodeset v(xtmh.s2p)=2.37445
.nodeset v(xtmh.s3n)=2.3723
.nodeset v(xtmh.s3p)=2.37388
.nodeset v(xtp1.g0)=2.3748
.nodeset v(xtp1.g1)=0
.nodeset v(xtp1.g2)=0
.nodeset v(xtp1.g3)=2.3748
.nodeset v(xtp1.s0n)=2.36954
.nodeset v(xtp1.s0p)=2.3727
.nodeset v(xtp1.s1n)=2.37232
.nodeset v(xtp1.s1p)=2.37387
.nodeset v(xtp1.s2n)=2.37232
.nodeset v(xtp1.s2p)=2.37387
.nodeset v(xtp1.s3n)=2.36954
.nodeset v(xtp1.s3p)=2.3727
.nodeset v(xtph.g0)=2.3748
.nodeset v(xtph.g1)=0
.nodeset v(xtph.g2)=0
.nodeset v(xtph.g3)=2.3748
.nodeset v(xtph.s0n)=2.36763
.nodeset v(xtph.s0p)=2.35816
.nodeset v(xtph.s1n)=2.37138
.nodeset v(xtph.s1p)=2.36672
.nodeset v(xtph.s2n)=2.37139
.nodeset v(xtph.s2p)=2.36673
.nodeset v(xtph.s3n)=2.36763
.nodeset v(xtph.s3p)=2.35816
.nodeset v(yen_0)=1.81179
.nodeset v(yen_m1)=1.80443
.nodeset v(yen_mh)=1.80472
.nodeset v(yen_p1)=1.80468
.nodeset v(yen_ph)=1.80755
.nodeset v(yep_0)=2.03549
.nodeset v(yep_m1)=2.0302
.nodeset v(yep_mh)=2.0308
.nodeset v(yep_p1)=2.03073
.nodeset v(yep_ph)=2.03275
.nodeset v(yon_0)=2.03548
.nodeset v(yon_m1)=2.03079
.nodeset v(yon_mh)=2.03087
.nodeset v(yon_p1)=2.03079
.nodeset v(yon_ph)=2.03256
.nodeset v(yop_0)=1.81193
.nodeset v(yop_m1)=1.80464
.nodeset v(yop_mh)=1.80475
.nodeset v(yop_p1)=1.80464
.nodeset v(yop_ph)=1.80743
