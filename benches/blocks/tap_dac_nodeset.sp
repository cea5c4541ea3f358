* ==============================================================================
* tap_dac_nodeset.sp : tap_dac_tb operating point start values, cold corner
* ==============================================================================

* Generated, do not edit. Written by benches/blocks/tap_nodeset.py with
*   signoff sim benches/blocks/tap_nodeset.toml tap_dac_nodeset --corner cold
*   cp build/signoff/tap_nodeset.sim.tap_dac_nodeset/spec/tap_dac_nodeset/cold/tap_dac_nodeset*.sp benches/blocks/
* State: codes 15, data at time zero.
* Seeded from tap_dac_nodeset.sp. Delete the stored file first for a
* start from the next seed.
.nodeset v(cki_n)=2.27493
.nodeset v(cki_p)=2.075
.nodeset v(ckq_n)=2.27493
.nodeset v(ckq_p)=2.075
.nodeset v(dh0)=2.37498
.nodeset v(dh0_b)=3.5901e-12
.nodeset v(dh1)=2.37498
.nodeset v(dh1_b)=3.59009e-12
.nodeset v(dh2)=3.59011e-12
.nodeset v(dh2_b)=2.37498
.nodeset v(dh3)=3.59011e-12
.nodeset v(dh3_b)=2.37498
.nodeset v(dh4)=2.37498
.nodeset v(dh4_b)=3.5901e-12
.nodeset v(dh5)=2.37498
.nodeset v(dh5_b)=3.5901e-12
.nodeset v(e0_n)=2.0764
.nodeset v(e0_p)=2.37492
.nodeset v(e_n)=2.075
.nodeset v(e_p)=2.375
.nodeset v(em1_n)=2.07644
.nodeset v(em1_p)=2.37449
.nodeset v(em2_n)=2.07645
.nodeset v(em2_p)=2.374
.nodeset v(ep1_n)=2.07642
.nodeset v(ep1_p)=2.37447
.nodeset v(ep2_n)=2.07645
.nodeset v(ep2_p)=2.37449
.nodeset v(iref)=0.50601
.nodeset v(ki_n)=1.30859
.nodeset v(ki_p)=1.10225
.nodeset v(kq_n)=1.30855
.nodeset v(kq_p)=1.10225
.nodeset v(neg0)=3.59011e-12
.nodeset v(negm1)=3.59011e-12
.nodeset v(negmh)=3.59012e-12
.nodeset v(negp1)=3.59011e-12
.nodeset v(negph)=3.59011e-12
.nodeset v(o0_n)=2.37394
.nodeset v(o0_p)=2.0764
.nodeset v(o_n)=2.37477
.nodeset v(o_p)=2.075
.nodeset v(om1_n)=2.37449
.nodeset v(om1_p)=2.07644
.nodeset v(om2_n)=2.37498
.nodeset v(om2_p)=2.07645
.nodeset v(op1_n)=2.37447
.nodeset v(op1_p)=2.07642
.nodeset v(op2_n)=2.37498
.nodeset v(op2_p)=2.07645
.nodeset v(p0_n)=2.24337
.nodeset v(p0_p)=2.00852
.nodeset v(pm1_n)=2.3385
.nodeset v(pm1_p)=2.36197
.nodeset v(pmh_n)=2.3385
.nodeset v(pmh_p)=2.36197
.nodeset v(pos0)=2.37498
.nodeset v(posm1)=2.37498
.nodeset v(posmh)=2.37498
.nodeset v(posp1)=2.37498
.nodeset v(posph)=2.37498
.nodeset v(pp1_n)=2.30198
.nodeset v(pp1_p)=2.34887
.nodeset v(pph_n)=2.29604
.nodeset v(pph_p)=2.15528
.nodeset v(t0)=0.371494
.nodeset v(tm1)=0.370462
.nodeset v(tmh)=0.370429
.nodeset v(tp1)=0.370462
.nodeset v(tph)=0.371108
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
.nodeset v(xbufi.tn)=0.438629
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
.nodeset v(xbufq.s2_n)=2.24736
.nodeset v(xbufq.s2_p)=2.03826
.nodeset v(xbufq.t1)=0.439091
.nodeset v(xbufq.t2)=0.438876
.nodeset v(xbufq.tn)=0.438629
.nodeset v(xbufq.top2)=2.24789
.nodeset v(xbufq.tp)=0.4345
.nodeset v(xbufq.vbc)=1.50147
.nodeset v(xc0.even)=1.22184
.nodeset v(xc0.ke)=0.219789
.nodeset v(xc0.ko)=0.0966305
.nodeset v(xc0.odd)=1.05308
.nodeset v(xcm1.even)=1.09558
.nodeset v(xcm1.ke)=0.173733
.nodeset v(xcm1.ko)=0.285077
.nodeset v(xcm1.odd)=1.23528
.nodeset v(xcmh.even)=1.09551
.nodeset v(xcmh.ke)=0.173676
.nodeset v(xcmh.ko)=0.285134
.nodeset v(xcmh.odd)=1.23535
.nodeset v(xcp1.even)=1.04766
.nodeset v(xcp1.ke)=0.135574
.nodeset v(xcp1.ko)=0.269845
.nodeset v(xcp1.odd)=1.21862
.nodeset v(xcph.even)=1.21718
.nodeset v(xcph.ke)=0.234306
.nodeset v(xcph.ko)=0.109211
.nodeset v(xcph.odd)=1.05062
.nodeset v(xd0.b0n)=2.3605e-09
.nodeset v(xd0.b1n)=2.3605e-09
.nodeset v(xd0.b2n)=2.3605e-09
.nodeset v(xd0.b3n)=2.36049e-09
.nodeset v(xd0.bias)=0.423536
.nodeset v(xd0.d0)=0.0900636
.nodeset v(xd0.d1)=0.0900636
.nodeset v(xd0.d2)=0.0900636
.nodeset v(xd0.d3)=0.0900635
.nodeset v(xd0.g0)=0.725862
.nodeset v(xd0.g1)=0.725862
.nodeset v(xd0.g2)=0.725862
.nodeset v(xd0.g3)=0.725862
.nodeset v(xd0.ndio)=0.092549
.nodeset v(xd0.pref)=0.519118
.nodeset v(xd0.vcas)=0.72587
.nodeset v(xdm1.b0n)=2.3605e-09
.nodeset v(xdm1.b1n)=2.3605e-09
.nodeset v(xdm1.b2n)=2.3605e-09
.nodeset v(xdm1.b3n)=2.3605e-09
.nodeset v(xdm1.bias)=0.423536
.nodeset v(xdm1.d0)=0.0900135
.nodeset v(xdm1.d1)=0.0900135
.nodeset v(xdm1.d2)=0.0900135
.nodeset v(xdm1.d3)=0.0900135
.nodeset v(xdm1.g0)=0.725862
.nodeset v(xdm1.g1)=0.725862
.nodeset v(xdm1.g2)=0.725862
.nodeset v(xdm1.g3)=0.725862
.nodeset v(xdm1.ndio)=0.0925493
.nodeset v(xdm1.pref)=0.519118
.nodeset v(xdm1.vcas)=0.725871
.nodeset v(xdmh.b0n)=2.3605e-09
.nodeset v(xdmh.b1n)=2.3605e-09
.nodeset v(xdmh.b2n)=2.3605e-09
.nodeset v(xdmh.b3n)=2.3605e-09
.nodeset v(xdmh.bias)=0.423536
.nodeset v(xdmh.d0)=0.0900118
.nodeset v(xdmh.d1)=0.0900119
.nodeset v(xdmh.d2)=0.0900119
.nodeset v(xdmh.d3)=0.0900119
.nodeset v(xdmh.g0)=0.725862
.nodeset v(xdmh.g1)=0.725862
.nodeset v(xdmh.g2)=0.725862
.nodeset v(xdmh.g3)=0.725862
.nodeset v(xdmh.ndio)=0.0925493
.nodeset v(xdmh.pref)=0.519118
.nodeset v(xdmh.vcas)=0.725871
.nodeset v(xdp1.b0n)=2.3605e-09
.nodeset v(xdp1.b1n)=2.3605e-09
.nodeset v(xdp1.b2n)=2.3605e-09
.nodeset v(xdp1.b3n)=2.3605e-09
.nodeset v(xdp1.bias)=0.423536
.nodeset v(xdp1.d0)=0.0900134
.nodeset v(xdp1.d1)=0.0900135
.nodeset v(xdp1.d2)=0.0900135
.nodeset v(xdp1.d3)=0.0900134
.nodeset v(xdp1.g0)=0.725862
.nodeset v(xdp1.g1)=0.725862
.nodeset v(xdp1.g2)=0.725862
.nodeset v(xdp1.g3)=0.725862
.nodeset v(xdp1.ndio)=0.0925493
.nodeset v(xdp1.pref)=0.519118
.nodeset v(xdp1.vcas)=0.72587
.nodeset v(xdph.b0n)=2.3605e-09
.nodeset v(xdph.b1n)=2.3605e-09
.nodeset v(xdph.b2n)=2.3605e-09
.nodeset v(xdph.b3n)=2.3605e-09
.nodeset v(xdph.bias)=0.423536
.nodeset v(xdph.d0)=0.0900449
.nodeset v(xdph.d1)=0.0900449
.nodeset v(xdph.d2)=0.0900449
.nodeset v(xdph.d3)=0.0900448
.nodeset v(xdph.g0)=0.725862
.nodeset v(xdph.g1)=0.725862
.nodeset v(xdph.g2)=0.725862
.nodeset v(xdph.g3)=0.725862
.nodeset v(xdph.ndio)=0.0925491
.nodeset v(xdph.pref)=0.519118
.nodeset v(xdph.vcas)=0.72587
.nodeset v(xle1.hld)=1.40823
.nodeset v(xle1.tail)=0.347677
.nodeset v(xle1.trk)=1.62023
.nodeset v(xle2.hld)=1.61975
.nodeset v(xle2.tail)=0.347709
.nodeset v(xle2.trk)=1.40823
.nodeset v(xle3.hld)=1.62015
.nodeset v(xle3.tail)=0.347683
.nodeset v(xle3.trk)=1.40871
.nodeset v(xle4.hld)=1.40869
.nodeset v(xle4.tail)=0.347714
.nodeset v(xle4.trk)=1.62018
.nodeset v(xle5.hld)=1.40872
.nodeset v(xle5.tail)=0.347683
.nodeset v(xle5.trk)=1.6197
.nodeset v(xlo1.hld)=1.62022
.nodeset v(xlo1.tail)=0.347686
.nodeset v(xlo1.trk)=1.40899
.nodeset v(xlo2.hld)=1.40871
.nodeset v(xlo2.tail)=0.347715
.nodeset v(xlo2.trk)=1.62025
.nodeset v(xlo3.hld)=1.40817
.nodeset v(xlo3.tail)=0.347676
.nodeset v(xlo3.trk)=1.61972
.nodeset v(xlo4.hld)=1.61973
.nodeset v(xlo4.tail)=0.347708
.nodeset v(xlo4.trk)=1.40817
.nodeset v(xlo5.hld)=1.62021
.nodeset v(xlo5.tail)=0.347683
.nodeset v(xlo5.trk)=1.40869
.nodeset v(xlu0.in_b)=1.38166e-09
.nodeset v(xlu0.node)=2.37485
.nodeset v(xlu0.node_b)=2.6766e-12
.nodeset v(xlu1.in_b)=1.38166e-09
.nodeset v(xlu1.node)=2.37485
.nodeset v(xlu1.node_b)=2.6766e-12
.nodeset v(xlu2.in_b)=1.13999
.nodeset v(xlu2.node)=2.67651e-12
.nodeset v(xlu2.node_b)=2.37485
.nodeset v(xlu3.in_b)=1.13999
.nodeset v(xlu3.node)=2.67652e-12
.nodeset v(xlu3.node_b)=2.37485
.nodeset v(xlu4.in_b)=1.38166e-09
.nodeset v(xlu4.node)=2.37485
.nodeset v(xlu4.node_b)=2.6766e-12
.nodeset v(xlu5.in_b)=1.38166e-09
.nodeset v(xlu5.node)=2.37485
.nodeset v(xlu5.node_b)=2.6766e-12
.nodeset v(xpe0.a_n)=1.17478
.nodeset v(xpe0.a_p)=1.46319
.nodeset v(xpe0.c_n)=1.26535
.nodeset v(xpe0.c_p)=1.37288
.nodeset v(xpe0.cb)=2.18403
.nodeset v(xpe0.mid)=0.517681
.nodeset v(xpe0.tail_s)=0.545582
.nodeset v(xpe0.tail_x)=0.652033
.nodeset v(xpe0.top)=2.04158
.nodeset v(xpem1.a_n)=1.22288
.nodeset v(xpem1.a_p)=1.5149
.nodeset v(xpem1.c_n)=1.25968
.nodeset v(xpem1.c_p)=1.36686
.nodeset v(xpem1.cb)=2.17998
.nodeset v(xpem1.mid)=0.565152
.nodeset v(xpem1.tail_s)=0.595212
.nodeset v(xpem1.tail_x)=0.70177
.nodeset v(xpem1.top)=2.03449
.nodeset v(xpemh.a_n)=1.22288
.nodeset v(xpemh.a_p)=1.51538
.nodeset v(xpemh.c_n)=1.25963
.nodeset v(xpemh.c_p)=1.36681
.nodeset v(xpemh.cb)=2.17994
.nodeset v(xpemh.mid)=0.565599
.nodeset v(xpemh.tail_s)=0.59568
.nodeset v(xpemh.tail_x)=0.702237
.nodeset v(xpemh.top)=2.03442
.nodeset v(xpep1.a_n)=1.22288
.nodeset v(xpep1.a_p)=1.51538
.nodeset v(xpep1.c_n)=1.25892
.nodeset v(xpep1.c_p)=1.3661
.nodeset v(xpep1.cb)=2.17923
.nodeset v(xpep1.mid)=0.565596
.nodeset v(xpep1.tail_s)=0.595677
.nodeset v(xpep1.tail_x)=0.702238
.nodeset v(xpep1.top)=2.03318
.nodeset v(xpeph.a_n)=1.19608
.nodeset v(xpeph.a_p)=1.48668
.nodeset v(xpeph.c_n)=1.26278
.nodeset v(xpeph.c_p)=1.37022
.nodeset v(xpeph.cb)=2.18217
.nodeset v(xpeph.mid)=0.539303
.nodeset v(xpeph.tail_s)=0.568154
.nodeset v(xpeph.tail_x)=0.674721
.nodeset v(xpeph.top)=2.03833
.nodeset v(xpo0.a_n)=1.46224
.nodeset v(xpo0.a_p)=1.17478
.nodeset v(xpo0.c_n)=1.37207
.nodeset v(xpo0.c_p)=1.26453
.nodeset v(xpo0.cb)=2.18319
.nodeset v(xpo0.mid)=0.516792
.nodeset v(xpo0.tail_s)=0.544656
.nodeset v(xpo0.tail_x)=0.651117
.nodeset v(xpo0.top)=2.04012
.nodeset v(xpom1.a_n)=1.51586
.nodeset v(xpom1.a_p)=1.22288
.nodeset v(xpom1.c_n)=1.36717
.nodeset v(xpom1.c_p)=1.25999
.nodeset v(xpom1.cb)=2.18032
.nodeset v(xpom1.mid)=0.566048
.nodeset v(xpom1.tail_s)=0.596151
.nodeset v(xpom1.tail_x)=0.702704
.nodeset v(xpom1.top)=2.03507
.nodeset v(xpomh.a_n)=1.51538
.nodeset v(xpomh.a_p)=1.22288
.nodeset v(xpomh.c_n)=1.36722
.nodeset v(xpomh.c_p)=1.26004
.nodeset v(xpomh.cb)=2.18036
.nodeset v(xpomh.mid)=0.565601
.nodeset v(xpomh.tail_s)=0.595682
.nodeset v(xpomh.tail_x)=0.702237
.nodeset v(xpomh.top)=2.03514
.nodeset v(xpop1.a_n)=1.51586
.nodeset v(xpop1.a_p)=1.22288
.nodeset v(xpop1.c_n)=1.36717
.nodeset v(xpop1.c_p)=1.25999
.nodeset v(xpop1.cb)=2.18031
.nodeset v(xpop1.mid)=0.566049
.nodeset v(xpop1.tail_s)=0.596152
.nodeset v(xpop1.tail_x)=0.702704
.nodeset v(xpop1.top)=2.03507
.nodeset v(xpoph.a_n)=1.48668
.nodeset v(xpoph.a_p)=1.19609
.nodeset v(xpoph.c_n)=1.3691
.nodeset v(xpoph.c_p)=1.26166
.nodeset v(xpoph.cb)=2.18105
.nodeset v(xpoph.mid)=0.539296
.nodeset v(xpoph.tail_s)=0.568147
.nodeset v(xpoph.tail_x)=0.67472
.nodeset v(xpoph.top)=2.03638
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
.nodeset v(xs0.node)=2.67651e-12
.nodeset v(xs0.node_b)=2.37485
.nodeset v(xsm1.in_b)=1.13999
.nodeset v(xsm1.node)=2.67651e-12
.nodeset v(xsm1.node_b)=2.37485
.nodeset v(xsmh.in_b)=1.13999
.nodeset v(xsmh.node)=2.67652e-12
.nodeset v(xsmh.node_b)=2.37485
.nodeset v(xsp1.in_b)=1.13999
.nodeset v(xsp1.node)=2.67652e-12
.nodeset v(xsp1.node_b)=2.37485
.nodeset v(xsph.in_b)=1.13999
.nodeset v(xsph.node)=2.67651e-12
.nodeset v(xsph.node_b)=2.37485
.nodeset v(xt0.g0)=2.3748
.nodeset v(xt0.g1)=0
.nodeset v(xt0.g2)=0
.nodeset v(xt0.g3)=2.3748
.nodeset v(xt0.s0n)=2.24337
.nodeset v(xt0.s0p)=2.00852
.nodeset v(xt0.s1n)=2.30981
.nodeset v(xt0.s1p)=2.18988
.nodeset v(xt0.s2n)=2.3099
.nodeset v(xt0.s2p)=2.19015
.nodeset v(xt0.s3n)=2.24337
.nodeset v(xt0.s3p)=2.00852
.nodeset v(xtm1.g0)=2.3748
.nodeset v(xtm1.g1)=0
.nodeset v(xtm1.g2)=0
.nodeset v(xtm1.g3)=2.3748
.nodeset v(xtm1.s0n)=2.33849
.nodeset v(xtm1.s0p)=2.36196
.nodeset v(xtm1.s1n)=2.35703
.nodeset v(xtm1.s1p)=2.36859
.nodeset v(xtm1.s2n)=2.35706
.nodeset v(xtm1.s2p)=2.3686
.nodeset v(xtm1.s3n)=2.3385
.nodeset v(xtm1.s3p)=2.36197
.nodeset v(xtmh.g0)=2.3748
.nodeset v(xtmh.g1)=0
.nodeset v(xtmh.g2)=0
.nodeset v(xtmh.g3)=2.3748
.nodeset v(xtmh.s0n)=2.33849
.nodeset v(xtmh.s0p)=2.36196
.nodeset v(xtmh.s1n)=2.35703
.nodeset v(xtmh.s1p)=2.36859
.nodeset v(xtmh.s2n)=2.35706
.nodeset v(xtmh.s2p)=2.3686
.nodeset v(xtmh.s3n)=2.3385
.nodeset v(xtmh.s3p)=2.36197
.nodeset v(xtp1.g0)=2.3748
.nodeset v(xtp1.g1)=0
.nodeset v(xtp1.g2)=0
.nodeset v(xtp1.g3)=2.3748
.nodeset v(xtp1.s0n)=2.30198
.nodeset v(xtp1.s0p)=2.34887
.nodeset v(xtp1.s1n)=2.33898
.nodeset v(xtp1.s1p)=2.36215
.nodeset v(xtp1.s2n)=2.33903
.nodeset v(xtp1.s2p)=2.36217
.nodeset v(xtp1.s3n)=2.30198
.nodeset v(xtp1.s3p)=2.34887
.nodeset v(xtph.g0)=2.3748
.nodeset v(xtph.g1)=0
.nodeset v(xtph.g2)=0
.nodeset v(xtph.g3)=2.3748
.nodeset v(xtph.s0n)=2.29603
.nodeset v(xtph.s0p)=2.15528
.nodeset v(xtph.s1n)=2.33603
.nodeset v(xtph.s1p)=2.26545
.nodeset v(xtph.s2n)=2.33608
.nodeset v(xtph.s2p)=2.26561
.nodeset v(xtph.s3n)=2.29604
.nodeset v(xtph.s3p)=2.15528
.nodeset v(yen_0)=1.81525
.nodeset v(yen_m1)=1.80418
.nodeset v(yen_mh)=1.80406
.nodeset v(yen_p1)=1.80283
.nodeset v(yen_ph)=1.80993
.nodeset v(yep_0)=2.03769
.nodeset v(yep_m1)=2.02973
.nodeset v(yep_mh)=2.02966
.nodeset v(yep_p1)=2.02757
.nodeset v(yep_ph)=2.0343
.nodeset v(yon_0)=2.03513
.nodeset v(yon_m1)=2.03081
.nodeset v(yon_mh)=2.03088
.nodeset v(yon_p1)=2.0308
.nodeset v(yon_ph)=2.03099
.nodeset v(yop_0)=1.81389
.nodeset v(yop_m1)=1.80467
.nodeset v(yop_mh)=1.80479
.nodeset v(yop_p1)=1.80467
.nodeset v(yop_ph)=1.80797
