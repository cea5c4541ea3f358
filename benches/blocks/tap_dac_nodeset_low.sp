* ==============================================================================
* tap_dac_nodeset_low.sp : tap_dac_tb operating point start values, cold corner
* ==============================================================================

* Generated, do not edit. Written by benches/blocks/tap_nodeset.py with
*   signoff sim benches/blocks/tap_nodeset.toml tap_dac_nodeset --corner cold
*   cp build/signoff/tap_nodeset.sim.tap_dac_nodeset/spec/tap_dac_nodeset/cold/tap_dac_nodeset*.sp benches/blocks/
* State: codes 1, both streams high.
* Seeded from tap_dac_nodeset_low.sp. Delete the stored file first for a
* start from the next seed.
.nodeset v(cki_n)=2.27493
.nodeset v(cki_p)=2.075
.nodeset v(ckq_n)=2.27493
.nodeset v(ckq_p)=2.075
.nodeset v(dh0)=2.37498
.nodeset v(dh0_b)=3.59017e-12
.nodeset v(dh1)=2.37498
.nodeset v(dh1_b)=3.59031e-12
.nodeset v(dh2)=3.59019e-12
.nodeset v(dh2_b)=2.37498
.nodeset v(dh3)=3.59019e-12
.nodeset v(dh3_b)=2.37498
.nodeset v(dh4)=2.37498
.nodeset v(dh4_b)=3.59017e-12
.nodeset v(dh5)=2.37498
.nodeset v(dh5_b)=3.59017e-12
.nodeset v(e0_n)=2.07637
.nodeset v(e0_p)=2.37492
.nodeset v(e_n)=2.075
.nodeset v(e_p)=2.375
.nodeset v(em1_n)=2.07639
.nodeset v(em1_p)=2.37449
.nodeset v(em2_n)=2.07642
.nodeset v(em2_p)=2.374
.nodeset v(ep1_n)=2.07637
.nodeset v(ep1_p)=2.37447
.nodeset v(ep2_n)=2.07642
.nodeset v(ep2_p)=2.37449
.nodeset v(iref)=0.50601
.nodeset v(ki_n)=1.30889
.nodeset v(ki_p)=1.10225
.nodeset v(kq_n)=1.30872
.nodeset v(kq_p)=1.10225
.nodeset v(neg0)=3.59019e-12
.nodeset v(negm1)=3.59019e-12
.nodeset v(negmh)=3.5902e-12
.nodeset v(negp1)=3.59019e-12
.nodeset v(negph)=3.59019e-12
.nodeset v(o0_n)=2.37394
.nodeset v(o0_p)=2.07637
.nodeset v(o_n)=2.075
.nodeset v(o_p)=2.37477
.nodeset v(om1_n)=2.37435
.nodeset v(om1_p)=2.07653
.nodeset v(om2_n)=2.07642
.nodeset v(om2_p)=2.37498
.nodeset v(op1_n)=2.37447
.nodeset v(op1_p)=2.07638
.nodeset v(op2_n)=2.37498
.nodeset v(op2_p)=2.07642
.nodeset v(p0_n)=2.36295
.nodeset v(p0_p)=2.34716
.nodeset v(pm1_n)=2.37218
.nodeset v(pm1_p)=2.37401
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
.nodeset v(t0)=0.460008
.nodeset v(tm1)=0.459891
.nodeset v(tmh)=0.459716
.nodeset v(tp1)=0.459913
.nodeset v(tph)=0.459799
.nodeset v(vbn)=0.505971
.nodeset v(xbufi.dc0)=1.32601
.nodeset v(xbufi.dc1)=1.32602
.nodeset v(xbufi.dc2)=1.31989
.nodeset v(xbufi.dc3)=1.3199
.nodeset v(xbufi.dc4)=1.32603
.nodeset v(xbufi.dc5)=1.32604
.nodeset v(xbufi.dd0)=0.504936
.nodeset v(xbufi.dd1)=0.504941
.nodeset v(xbufi.dd2)=0.504797
.nodeset v(xbufi.dd3)=0.504798
.nodeset v(xbufi.dd4)=0.504946
.nodeset v(xbufi.dd5)=0.504946
.nodeset v(xbufi.ddf)=0.525023
.nodeset v(xbufi.e1)=1.33281
.nodeset v(xbufi.e2)=1.32152
.nodeset v(xbufi.nbc)=0.476533
.nodeset v(xbufi.s1_n)=2.2632
.nodeset v(xbufi.s1_p)=2.048
.nodeset v(xbufi.s2_n)=2.24737
.nodeset v(xbufi.s2_p)=2.03826
.nodeset v(xbufi.t1)=0.439091
.nodeset v(xbufi.t2)=0.438876
.nodeset v(xbufi.tn)=0.438635
.nodeset v(xbufi.top2)=2.24789
.nodeset v(xbufi.tp)=0.4345
.nodeset v(xbufi.vbc)=1.50147
.nodeset v(xbufq.dc0)=1.32601
.nodeset v(xbufq.dc1)=1.32602
.nodeset v(xbufq.dc2)=1.31989
.nodeset v(xbufq.dc3)=1.3199
.nodeset v(xbufq.dc4)=1.32603
.nodeset v(xbufq.dc5)=1.32604
.nodeset v(xbufq.dd0)=0.504936
.nodeset v(xbufq.dd1)=0.504941
.nodeset v(xbufq.dd2)=0.504797
.nodeset v(xbufq.dd3)=0.504798
.nodeset v(xbufq.dd4)=0.504946
.nodeset v(xbufq.dd5)=0.504946
.nodeset v(xbufq.ddf)=0.525023
.nodeset v(xbufq.e1)=1.33281
.nodeset v(xbufq.e2)=1.32152
.nodeset v(xbufq.nbc)=0.476533
.nodeset v(xbufq.s1_n)=2.2632
.nodeset v(xbufq.s1_p)=2.048
.nodeset v(xbufq.s2_n)=2.24737
.nodeset v(xbufq.s2_p)=2.03826
.nodeset v(xbufq.t1)=0.439091
.nodeset v(xbufq.t2)=0.438876
.nodeset v(xbufq.tn)=0.438632
.nodeset v(xbufq.top2)=2.24789
.nodeset v(xbufq.tp)=0.4345
.nodeset v(xbufq.vbc)=1.50147
.nodeset v(xc0.even)=1.22251
.nodeset v(xc0.ke)=0.220313
.nodeset v(xc0.ko)=0.180089
.nodeset v(xc0.odd)=1.17066
.nodeset v(xcm1.even)=1.18064
.nodeset v(xcm1.ke)=0.241263
.nodeset v(xcm1.ko)=0.285798
.nodeset v(xcm1.odd)=1.23618
.nodeset v(xcmh.even)=1.18057
.nodeset v(xcmh.ke)=0.241206
.nodeset v(xcmh.ko)=0.285872
.nodeset v(xcmh.odd)=1.23627
.nodeset v(xcp1.even)=1.16383
.nodeset v(xcp1.ke)=0.226207
.nodeset v(xcp1.ko)=0.270492
.nodeset v(xcp1.odd)=1.21943
.nodeset v(xcph.even)=1.21781
.nodeset v(xcph.ke)=0.234804
.nodeset v(xcph.ko)=0.19488
.nodeset v(xcph.odd)=1.16687
.nodeset v(xd0.b0n)=2.36071e-09
.nodeset v(xd0.b1n)=1.14
.nodeset v(xd0.b2n)=1.14
.nodeset v(xd0.b3n)=1.14
.nodeset v(xd0.bias)=0.423531
.nodeset v(xd0.d0)=0.0942267
.nodeset v(xd0.d1)=1.40208e-09
.nodeset v(xd0.d2)=1.4021e-09
.nodeset v(xd0.d3)=1.40211e-09
.nodeset v(xd0.g0)=0.725906
.nodeset v(xd0.g1)=1.94606e-09
.nodeset v(xd0.g2)=2.40481e-09
.nodeset v(xd0.g3)=3.32231e-09
.nodeset v(xd0.ndio)=0.0925866
.nodeset v(xd0.pref)=0.519118
.nodeset v(xd0.vcas)=0.725914
.nodeset v(xdm1.b0n)=2.36071e-09
.nodeset v(xdm1.b1n)=1.14
.nodeset v(xdm1.b2n)=1.14
.nodeset v(xdm1.b3n)=1.14
.nodeset v(xdm1.bias)=0.423531
.nodeset v(xdm1.d0)=0.0942212
.nodeset v(xdm1.d1)=1.40173e-09
.nodeset v(xdm1.d2)=1.40192e-09
.nodeset v(xdm1.d3)=1.40202e-09
.nodeset v(xdm1.g0)=0.725906
.nodeset v(xdm1.g1)=1.53315e-09
.nodeset v(xdm1.g2)=1.57899e-09
.nodeset v(xdm1.g3)=1.67068e-09
.nodeset v(xdm1.ndio)=0.0925863
.nodeset v(xdm1.pref)=0.519118
.nodeset v(xdm1.vcas)=0.725914
.nodeset v(xdmh.b0n)=2.36071e-09
.nodeset v(xdmh.b1n)=1.14
.nodeset v(xdmh.b2n)=1.14
.nodeset v(xdmh.b3n)=1.14
.nodeset v(xdmh.bias)=0.423531
.nodeset v(xdmh.d0)=0.0942133
.nodeset v(xdmh.d1)=1.40172e-09
.nodeset v(xdmh.d2)=1.40191e-09
.nodeset v(xdmh.d3)=1.40201e-09
.nodeset v(xdmh.g0)=0.725906
.nodeset v(xdmh.g1)=1.5331e-09
.nodeset v(xdmh.g2)=1.5789e-09
.nodeset v(xdmh.g3)=1.67049e-09
.nodeset v(xdmh.ndio)=0.0925863
.nodeset v(xdmh.pref)=0.519118
.nodeset v(xdmh.vcas)=0.725914
.nodeset v(xdp1.b0n)=2.36071e-09
.nodeset v(xdp1.b1n)=1.14
.nodeset v(xdp1.b2n)=1.14
.nodeset v(xdp1.b3n)=1.14
.nodeset v(xdp1.bias)=0.423531
.nodeset v(xdp1.d0)=0.0942222
.nodeset v(xdp1.d1)=1.40192e-09
.nodeset v(xdp1.d2)=1.40202e-09
.nodeset v(xdp1.d3)=1.40206e-09
.nodeset v(xdp1.g0)=0.725906
.nodeset v(xdp1.g1)=1.57901e-09
.nodeset v(xdp1.g2)=1.6707e-09
.nodeset v(xdp1.g3)=1.8541e-09
.nodeset v(xdp1.ndio)=0.0925863
.nodeset v(xdp1.pref)=0.519118
.nodeset v(xdp1.vcas)=0.725914
.nodeset v(xdph.b0n)=2.36071e-09
.nodeset v(xdph.b1n)=1.14
.nodeset v(xdph.b2n)=1.14
.nodeset v(xdph.b3n)=1.14
.nodeset v(xdph.bias)=0.423531
.nodeset v(xdph.d0)=0.0942173
.nodeset v(xdph.d1)=1.40204e-09
.nodeset v(xdph.d2)=1.40208e-09
.nodeset v(xdph.d3)=1.40209e-09
.nodeset v(xdph.g0)=0.725906
.nodeset v(xdph.g1)=1.76221e-09
.nodeset v(xdph.g2)=2.03711e-09
.nodeset v(xdph.g3)=2.58692e-09
.nodeset v(xdph.ndio)=0.0925864
.nodeset v(xdph.pref)=0.519118
.nodeset v(xdph.vcas)=0.725914
.nodeset v(xle1.hld)=1.40823
.nodeset v(xle1.tail)=0.347834
.nodeset v(xle1.trk)=1.62038
.nodeset v(xle2.hld)=1.62004
.nodeset v(xle2.tail)=0.348
.nodeset v(xle2.trk)=1.40822
.nodeset v(xle3.hld)=1.6203
.nodeset v(xle3.tail)=0.347839
.nodeset v(xle3.trk)=1.40871
.nodeset v(xle4.hld)=1.40868
.nodeset v(xle4.tail)=0.348006
.nodeset v(xle4.trk)=1.62047
.nodeset v(xle5.hld)=1.40871
.nodeset v(xle5.tail)=0.347839
.nodeset v(xle5.trk)=1.61986
.nodeset v(xlo1.hld)=1.62037
.nodeset v(xlo1.tail)=0.347843
.nodeset v(xlo1.trk)=1.40898
.nodeset v(xlo2.hld)=1.40856
.nodeset v(xlo2.tail)=0.348005
.nodeset v(xlo2.trk)=1.62056
.nodeset v(xlo3.hld)=1.40816
.nodeset v(xlo3.tail)=0.347833
.nodeset v(xlo3.trk)=1.61973
.nodeset v(xlo4.hld)=1.62001
.nodeset v(xlo4.tail)=0.348
.nodeset v(xlo4.trk)=1.40816
.nodeset v(xlo5.hld)=1.62037
.nodeset v(xlo5.tail)=0.347839
.nodeset v(xlo5.trk)=1.40868
.nodeset v(xlu0.in_b)=1.38166e-09
.nodeset v(xlu0.node)=2.37485
.nodeset v(xlu0.node_b)=2.6765e-12
.nodeset v(xlu1.in_b)=1.38166e-09
.nodeset v(xlu1.node)=2.37485
.nodeset v(xlu1.node_b)=2.6765e-12
.nodeset v(xlu2.in_b)=1.13999
.nodeset v(xlu2.node)=2.67662e-12
.nodeset v(xlu2.node_b)=2.37485
.nodeset v(xlu3.in_b)=1.13999
.nodeset v(xlu3.node)=2.67663e-12
.nodeset v(xlu3.node_b)=2.37485
.nodeset v(xlu4.in_b)=1.38166e-09
.nodeset v(xlu4.node)=2.37485
.nodeset v(xlu4.node_b)=2.6765e-12
.nodeset v(xlu5.in_b)=1.38166e-09
.nodeset v(xlu5.node)=2.37485
.nodeset v(xlu5.node_b)=2.6765e-12
.nodeset v(xpe0.a_n)=1.17476
.nodeset v(xpe0.a_p)=1.46319
.nodeset v(xpe0.c_n)=1.26535
.nodeset v(xpe0.c_p)=1.37288
.nodeset v(xpe0.cb)=2.18403
.nodeset v(xpe0.mid)=0.517681
.nodeset v(xpe0.tail_s)=0.545582
.nodeset v(xpe0.tail_x)=0.652033
.nodeset v(xpe0.top)=2.04158
.nodeset v(xpem1.a_n)=1.22286
.nodeset v(xpem1.a_p)=1.5149
.nodeset v(xpem1.c_n)=1.26007
.nodeset v(xpem1.c_p)=1.36725
.nodeset v(xpem1.cb)=2.18038
.nodeset v(xpem1.mid)=0.565154
.nodeset v(xpem1.tail_s)=0.595214
.nodeset v(xpem1.tail_x)=0.70177
.nodeset v(xpem1.top)=2.03517
.nodeset v(xpemh.a_n)=1.22283
.nodeset v(xpemh.a_p)=1.51538
.nodeset v(xpemh.c_n)=1.26002
.nodeset v(xpemh.c_p)=1.3672
.nodeset v(xpemh.cb)=2.18034
.nodeset v(xpemh.mid)=0.565601
.nodeset v(xpemh.tail_s)=0.595682
.nodeset v(xpemh.tail_x)=0.702237
.nodeset v(xpemh.top)=2.0351
.nodeset v(xpep1.a_n)=1.22286
.nodeset v(xpep1.a_p)=1.51538
.nodeset v(xpep1.c_n)=1.26
.nodeset v(xpep1.c_p)=1.36718
.nodeset v(xpep1.cb)=2.18031
.nodeset v(xpep1.mid)=0.565601
.nodeset v(xpep1.tail_s)=0.595683
.nodeset v(xpep1.tail_x)=0.702238
.nodeset v(xpep1.top)=2.03506
.nodeset v(xpeph.a_n)=1.19604
.nodeset v(xpeph.a_p)=1.48668
.nodeset v(xpeph.c_n)=1.26278
.nodeset v(xpeph.c_p)=1.37022
.nodeset v(xpeph.cb)=2.18217
.nodeset v(xpeph.mid)=0.539303
.nodeset v(xpeph.tail_s)=0.568154
.nodeset v(xpeph.tail_x)=0.674721
.nodeset v(xpeph.top)=2.03834
.nodeset v(xpo0.a_n)=1.46224
.nodeset v(xpo0.a_p)=1.17476
.nodeset v(xpo0.c_n)=1.37296
.nodeset v(xpo0.c_p)=1.26542
.nodeset v(xpo0.cb)=2.18407
.nodeset v(xpo0.mid)=0.516797
.nodeset v(xpo0.tail_s)=0.544661
.nodeset v(xpo0.tail_x)=0.651117
.nodeset v(xpo0.top)=2.04166
.nodeset v(xpom1.a_n)=1.22286
.nodeset v(xpom1.a_p)=1.51586
.nodeset v(xpom1.c_n)=1.25999
.nodeset v(xpom1.c_p)=1.36717
.nodeset v(xpom1.cb)=2.18032
.nodeset v(xpom1.mid)=0.566048
.nodeset v(xpom1.tail_s)=0.596151
.nodeset v(xpom1.tail_x)=0.702704
.nodeset v(xpom1.top)=2.03507
.nodeset v(xpomh.a_n)=1.51524
.nodeset v(xpomh.a_p)=1.22297
.nodeset v(xpomh.c_n)=1.36724
.nodeset v(xpomh.c_p)=1.26006
.nodeset v(xpomh.cb)=2.18037
.nodeset v(xpomh.mid)=0.565471
.nodeset v(xpomh.tail_s)=0.595546
.nodeset v(xpomh.tail_x)=0.702102
.nodeset v(xpomh.top)=2.03516
.nodeset v(xpop1.a_n)=1.51586
.nodeset v(xpop1.a_p)=1.22286
.nodeset v(xpop1.c_n)=1.36717
.nodeset v(xpop1.c_p)=1.25999
.nodeset v(xpop1.cb)=2.18031
.nodeset v(xpop1.mid)=0.566049
.nodeset v(xpop1.tail_s)=0.596152
.nodeset v(xpop1.tail_x)=0.702704
.nodeset v(xpop1.top)=2.03507
.nodeset v(xpoph.a_n)=1.48668
.nodeset v(xpoph.a_p)=1.19604
.nodeset v(xpoph.c_n)=1.37018
.nodeset v(xpoph.c_p)=1.26274
.nodeset v(xpoph.cb)=2.18213
.nodeset v(xpoph.mid)=0.539302
.nodeset v(xpoph.tail_s)=0.568153
.nodeset v(xpoph.tail_x)=0.674721
.nodeset v(xpoph.top)=2.03826
.nodeset v(xq0.b0n)=2.3605e-09
.nodeset v(xq0.b1n)=2.3605e-09
.nodeset v(xq0.b2n)=2.3605e-09
.nodeset v(xq0.b3n)=2.3605e-09
.nodeset v(xq0.bias)=0.423536
.nodeset v(xq0.d0)=0.0959462
.nodeset v(xq0.d1)=0.0959462
.nodeset v(xq0.d2)=0.0959461
.nodeset v(xq0.d3)=0.0959461
.nodeset v(xq0.g0)=0.725862
.nodeset v(xq0.g1)=0.725862
.nodeset v(xq0.g2)=0.725862
.nodeset v(xq0.g3)=0.725862
.nodeset v(xq0.ndio)=0.092549
.nodeset v(xq0.pref)=0.519118
.nodeset v(xq0.vcas)=0.72587
.nodeset v(xqm1.b0n)=2.3605e-09
.nodeset v(xqm1.b1n)=2.3605e-09
.nodeset v(xqm1.b2n)=2.3605e-09
.nodeset v(xqm1.b3n)=2.3605e-09
.nodeset v(xqm1.bias)=0.423536
.nodeset v(xqm1.d0)=0.0959464
.nodeset v(xqm1.d1)=0.0959465
.nodeset v(xqm1.d2)=0.0959465
.nodeset v(xqm1.d3)=0.0959465
.nodeset v(xqm1.g0)=0.725862
.nodeset v(xqm1.g1)=0.725862
.nodeset v(xqm1.g2)=0.725862
.nodeset v(xqm1.g3)=0.725862
.nodeset v(xqm1.ndio)=0.0925493
.nodeset v(xqm1.pref)=0.519118
.nodeset v(xqm1.vcas)=0.725871
.nodeset v(xqmh.b0n)=2.3605e-09
.nodeset v(xqmh.b1n)=2.3605e-09
.nodeset v(xqmh.b2n)=2.3605e-09
.nodeset v(xqmh.b3n)=2.3605e-09
.nodeset v(xqmh.bias)=0.423536
.nodeset v(xqmh.d0)=0.0959464
.nodeset v(xqmh.d1)=0.0959465
.nodeset v(xqmh.d2)=0.0959465
.nodeset v(xqmh.d3)=0.0959465
.nodeset v(xqmh.g0)=0.725862
.nodeset v(xqmh.g1)=0.725862
.nodeset v(xqmh.g2)=0.725862
.nodeset v(xqmh.g3)=0.725862
.nodeset v(xqmh.ndio)=0.0925493
.nodeset v(xqmh.pref)=0.519118
.nodeset v(xqmh.vcas)=0.725871
.nodeset v(xqp1.b0n)=2.3605e-09
.nodeset v(xqp1.b1n)=2.3605e-09
.nodeset v(xqp1.b2n)=2.3605e-09
.nodeset v(xqp1.b3n)=2.3605e-09
.nodeset v(xqp1.bias)=0.423536
.nodeset v(xqp1.d0)=0.0959464
.nodeset v(xqp1.d1)=0.0959465
.nodeset v(xqp1.d2)=0.0959465
.nodeset v(xqp1.d3)=0.0959464
.nodeset v(xqp1.g0)=0.725862
.nodeset v(xqp1.g1)=0.725862
.nodeset v(xqp1.g2)=0.725862
.nodeset v(xqp1.g3)=0.725862
.nodeset v(xqp1.ndio)=0.0925493
.nodeset v(xqp1.pref)=0.519118
.nodeset v(xqp1.vcas)=0.72587
.nodeset v(xqph.b0n)=2.3605e-09
.nodeset v(xqph.b1n)=2.3605e-09
.nodeset v(xqph.b2n)=2.3605e-09
.nodeset v(xqph.b3n)=2.3605e-09
.nodeset v(xqph.bias)=0.423536
.nodeset v(xqph.d0)=0.0959463
.nodeset v(xqph.d1)=0.0959463
.nodeset v(xqph.d2)=0.0959463
.nodeset v(xqph.d3)=0.0959463
.nodeset v(xqph.g0)=0.725862
.nodeset v(xqph.g1)=0.725862
.nodeset v(xqph.g2)=0.725862
.nodeset v(xqph.g3)=0.725862
.nodeset v(xqph.ndio)=0.0925492
.nodeset v(xqph.pref)=0.519118
.nodeset v(xqph.vcas)=0.72587
.nodeset v(xs0.in_b)=1.13999
.nodeset v(xs0.node)=2.67662e-12
.nodeset v(xs0.node_b)=2.37485
.nodeset v(xsm1.in_b)=1.13999
.nodeset v(xsm1.node)=2.67662e-12
.nodeset v(xsm1.node_b)=2.37485
.nodeset v(xsmh.in_b)=1.13999
.nodeset v(xsmh.node)=2.67663e-12
.nodeset v(xsmh.node_b)=2.37485
.nodeset v(xsp1.in_b)=1.13999
.nodeset v(xsp1.node)=2.67663e-12
.nodeset v(xsp1.node_b)=2.37485
.nodeset v(xsph.in_b)=1.13999
.nodeset v(xsph.node)=2.67662e-12
.nodeset v(xsph.node_b)=2.37485
.nodeset v(xt0.g0)=2.3748
.nodeset v(xt0.g1)=0
.nodeset v(xt0.g2)=0
.nodeset v(xt0.g3)=2.3748
.nodeset v(xt0.s0n)=2.36294
.nodeset v(xt0.s0p)=2.34716
.nodeset v(xt0.s1n)=2.36907
.nodeset v(xt0.s1p)=2.3613
.nodeset v(xt0.s2n)=2.36908
.nodeset v(xt0.s2p)=2.36132
.nodeset v(xt0.s3n)=2.36294
.nodeset v(xt0.s3p)=2.34716
.nodeset v(xtm1.g0)=2.3748
.nodeset v(xtm1.g1)=0
.nodeset v(xtm1.g2)=0
.nodeset v(xtm1.g3)=2.3748
.nodeset v(xtm1.s0n)=2.37218
.nodeset v(xtm1.s0p)=2.374
.nodeset v(xtm1.s1n)=2.37361
.nodeset v(xtm1.s1p)=2.37451
.nodeset v(xtm1.s2n)=2.37362
.nodeset v(xtm1.s2p)=2.37451
.nodeset v(xtm1.s3n)=2.37218
.nodeset v(xtm1.s3p)=2.374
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
.nodeset v(xtph.s2n)=2.37138
.nodeset v(xtph.s2p)=2.36673
.nodeset v(xtph.s3n)=2.36763
.nodeset v(xtph.s3p)=2.35816
.nodeset v(yen_0)=1.81525
.nodeset v(yen_m1)=1.80486
.nodeset v(yen_mh)=1.80475
.nodeset v(yen_p1)=1.80471
.nodeset v(yen_ph)=1.80993
.nodeset v(yep_0)=2.03769
.nodeset v(yep_m1)=2.03089
.nodeset v(yep_mh)=2.03082
.nodeset v(yep_p1)=2.03075
.nodeset v(yep_ph)=2.0343
.nodeset v(yon_0)=2.03773
.nodeset v(yon_m1)=1.80467
.nodeset v(yon_mh)=2.03091
.nodeset v(yon_p1)=2.03081
.nodeset v(yon_ph)=2.03417
.nodeset v(yop_0)=1.81542
.nodeset v(yop_m1)=2.03081
.nodeset v(yop_mh)=1.80482
.nodeset v(yop_p1)=1.80467
.nodeset v(yop_ph)=1.80985
