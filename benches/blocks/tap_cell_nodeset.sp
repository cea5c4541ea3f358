* ==============================================================================
* tap_cell_nodeset.sp : tap_cell_tb operating point start values, cold corner
* ==============================================================================

* Generated, do not edit. Written by benches/blocks/tap_nodeset.py with
*   signoff sim benches/blocks/tap_nodeset.toml tap_cell_nodeset --corner cold
*   cp build/signoff/tap_nodeset.sim.tap_cell_nodeset/spec/tap_cell_nodeset/cold/tap_cell_nodeset.sp benches/blocks/
* Seeded from tap_cell_nodeset.sp. Delete the stored file first for a
* start from the next seed.
.nodeset v(vcc)=2.375
.nodeset v(b0_0)=1.14
.nodeset v(b0_1)=1.14
.nodeset v(b0_2)=1.14
.nodeset v(b0_3)=1.14
.nodeset v(be)=1
.nodeset v(bm1_0)=1.14
.nodeset v(bm1_1)=1.14
.nodeset v(bm1_2)=1.14
.nodeset v(bm1_3)=1.14
.nodeset v(bmh_0)=1.14
.nodeset v(bmh_1)=1.14
.nodeset v(bmh_2)=1.14
.nodeset v(bmh_3)=1.14
.nodeset v(bo)=0
.nodeset v(bp1_0)=1.14
.nodeset v(bp1_1)=1.14
.nodeset v(bp1_2)=1.14
.nodeset v(bp1_3)=1.14
.nodeset v(bph_0)=1.14
.nodeset v(bph_1)=1.14
.nodeset v(bph_2)=1.14
.nodeset v(bph_3)=1.14
.nodeset v(cki_n)=2.27493
.nodeset v(cki_p)=2.075
.nodeset v(ckq_n)=2.27493
.nodeset v(ckq_p)=2.075
.nodeset v(dc0)=1.14
.nodeset v(dc1)=1.14
.nodeset v(dc2)=0
.nodeset v(dc3)=0
.nodeset v(dc4)=1.14
.nodeset v(dc5)=1.14
.nodeset v(den)=1
.nodeset v(dh0)=2.37498
.nodeset v(dh0_b)=3.59014e-12
.nodeset v(dh1)=2.37498
.nodeset v(dh1_b)=3.59013e-12
.nodeset v(dh2)=3.59014e-12
.nodeset v(dh2_b)=2.37498
.nodeset v(dh3)=3.59014e-12
.nodeset v(dh3_b)=2.37498
.nodeset v(dh4)=2.37498
.nodeset v(dh4_b)=3.59014e-12
.nodeset v(dh5)=2.37498
.nodeset v(dh5_b)=3.59014e-12
.nodeset v(dlev)=1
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
.nodeset v(g0)=0
.nodeset v(gm1)=0
.nodeset v(gmh)=0
.nodeset v(gp1)=0
.nodeset v(gph)=0
.nodeset v(iref)=0.506012
.nodeset v(ki_n)=1.30858
.nodeset v(ki_p)=1.10223
.nodeset v(kq_n)=1.30854
.nodeset v(kq_p)=1.10223
.nodeset v(neg0)=3.59014e-12
.nodeset v(negm1)=3.59014e-12
.nodeset v(negmh)=3.59015e-12
.nodeset v(negp1)=3.59014e-12
.nodeset v(negph)=3.59014e-12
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
.nodeset v(p0_n)=2.24322
.nodeset v(p0_p)=2.00811
.nodeset v(pm1_n)=2.3385
.nodeset v(pm1_p)=2.36196
.nodeset v(pmh_n)=2.3385
.nodeset v(pmh_p)=2.36196
.nodeset v(pos0)=2.37498
.nodeset v(posm1)=2.37498
.nodeset v(posmh)=2.37498
.nodeset v(posp1)=2.37498
.nodeset v(posph)=2.37498
.nodeset v(pp1_n)=2.30192
.nodeset v(pp1_p)=2.34885
.nodeset v(pph_n)=2.29594
.nodeset v(pph_p)=2.15505
.nodeset v(se_n)=2.075
.nodeset v(se_p)=2.375
.nodeset v(si_n)=2.275
.nodeset v(si_p)=2.075
.nodeset v(so_n)=2.375
.nodeset v(so_p)=2.075
.nodeset v(sq_n)=2.275
.nodeset v(sq_p)=2.075
.nodeset v(t0)=0.371927
.nodeset v(tm1)=0.370453
.nodeset v(tmh)=0.370421
.nodeset v(tp1)=0.370849
.nodeset v(tph)=0.371518
.nodeset v(vbn)=0.505976
.nodeset v(vdd)=1.14
.nodeset v(vss)=0
.nodeset v(xbias.xc1.1)=0.505976
.nodeset v(xbias.xc2.1)=0.505976
.nodeset v(xbias.xc3.1)=0.505976
.nodeset v(xbias.xc4.1)=0.505976
.nodeset v(xbias.xrf.dt)=0
.nodeset v(xbufi.dc0)=1.326
.nodeset v(xbufi.dc1)=1.32602
.nodeset v(xbufi.dc2)=1.31989
.nodeset v(xbufi.dc3)=1.31989
.nodeset v(xbufi.dc4)=1.32603
.nodeset v(xbufi.dc5)=1.32603
.nodeset v(xbufi.dd0)=0.504931
.nodeset v(xbufi.dd1)=0.504936
.nodeset v(xbufi.dd2)=0.504792
.nodeset v(xbufi.dd3)=0.504793
.nodeset v(xbufi.dd4)=0.504941
.nodeset v(xbufi.dd5)=0.504941
.nodeset v(xbufi.ddf)=0.525017
.nodeset v(xbufi.e1)=1.33281
.nodeset v(xbufi.e2)=1.32151
.nodeset v(xbufi.nbc)=0.476533
.nodeset v(xbufi.s1_n)=2.26319
.nodeset v(xbufi.s1_p)=2.04798
.nodeset v(xbufi.s2_n)=2.24736
.nodeset v(xbufi.s2_p)=2.03824
.nodeset v(xbufi.t1)=0.439085
.nodeset v(xbufi.t2)=0.43887
.nodeset v(xbufi.tn)=0.438623
.nodeset v(xbufi.top2)=2.24788
.nodeset v(xbufi.tp)=0.434494
.nodeset v(xbufi.vbc)=1.50147
.nodeset v(xbufi.xc1n.1)=2.26319
.nodeset v(xbufi.xc1p.1)=2.04798
.nodeset v(xbufi.xqi1.s1)=9.05267e-10
.nodeset v(xbufi.xqi1.t)=0.00379623
.nodeset v(xbufi.xqi2.s1)=7.96141e-10
.nodeset v(xbufi.xqi2.t)=7.86061
.nodeset v(xbufi.xql1.s1)=1.12367e-09
.nodeset v(xbufi.xql1.t)=0.00186946
.nodeset v(xbufi.xql2.s1)=9.90287e-10
.nodeset v(xbufi.xql2.t)=8.44364
.nodeset v(xbufi.xqon.s1)=1.3898e-09
.nodeset v(xbufi.xqon.t)=13.2397
.nodeset v(xbufi.xqop.s1)=1.39023e-09
.nodeset v(xbufi.xqop.t)=15.5739
.nodeset v(xbufi.xr1n.dt)=0
.nodeset v(xbufi.xr1p.dt)=0
.nodeset v(xbufi.xr2n.dt)=0
.nodeset v(xbufi.xr2p.dt)=0
.nodeset v(xbufi.xrc.dt)=0
.nodeset v(xbufi.xrcm.dt)=0
.nodeset v(xbufq.dc0)=1.326
.nodeset v(xbufq.dc1)=1.32602
.nodeset v(xbufq.dc2)=1.31989
.nodeset v(xbufq.dc3)=1.31989
.nodeset v(xbufq.dc4)=1.32603
.nodeset v(xbufq.dc5)=1.32603
.nodeset v(xbufq.dd0)=0.504931
.nodeset v(xbufq.dd1)=0.504936
.nodeset v(xbufq.dd2)=0.504792
.nodeset v(xbufq.dd3)=0.504793
.nodeset v(xbufq.dd4)=0.504941
.nodeset v(xbufq.dd5)=0.504941
.nodeset v(xbufq.ddf)=0.525017
.nodeset v(xbufq.e1)=1.33281
.nodeset v(xbufq.e2)=1.32151
.nodeset v(xbufq.nbc)=0.476533
.nodeset v(xbufq.s1_n)=2.26319
.nodeset v(xbufq.s1_p)=2.04798
.nodeset v(xbufq.s2_n)=2.24736
.nodeset v(xbufq.s2_p)=2.03824
.nodeset v(xbufq.t1)=0.439085
.nodeset v(xbufq.t2)=0.43887
.nodeset v(xbufq.tn)=0.438623
.nodeset v(xbufq.top2)=2.24788
.nodeset v(xbufq.tp)=0.434494
.nodeset v(xbufq.vbc)=1.50147
.nodeset v(xbufq.xc1n.1)=2.26319
.nodeset v(xbufq.xc1p.1)=2.04798
.nodeset v(xbufq.xqi1.s1)=9.05267e-10
.nodeset v(xbufq.xqi1.t)=0.00379623
.nodeset v(xbufq.xqi2.s1)=7.96141e-10
.nodeset v(xbufq.xqi2.t)=7.86061
.nodeset v(xbufq.xql1.s1)=1.12367e-09
.nodeset v(xbufq.xql1.t)=0.00186946
.nodeset v(xbufq.xql2.s1)=9.90287e-10
.nodeset v(xbufq.xql2.t)=8.44365
.nodeset v(xbufq.xqon.s1)=1.38978e-09
.nodeset v(xbufq.xqon.t)=13.247
.nodeset v(xbufq.xqop.s1)=1.39023e-09
.nodeset v(xbufq.xqop.t)=15.5739
.nodeset v(xbufq.xr1n.dt)=0
.nodeset v(xbufq.xr1p.dt)=0
.nodeset v(xbufq.xr2n.dt)=0
.nodeset v(xbufq.xr2p.dt)=0
.nodeset v(xbufq.xrc.dt)=0
.nodeset v(xbufq.xrcm.dt)=0
.nodeset v(xc0.even)=1.23443
.nodeset v(xc0.ke)=0.229622
.nodeset v(xc0.ko)=0.126285
.nodeset v(xc0.odd)=1.09832
.nodeset v(xc0.xqce.s1)=1.60474e-09
.nodeset v(xc0.xqce.t)=0.00246751
.nodeset v(xc0.xqco.s1)=1.35768e-09
.nodeset v(xc0.xqco.t)=9.39661
.nodeset v(xc0.xqen.s1)=2.61053e-09
.nodeset v(xc0.xqen.t)=6.33099e-06
.nodeset v(xc0.xqep.s1)=2.91567e-09
.nodeset v(xc0.xqep.t)=0.0956127
.nodeset v(xc0.xqon.s1)=2.53993e-09
.nodeset v(xc0.xqon.t)=11.8201
.nodeset v(xc0.xqop.s1)=2.91615e-09
.nodeset v(xc0.xqop.t)=0.00701077
.nodeset v(xcm1.even)=1.09628
.nodeset v(xcm1.ke)=0.174274
.nodeset v(xcm1.ko)=0.285561
.nodeset v(xcm1.odd)=1.23589
.nodeset v(xcm1.xqce.s1)=4.16976e-10
.nodeset v(xcm1.xqce.t)=7.45647
.nodeset v(xcm1.xqco.s1)=4.9435e-10
.nodeset v(xcm1.xqco.t)=0.00211404
.nodeset v(xcm1.xqen.s1)=9.44775e-10
.nodeset v(xcm1.xqen.t)=0.00514391
.nodeset v(xcm1.xqep.s1)=9.13688e-10
.nodeset v(xcm1.xqep.t)=12.7862
.nodeset v(xcm1.xqon.s1)=9.44667e-10
.nodeset v(xcm1.xqon.t)=0.0629553
.nodeset v(xcm1.xqop.s1)=9.354e-10
.nodeset v(xcm1.xqop.t)=4.78761e-06
.nodeset v(xcmh.even)=1.0962
.nodeset v(xcmh.ke)=0.174219
.nodeset v(xcmh.ko)=0.285617
.nodeset v(xcmh.odd)=1.23596
.nodeset v(xcmh.xqce.s1)=4.16948e-10
.nodeset v(xcmh.xqce.t)=7.4567
.nodeset v(xcmh.xqco.s1)=4.94378e-10
.nodeset v(xcmh.xqco.t)=0.00211779
.nodeset v(xcmh.xqen.s1)=9.44775e-10
.nodeset v(xcmh.xqen.t)=0.00513373
.nodeset v(xcmh.xqep.s1)=9.13688e-10
.nodeset v(xcmh.xqep.t)=12.7887
.nodeset v(xcmh.xqon.s1)=9.44667e-10
.nodeset v(xcmh.xqon.t)=0.0629447
.nodeset v(xcmh.xqop.s1)=9.354e-10
.nodeset v(xcmh.xqop.t)=4.79707e-06
.nodeset v(xcp1.even)=1.0954
.nodeset v(xcp1.ke)=0.172263
.nodeset v(xcp1.ko)=0.281644
.nodeset v(xcp1.odd)=1.23339
.nodeset v(xcp1.xqce.s1)=5.20765e-10
.nodeset v(xcp1.xqce.t)=7.97827
.nodeset v(xcp1.xqco.s1)=6.16686e-10
.nodeset v(xcp1.xqco.t)=0.00221488
.nodeset v(xcp1.xqen.s1)=1.17441e-09
.nodeset v(xcp1.xqen.t)=0.00547266
.nodeset v(xcp1.xqep.s1)=1.12379e-09
.nodeset v(xcp1.xqep.t)=13.3223
.nodeset v(xcp1.xqon.s1)=1.17426e-09
.nodeset v(xcp1.xqon.t)=0.0754573
.nodeset v(xcp1.xqop.s1)=1.15096e-09
.nodeset v(xcp1.xqop.t)=5.62276e-06
.nodeset v(xcph.even)=1.23045
.nodeset v(xcph.ke)=0.244763
.nodeset v(xcph.ko)=0.140727
.nodeset v(xcph.odd)=1.0958
.nodeset v(xcph.xqce.s1)=1.10739e-09
.nodeset v(xcph.xqce.t)=0.00238189
.nodeset v(xcph.xqco.s1)=9.37692e-10
.nodeset v(xcph.xqco.t)=8.90259
.nodeset v(xcph.xqen.s1)=1.93954e-09
.nodeset v(xcph.xqen.t)=7.18015e-06
.nodeset v(xcph.xqep.s1)=2.06597e-09
.nodeset v(xcph.xqep.t)=0.102063
.nodeset v(xcph.xqon.s1)=1.89057e-09
.nodeset v(xcph.xqon.t)=13.0792
.nodeset v(xcph.xqop.s1)=2.06632e-09
.nodeset v(xcph.xqop.t)=0.00630316
.nodeset v(xd0.b0n)=2.36055e-09
.nodeset v(xd0.b1n)=2.36055e-09
.nodeset v(xd0.b2n)=2.36055e-09
.nodeset v(xd0.b3n)=2.36055e-09
.nodeset v(xd0.bias)=0.423538
.nodeset v(xd0.d0)=0.0900908
.nodeset v(xd0.d1)=0.0900908
.nodeset v(xd0.d2)=0.0900907
.nodeset v(xd0.d3)=0.0900907
.nodeset v(xd0.g0)=0.725873
.nodeset v(xd0.g1)=0.725873
.nodeset v(xd0.g2)=0.725872
.nodeset v(xd0.g3)=0.725872
.nodeset v(xd0.ndio)=0.0925552
.nodeset v(xd0.pref)=0.519112
.nodeset v(xd0.vcas)=0.725881
.nodeset v(xd0.xcv.1)=0.725881
.nodeset v(xdm1.b0n)=2.36055e-09
.nodeset v(xdm1.b1n)=2.36055e-09
.nodeset v(xdm1.b2n)=2.36055e-09
.nodeset v(xdm1.b3n)=2.36055e-09
.nodeset v(xdm1.bias)=0.423538
.nodeset v(xdm1.d0)=0.0900191
.nodeset v(xdm1.d1)=0.0900191
.nodeset v(xdm1.d2)=0.0900191
.nodeset v(xdm1.d3)=0.0900191
.nodeset v(xdm1.g0)=0.725873
.nodeset v(xdm1.g1)=0.725873
.nodeset v(xdm1.g2)=0.725873
.nodeset v(xdm1.g3)=0.725873
.nodeset v(xdm1.ndio)=0.0925555
.nodeset v(xdm1.pref)=0.519112
.nodeset v(xdm1.vcas)=0.725881
.nodeset v(xdm1.xcv.1)=0.725881
.nodeset v(xdmh.b0n)=2.36055e-09
.nodeset v(xdmh.b1n)=2.36055e-09
.nodeset v(xdmh.b2n)=2.36055e-09
.nodeset v(xdmh.b3n)=2.36055e-09
.nodeset v(xdmh.bias)=0.423538
.nodeset v(xdmh.d0)=0.0900175
.nodeset v(xdmh.d1)=0.0900175
.nodeset v(xdmh.d2)=0.0900175
.nodeset v(xdmh.d3)=0.0900175
.nodeset v(xdmh.g0)=0.725873
.nodeset v(xdmh.g1)=0.725873
.nodeset v(xdmh.g2)=0.725873
.nodeset v(xdmh.g3)=0.725873
.nodeset v(xdmh.ndio)=0.0925555
.nodeset v(xdmh.pref)=0.519112
.nodeset v(xdmh.vcas)=0.725881
.nodeset v(xdmh.xcv.1)=0.725881
.nodeset v(xdp1.b0n)=2.36055e-09
.nodeset v(xdp1.b1n)=2.36055e-09
.nodeset v(xdp1.b2n)=2.36055e-09
.nodeset v(xdp1.b3n)=2.36055e-09
.nodeset v(xdp1.bias)=0.423538
.nodeset v(xdp1.d0)=0.0900384
.nodeset v(xdp1.d1)=0.0900384
.nodeset v(xdp1.d2)=0.0900384
.nodeset v(xdp1.d3)=0.0900384
.nodeset v(xdp1.g0)=0.725873
.nodeset v(xdp1.g1)=0.725873
.nodeset v(xdp1.g2)=0.725873
.nodeset v(xdp1.g3)=0.725873
.nodeset v(xdp1.ndio)=0.0925555
.nodeset v(xdp1.pref)=0.519112
.nodeset v(xdp1.vcas)=0.725881
.nodeset v(xdp1.xcv.1)=0.725881
.nodeset v(xdph.b0n)=2.36055e-09
.nodeset v(xdph.b1n)=2.36055e-09
.nodeset v(xdph.b2n)=2.36055e-09
.nodeset v(xdph.b3n)=2.36055e-09
.nodeset v(xdph.bias)=0.423538
.nodeset v(xdph.d0)=0.090071
.nodeset v(xdph.d1)=0.090071
.nodeset v(xdph.d2)=0.090071
.nodeset v(xdph.d3)=0.0900709
.nodeset v(xdph.g0)=0.725873
.nodeset v(xdph.g1)=0.725873
.nodeset v(xdph.g2)=0.725873
.nodeset v(xdph.g3)=0.725873
.nodeset v(xdph.ndio)=0.0925553
.nodeset v(xdph.pref)=0.519112
.nodeset v(xdph.vcas)=0.725881
.nodeset v(xdph.xcv.1)=0.725881
.nodeset v(xle1.hld)=1.40823
.nodeset v(xle1.tail)=0.347663
.nodeset v(xle1.trk)=1.62023
.nodeset v(xle1.xqc1.s1)=8.10096e-10
.nodeset v(xle1.xqc1.t)=0.0102325
.nodeset v(xle1.xqc2.s1)=6.62527e-10
.nodeset v(xle1.xqc2.t)=17.8522
.nodeset v(xle1.xqd1.s1)=1.0382e-09
.nodeset v(xle1.xqd1.t)=0.00369844
.nodeset v(xle1.xqd2.s1)=1.187e-09
.nodeset v(xle1.xqd2.t)=2.45852e-09
.nodeset v(xle1.xqh1.s1)=9.96983e-10
.nodeset v(xle1.xqh1.t)=11.2346
.nodeset v(xle1.xqh2.s1)=1.187e-09
.nodeset v(xle1.xqh2.t)=0.000110998
.nodeset v(xle1.xrn.dt)=0
.nodeset v(xle1.xrp.dt)=0
.nodeset v(xle2.hld)=1.61976
.nodeset v(xle2.tail)=0.347694
.nodeset v(xle2.trk)=1.40823
.nodeset v(xle2.xqc1.s1)=6.62525e-10
.nodeset v(xle2.xqc1.t)=17.8509
.nodeset v(xle2.xqc2.s1)=8.09858e-10
.nodeset v(xle2.xqc2.t)=0.0102126
.nodeset v(xle2.xqd1.s1)=9.96979e-10
.nodeset v(xle2.xqd1.t)=11.2344
.nodeset v(xle2.xqd2.s1)=1.18725e-09
.nodeset v(xle2.xqd2.t)=0.000111046
.nodeset v(xle2.xqh1.s1)=1.03819e-09
.nodeset v(xle2.xqh1.t)=0.00369321
.nodeset v(xle2.xqh2.s1)=1.18725e-09
.nodeset v(xle2.xqh2.t)=2.6983e-09
.nodeset v(xle2.xrn.dt)=0
.nodeset v(xle2.xrp.dt)=0
.nodeset v(xle3.hld)=1.62018
.nodeset v(xle3.tail)=0.347669
.nodeset v(xle3.trk)=1.40871
.nodeset v(xle3.xqc1.s1)=6.62768e-10
.nodeset v(xle3.xqc1.t)=17.8601
.nodeset v(xle3.xqc2.s1)=8.10072e-10
.nodeset v(xle3.xqc2.t)=0.010229
.nodeset v(xle3.xqd1.s1)=9.96968e-10
.nodeset v(xle3.xqd1.t)=11.2272
.nodeset v(xle3.xqd2.s1)=1.18747e-09
.nodeset v(xle3.xqd2.t)=0.000108505
.nodeset v(xle3.xqh1.s1)=1.03818e-09
.nodeset v(xle3.xqh1.t)=0.00369586
.nodeset v(xle3.xqh2.s1)=1.18747e-09
.nodeset v(xle3.xqh2.t)=2.63795e-09
.nodeset v(xle3.xrn.dt)=0
.nodeset v(xle3.xrp.dt)=0
.nodeset v(xle4.hld)=1.4087
.nodeset v(xle4.tail)=0.3477
.nodeset v(xle4.trk)=1.62021
.nodeset v(xle4.xqc1.s1)=8.10087e-10
.nodeset v(xle4.xqc1.t)=0.010213
.nodeset v(xle4.xqc2.s1)=6.62761e-10
.nodeset v(xle4.xqc2.t)=17.8585
.nodeset v(xle4.xqd1.s1)=1.03819e-09
.nodeset v(xle4.xqd1.t)=0.00369037
.nodeset v(xle4.xqd2.s1)=1.18724e-09
.nodeset v(xle4.xqd2.t)=2.63238e-09
.nodeset v(xle4.xqh1.s1)=9.96975e-10
.nodeset v(xle4.xqh1.t)=11.2276
.nodeset v(xle4.xqh2.s1)=1.18724e-09
.nodeset v(xle4.xqh2.t)=0.000108438
.nodeset v(xle4.xrn.dt)=0
.nodeset v(xle4.xrp.dt)=0
.nodeset v(xle5.hld)=1.40871
.nodeset v(xle5.tail)=0.347669
.nodeset v(xle5.trk)=1.61972
.nodeset v(xle5.xqc1.s1)=8.0984e-10
.nodeset v(xle5.xqc1.t)=0.0102252
.nodeset v(xle5.xqc2.s1)=6.62768e-10
.nodeset v(xle5.xqc2.t)=17.8601
.nodeset v(xle5.xqd1.s1)=1.0382e-09
.nodeset v(xle5.xqd1.t)=0.00369999
.nodeset v(xle5.xqd2.s1)=1.18725e-09
.nodeset v(xle5.xqd2.t)=2.70292e-09
.nodeset v(xle5.xqh1.s1)=9.96983e-10
.nodeset v(xle5.xqh1.t)=11.2279
.nodeset v(xle5.xqh2.s1)=1.18725e-09
.nodeset v(xle5.xqh2.t)=0.000108435
.nodeset v(xle5.xrn.dt)=0
.nodeset v(xle5.xrp.dt)=0
.nodeset v(xlo1.hld)=1.62022
.nodeset v(xlo1.tail)=0.347673
.nodeset v(xlo1.trk)=1.40899
.nodeset v(xlo1.xqc1.s1)=6.62906e-10
.nodeset v(xlo1.xqc1.t)=17.8649
.nodeset v(xlo1.xqc2.s1)=8.10092e-10
.nodeset v(xlo1.xqc2.t)=0.0102281
.nodeset v(xlo1.xqd1.s1)=1.18749e-09
.nodeset v(xlo1.xqd1.t)=9.96936e-05
.nodeset v(xlo1.xqd2.s1)=9.96982e-10
.nodeset v(xlo1.xqd2.t)=11.2219
.nodeset v(xlo1.xqh1.s1)=1.18749e-09
.nodeset v(xlo1.xqh1.t)=2.63693e-09
.nodeset v(xlo1.xqh2.s1)=1.03819e-09
.nodeset v(xlo1.xqh2.t)=0.0036928
.nodeset v(xlo1.xrn.dt)=0
.nodeset v(xlo1.xrp.dt)=0
.nodeset v(xlo2.hld)=1.40871
.nodeset v(xlo2.tail)=0.3477
.nodeset v(xlo2.trk)=1.62025
.nodeset v(xlo2.xqc1.s1)=8.10105e-10
.nodeset v(xlo2.xqc1.t)=0.0102133
.nodeset v(xlo2.xqc2.s1)=6.62767e-10
.nodeset v(xlo2.xqc2.t)=17.8587
.nodeset v(xlo2.xqd1.s1)=1.18725e-09
.nodeset v(xlo2.xqd1.t)=2.6335e-09
.nodeset v(xlo2.xqd2.s1)=1.03819e-09
.nodeset v(xlo2.xqd2.t)=0.00369029
.nodeset v(xlo2.xqh1.s1)=1.18725e-09
.nodeset v(xlo2.xqh1.t)=0.000108451
.nodeset v(xlo2.xqh2.s1)=9.96979e-10
.nodeset v(xlo2.xqh2.t)=11.2277
.nodeset v(xlo2.xrn.dt)=0
.nodeset v(xlo2.xrp.dt)=0
.nodeset v(xlo3.hld)=1.40819
.nodeset v(xlo3.tail)=0.347663
.nodeset v(xlo3.trk)=1.61972
.nodeset v(xlo3.xqc1.s1)=8.09842e-10
.nodeset v(xlo3.xqc1.t)=0.0102281
.nodeset v(xlo3.xqc2.s1)=6.6251e-10
.nodeset v(xlo3.xqc2.t)=17.8511
.nodeset v(xlo3.xqd1.s1)=1.18698e-09
.nodeset v(xlo3.xqd1.t)=2.70055e-09
.nodeset v(xlo3.xqd2.s1)=1.03818e-09
.nodeset v(xlo3.xqd2.t)=0.00369843
.nodeset v(xlo3.xqh1.s1)=1.18698e-09
.nodeset v(xlo3.xqh1.t)=0.00011108
.nodeset v(xlo3.xqh2.s1)=9.96968e-10
.nodeset v(xlo3.xqh2.t)=11.2382
.nodeset v(xlo3.xrn.dt)=0
.nodeset v(xlo3.xrp.dt)=0
.nodeset v(xlo4.hld)=1.61974
.nodeset v(xlo4.tail)=0.347693
.nodeset v(xlo4.trk)=1.40819
.nodeset v(xlo4.xqc1.s1)=6.62509e-10
.nodeset v(xlo4.xqc1.t)=17.8499
.nodeset v(xlo4.xqc2.s1)=8.09852e-10
.nodeset v(xlo4.xqc2.t)=0.0102121
.nodeset v(xlo4.xqd1.s1)=1.18724e-09
.nodeset v(xlo4.xqd1.t)=0.000111132
.nodeset v(xlo4.xqd2.s1)=9.96975e-10
.nodeset v(xlo4.xqd2.t)=11.2385
.nodeset v(xlo4.xqh1.s1)=1.18724e-09
.nodeset v(xlo4.xqh1.t)=2.69786e-09
.nodeset v(xlo4.xqh2.s1)=1.03819e-09
.nodeset v(xlo4.xqh2.t)=0.00369305
.nodeset v(xlo4.xrn.dt)=0
.nodeset v(xlo4.xrp.dt)=0
.nodeset v(xlo5.hld)=1.62022
.nodeset v(xlo5.tail)=0.347669
.nodeset v(xlo5.trk)=1.4087
.nodeset v(xlo5.xqc1.s1)=6.62762e-10
.nodeset v(xlo5.xqc1.t)=17.8599
.nodeset v(xlo5.xqc2.s1)=8.1009e-10
.nodeset v(xlo5.xqc2.t)=0.0102291
.nodeset v(xlo5.xqd1.s1)=1.18749e-09
.nodeset v(xlo5.xqd1.t)=0.000108498
.nodeset v(xlo5.xqd2.s1)=9.96983e-10
.nodeset v(xlo5.xqd2.t)=11.228
.nodeset v(xlo5.xqh1.s1)=1.18749e-09
.nodeset v(xlo5.xqh1.t)=2.63899e-09
.nodeset v(xlo5.xqh2.s1)=1.0382e-09
.nodeset v(xlo5.xqh2.t)=0.00369589
.nodeset v(xlo5.xrn.dt)=0
.nodeset v(xlo5.xrp.dt)=0
.nodeset v(xlu0.in_b)=1.38166e-09
.nodeset v(xlu0.node)=2.37485
.nodeset v(xlu0.node_b)=2.67662e-12
.nodeset v(xlu1.in_b)=1.38166e-09
.nodeset v(xlu1.node)=2.37485
.nodeset v(xlu1.node_b)=2.67662e-12
.nodeset v(xlu2.in_b)=1.13999
.nodeset v(xlu2.node)=2.67653e-12
.nodeset v(xlu2.node_b)=2.37485
.nodeset v(xlu3.in_b)=1.13999
.nodeset v(xlu3.node)=2.67654e-12
.nodeset v(xlu3.node_b)=2.37485
.nodeset v(xlu4.in_b)=1.38166e-09
.nodeset v(xlu4.node)=2.37485
.nodeset v(xlu4.node_b)=2.67662e-12
.nodeset v(xlu5.in_b)=1.38166e-09
.nodeset v(xlu5.node)=2.37485
.nodeset v(xlu5.node_b)=2.67662e-12
.nodeset v(xpe0.a_n)=1.18783
.nodeset v(xpe0.a_p)=1.47801
.nodeset v(xpe0.c_n)=1.26392
.nodeset v(xpe0.c_p)=1.37118
.nodeset v(xpe0.cb)=2.18282
.nodeset v(xpe0.mid)=0.53133
.nodeset v(xpe0.tail_s)=0.559826
.nodeset v(xpe0.tail_x)=0.666352
.nodeset v(xpe0.top)=2.03947
.nodeset v(xpe0.xqcn.s1)=1.26643e-09
.nodeset v(xpe0.xqcn.t)=4.6637
.nodeset v(xpe0.xqcp.s1)=1.42481e-09
.nodeset v(xpe0.xqcp.t)=0.0929387
.nodeset v(xpe0.xqfn.s1)=9.43159e-10
.nodeset v(xpe0.xqfn.t)=3.88289
.nodeset v(xpe0.xqfp.s1)=9.41411e-10
.nodeset v(xpe0.xqfp.t)=3.68853
.nodeset v(xpe0.xqs1.s1)=8.59149e-10
.nodeset v(xpe0.xqs1.t)=5.65108
.nodeset v(xpe0.xqs2.s1)=9.59823e-10
.nodeset v(xpe0.xqs2.t)=1.38405e-05
.nodeset v(xpe0.xqx1.s1)=9.5938e-10
.nodeset v(xpe0.xqx1.t)=0.0986157
.nodeset v(xpe0.xqx2.s1)=8.8474e-10
.nodeset v(xpe0.xqx2.t)=5.43536e-08
.nodeset v(xpe0.xrbs.dt)=0
.nodeset v(xpe0.xrbx.dt)=0
.nodeset v(xpe0.xrcm1.dt)=0
.nodeset v(xpe0.xrcm2.dt)=0
.nodeset v(xpe0.xrfn.dt)=0
.nodeset v(xpe0.xrfp.dt)=0
.nodeset v(xpe0.xrln.dt)=0
.nodeset v(xpe0.xrlp.dt)=0
.nodeset v(xpem1.a_n)=1.22287
.nodeset v(xpem1.a_p)=1.5149
.nodeset v(xpem1.c_n)=1.25985
.nodeset v(xpem1.c_p)=1.36685
.nodeset v(xpem1.cb)=2.17997
.nodeset v(xpem1.mid)=0.565149
.nodeset v(xpem1.tail_s)=0.59521
.nodeset v(xpem1.tail_x)=0.70177
.nodeset v(xpem1.top)=2.03447
.nodeset v(xpem1.xqcn.s1)=7.20541e-10
.nodeset v(xpem1.xqcn.t)=4.10115
.nodeset v(xpem1.xqcp.s1)=8.11896e-10
.nodeset v(xpem1.xqcp.t)=0.0866649
.nodeset v(xpem1.xqfn.s1)=9.48213e-10
.nodeset v(xpem1.xqfn.t)=0.987133
.nodeset v(xpem1.xqfp.s1)=9.47766e-10
.nodeset v(xpem1.xqfp.t)=0.921019
.nodeset v(xpem1.xqs1.s1)=4.89103e-10
.nodeset v(xpem1.xqs1.t)=4.71865
.nodeset v(xpem1.xqs2.s1)=5.46739e-10
.nodeset v(xpem1.xqs2.t)=1.1265e-05
.nodeset v(xpem1.xqx1.s1)=5.46468e-10
.nodeset v(xpem1.xqx1.t)=0.0869312
.nodeset v(xpem1.xqx2.s1)=5.03942e-10
.nodeset v(xpem1.xqx2.t)=4.34027e-08
.nodeset v(xpem1.xrbs.dt)=0
.nodeset v(xpem1.xrbx.dt)=0
.nodeset v(xpem1.xrcm1.dt)=0
.nodeset v(xpem1.xrcm2.dt)=0
.nodeset v(xpem1.xrfn.dt)=0
.nodeset v(xpem1.xrfp.dt)=0
.nodeset v(xpem1.xrln.dt)=0
.nodeset v(xpem1.xrlp.dt)=0
.nodeset v(xpemh.a_n)=1.22286
.nodeset v(xpemh.a_p)=1.51538
.nodeset v(xpemh.c_n)=1.25981
.nodeset v(xpemh.c_p)=1.3668
.nodeset v(xpemh.cb)=2.17993
.nodeset v(xpemh.mid)=0.565596
.nodeset v(xpemh.tail_s)=0.595679
.nodeset v(xpemh.tail_x)=0.702237
.nodeset v(xpemh.top)=2.0344
.nodeset v(xpemh.xqcn.s1)=7.20494e-10
.nodeset v(xpemh.xqcn.t)=4.10139
.nodeset v(xpemh.xqcp.s1)=8.11866e-10
.nodeset v(xpemh.xqcp.t)=0.086688
.nodeset v(xpemh.xqfn.s1)=9.48213e-10
.nodeset v(xpemh.xqfn.t)=0.988043
.nodeset v(xpemh.xqfp.s1)=9.47766e-10
.nodeset v(xpemh.xqfp.t)=0.920945
.nodeset v(xpemh.xqs1.s1)=4.8908e-10
.nodeset v(xpemh.xqs1.t)=4.7157
.nodeset v(xpemh.xqs2.s1)=5.46718e-10
.nodeset v(xpemh.xqs2.t)=1.0992e-05
.nodeset v(xpemh.xqx1.s1)=5.46446e-10
.nodeset v(xpemh.xqx1.t)=0.086914
.nodeset v(xpemh.xqx2.s1)=5.03922e-10
.nodeset v(xpemh.xqx2.t)=4.23483e-08
.nodeset v(xpemh.xrbs.dt)=0
.nodeset v(xpemh.xrbx.dt)=0
.nodeset v(xpemh.xrcm1.dt)=0
.nodeset v(xpemh.xrcm2.dt)=0
.nodeset v(xpemh.xrfn.dt)=0
.nodeset v(xpemh.xrfp.dt)=0
.nodeset v(xpemh.xrln.dt)=0
.nodeset v(xpemh.xrlp.dt)=0
.nodeset v(xpep1.a_n)=1.22287
.nodeset v(xpep1.a_p)=1.51538
.nodeset v(xpep1.c_n)=1.25938
.nodeset v(xpep1.c_p)=1.36637
.nodeset v(xpep1.cb)=2.17951
.nodeset v(xpep1.mid)=0.565594
.nodeset v(xpep1.tail_s)=0.595677
.nodeset v(xpep1.tail_x)=0.702237
.nodeset v(xpep1.top)=2.03366
.nodeset v(xpep1.xqcn.s1)=7.20199e-10
.nodeset v(xpep1.xqcn.t)=4.10096
.nodeset v(xpep1.xqcp.s1)=8.11398e-10
.nodeset v(xpep1.xqcp.t)=0.0866749
.nodeset v(xpep1.xqfn.s1)=9.48213e-10
.nodeset v(xpep1.xqfn.t)=0.987133
.nodeset v(xpep1.xqfp.s1)=9.47766e-10
.nodeset v(xpep1.xqfp.t)=0.920946
.nodeset v(xpep1.xqs1.s1)=4.88911e-10
.nodeset v(xpep1.xqs1.t)=4.71251
.nodeset v(xpep1.xqs2.s1)=5.46549e-10
.nodeset v(xpep1.xqs2.t)=1.09958e-05
.nodeset v(xpep1.xqx1.s1)=5.46277e-10
.nodeset v(xpep1.xqx1.t)=0.086856
.nodeset v(xpep1.xqx2.s1)=5.03753e-10
.nodeset v(xpep1.xqx2.t)=4.23507e-08
.nodeset v(xpep1.xrbs.dt)=0
.nodeset v(xpep1.xrbx.dt)=0
.nodeset v(xpep1.xrcm1.dt)=0
.nodeset v(xpep1.xrcm2.dt)=0
.nodeset v(xpep1.xrfn.dt)=0
.nodeset v(xpep1.xrfp.dt)=0
.nodeset v(xpep1.xrln.dt)=0
.nodeset v(xpep1.xrlp.dt)=0
.nodeset v(xpeph.a_n)=1.20666
.nodeset v(xpeph.a_p)=1.4982
.nodeset v(xpeph.c_n)=1.26178
.nodeset v(xpeph.c_p)=1.36896
.nodeset v(xpeph.cb)=2.18134
.nodeset v(xpeph.mid)=0.54987
.nodeset v(xpeph.tail_s)=0.579206
.nodeset v(xpeph.tail_x)=0.68581
.nodeset v(xpeph.top)=2.03687
.nodeset v(xpeph.xqcn.s1)=9.02433e-10
.nodeset v(xpeph.xqcn.t)=4.37716
.nodeset v(xpeph.xqcp.s1)=1.01635e-09
.nodeset v(xpeph.xqcp.t)=0.0897874
.nodeset v(xpeph.xqfn.s1)=9.46511e-10
.nodeset v(xpeph.xqfn.t)=1.95304
.nodeset v(xpeph.xqfp.s1)=9.45629e-10
.nodeset v(xpeph.xqfp.t)=1.83672
.nodeset v(xpeph.xqs1.s1)=6.12465e-10
.nodeset v(xpeph.xqs1.t)=5.15645
.nodeset v(xpeph.xqs2.s1)=6.84478e-10
.nodeset v(xpeph.xqs2.t)=1.22331e-05
.nodeset v(xpeph.xqx1.s1)=6.8415e-10
.nodeset v(xpeph.xqx1.t)=0.0923869
.nodeset v(xpeph.xqx2.s1)=6.30892e-10
.nodeset v(xpeph.xqx2.t)=4.74043e-08
.nodeset v(xpeph.xrbs.dt)=0
.nodeset v(xpeph.xrbx.dt)=0
.nodeset v(xpeph.xrcm1.dt)=0
.nodeset v(xpeph.xrcm2.dt)=0
.nodeset v(xpeph.xrfn.dt)=0
.nodeset v(xpeph.xrfp.dt)=0
.nodeset v(xpeph.xrln.dt)=0
.nodeset v(xpeph.xrlp.dt)=0
.nodeset v(xpo0.a_n)=1.47705
.nodeset v(xpo0.a_p)=1.18783
.nodeset v(xpo0.c_n)=1.37025
.nodeset v(xpo0.c_p)=1.26298
.nodeset v(xpo0.cb)=2.18187
.nodeset v(xpo0.mid)=0.530436
.nodeset v(xpo0.tail_s)=0.558892
.nodeset v(xpo0.tail_x)=0.665428
.nodeset v(xpo0.top)=2.03781
.nodeset v(xpo0.xqcn.s1)=1.4229e-09
.nodeset v(xpo0.xqcn.t)=0.092636
.nodeset v(xpo0.xqcp.s1)=1.26533e-09
.nodeset v(xpo0.xqcp.t)=4.65758
.nodeset v(xpo0.xqfn.s1)=9.41417e-10
.nodeset v(xpo0.xqfn.t)=3.68934
.nodeset v(xpo0.xqfp.s1)=9.43159e-10
.nodeset v(xpo0.xqfp.t)=3.88289
.nodeset v(xpo0.xqs1.s1)=9.59175e-10
.nodeset v(xpo0.xqs1.t)=1.44905e-05
.nodeset v(xpo0.xqs2.s1)=8.58503e-10
.nodeset v(xpo0.xqs2.t)=5.64895
.nodeset v(xpo0.xqx1.s1)=8.84083e-10
.nodeset v(xpo0.xqx1.t)=5.68577e-08
.nodeset v(xpo0.xqx2.s1)=9.58732e-10
.nodeset v(xpo0.xqx2.t)=0.0984837
.nodeset v(xpo0.xrbs.dt)=0
.nodeset v(xpo0.xrbx.dt)=0
.nodeset v(xpo0.xrcm1.dt)=0
.nodeset v(xpo0.xrcm2.dt)=0
.nodeset v(xpo0.xrfn.dt)=0
.nodeset v(xpo0.xrfp.dt)=0
.nodeset v(xpo0.xrln.dt)=0
.nodeset v(xpo0.xrlp.dt)=0
.nodeset v(xpom1.a_n)=1.51586
.nodeset v(xpom1.a_p)=1.22287
.nodeset v(xpom1.c_n)=1.36716
.nodeset v(xpom1.c_p)=1.26017
.nodeset v(xpom1.cb)=2.18031
.nodeset v(xpom1.mid)=0.566045
.nodeset v(xpom1.tail_s)=0.59615
.nodeset v(xpom1.tail_x)=0.702704
.nodeset v(xpom1.top)=2.03505
.nodeset v(xpom1.xqcn.s1)=8.12297e-10
.nodeset v(xpom1.xqcn.t)=0.0868935
.nodeset v(xpom1.xqcp.s1)=7.20737e-10
.nodeset v(xpom1.xqcp.t)=4.10648
.nodeset v(xpom1.xqfn.s1)=9.47765e-10
.nodeset v(xpom1.xqfn.t)=0.920872
.nodeset v(xpom1.xqfp.s1)=9.48213e-10
.nodeset v(xpom1.xqfp.t)=0.987133
.nodeset v(xpom1.xqs1.s1)=5.46862e-10
.nodeset v(xpom1.xqs1.t)=1.07491e-05
.nodeset v(xpom1.xqs2.s1)=4.89225e-10
.nodeset v(xpom1.xqs2.t)=4.71581
.nodeset v(xpom1.xqx1.s1)=5.04069e-10
.nodeset v(xpom1.xqx1.t)=4.14172e-08
.nodeset v(xpom1.xqx2.s1)=5.4659e-10
.nodeset v(xpom1.xqx2.t)=0.0869505
.nodeset v(xpom1.xrbs.dt)=0
.nodeset v(xpom1.xrbx.dt)=0
.nodeset v(xpom1.xrcm1.dt)=0
.nodeset v(xpom1.xrcm2.dt)=0
.nodeset v(xpom1.xrfn.dt)=0
.nodeset v(xpom1.xrfp.dt)=0
.nodeset v(xpom1.xrln.dt)=0
.nodeset v(xpom1.xrlp.dt)=0
.nodeset v(xpomh.a_n)=1.51538
.nodeset v(xpomh.a_p)=1.22286
.nodeset v(xpomh.c_n)=1.36721
.nodeset v(xpomh.c_p)=1.26022
.nodeset v(xpomh.cb)=2.18035
.nodeset v(xpomh.mid)=0.565598
.nodeset v(xpomh.tail_s)=0.595681
.nodeset v(xpomh.tail_x)=0.702237
.nodeset v(xpomh.top)=2.03512
.nodeset v(xpomh.xqcn.s1)=8.12327e-10
.nodeset v(xpomh.xqcn.t)=0.0868704
.nodeset v(xpomh.xqcp.s1)=7.20784e-10
.nodeset v(xpomh.xqcp.t)=4.106
.nodeset v(xpomh.xqfn.s1)=9.47766e-10
.nodeset v(xpomh.xqfn.t)=0.920945
.nodeset v(xpomh.xqfp.s1)=9.48213e-10
.nodeset v(xpomh.xqfp.t)=0.988043
.nodeset v(xpomh.xqs1.s1)=5.46884e-10
.nodeset v(xpomh.xqs1.t)=1.09973e-05
.nodeset v(xpomh.xqs2.s1)=4.89247e-10
.nodeset v(xpomh.xqs2.t)=4.71858
.nodeset v(xpomh.xqx1.s1)=5.04089e-10
.nodeset v(xpomh.xqx1.t)=4.23809e-08
.nodeset v(xpomh.xqx2.s1)=5.46612e-10
.nodeset v(xpomh.xqx2.t)=0.0869677
.nodeset v(xpomh.xrbs.dt)=0
.nodeset v(xpomh.xrbx.dt)=0
.nodeset v(xpomh.xrcm1.dt)=0
.nodeset v(xpomh.xrcm2.dt)=0
.nodeset v(xpomh.xrfn.dt)=0
.nodeset v(xpomh.xrfp.dt)=0
.nodeset v(xpomh.xrln.dt)=0
.nodeset v(xpomh.xrlp.dt)=0
.nodeset v(xpop1.a_n)=1.51586
.nodeset v(xpop1.a_p)=1.22287
.nodeset v(xpop1.c_n)=1.36715
.nodeset v(xpop1.c_p)=1.26017
.nodeset v(xpop1.cb)=2.1803
.nodeset v(xpop1.mid)=0.566045
.nodeset v(xpop1.tail_s)=0.59615
.nodeset v(xpop1.tail_x)=0.702704
.nodeset v(xpop1.top)=2.03505
.nodeset v(xpop1.xqcn.s1)=8.12295e-10
.nodeset v(xpop1.xqcn.t)=0.086894
.nodeset v(xpop1.xqcp.s1)=7.20736e-10
.nodeset v(xpop1.xqcp.t)=4.10458
.nodeset v(xpop1.xqfn.s1)=9.47765e-10
.nodeset v(xpop1.xqfn.t)=0.920872
.nodeset v(xpop1.xqfp.s1)=9.48213e-10
.nodeset v(xpop1.xqfp.t)=0.987133
.nodeset v(xpop1.xqs1.s1)=5.46861e-10
.nodeset v(xpop1.xqs1.t)=1.07474e-05
.nodeset v(xpop1.xqs2.s1)=4.89223e-10
.nodeset v(xpop1.xqs2.t)=4.71563
.nodeset v(xpop1.xqx1.s1)=5.04068e-10
.nodeset v(xpop1.xqx1.t)=4.14162e-08
.nodeset v(xpop1.xqx2.s1)=5.46589e-10
.nodeset v(xpop1.xqx2.t)=0.0869482
.nodeset v(xpop1.xrbs.dt)=0
.nodeset v(xpop1.xrbx.dt)=0
.nodeset v(xpop1.xrcm1.dt)=0
.nodeset v(xpop1.xrcm2.dt)=0
.nodeset v(xpop1.xrfn.dt)=0
.nodeset v(xpop1.xrfp.dt)=0
.nodeset v(xpop1.xrln.dt)=0
.nodeset v(xpop1.xrlp.dt)=0
.nodeset v(xpoph.a_n)=1.4982
.nodeset v(xpoph.a_p)=1.20666
.nodeset v(xpoph.c_n)=1.3677
.nodeset v(xpoph.c_p)=1.26052
.nodeset v(xpoph.cb)=2.18008
.nodeset v(xpoph.mid)=0.549863
.nodeset v(xpoph.tail_s)=0.579199
.nodeset v(xpoph.tail_x)=0.685809
.nodeset v(xpoph.top)=2.03468
.nodeset v(xpoph.xqcn.s1)=1.01461e-09
.nodeset v(xpoph.xqcn.t)=0.0894841
.nodeset v(xpoph.xqcp.s1)=9.01337e-10
.nodeset v(xpoph.xqcp.t)=4.36902
.nodeset v(xpoph.xqfn.s1)=9.45629e-10
.nodeset v(xpoph.xqfn.t)=1.83672
.nodeset v(xpoph.xqfp.s1)=9.46511e-10
.nodeset v(xpoph.xqfp.t)=1.95304
.nodeset v(xpoph.xqs1.s1)=6.8385e-10
.nodeset v(xpoph.xqs1.t)=1.22182e-05
.nodeset v(xpoph.xqs2.s1)=6.11834e-10
.nodeset v(xpoph.xqs2.t)=5.14712
.nodeset v(xpoph.xqx1.s1)=6.30261e-10
.nodeset v(xpoph.xqx1.t)=4.7303e-08
.nodeset v(xpoph.xqx2.s1)=6.83522e-10
.nodeset v(xpoph.xqx2.t)=0.0922226
.nodeset v(xpoph.xrbs.dt)=0
.nodeset v(xpoph.xrbx.dt)=0
.nodeset v(xpoph.xrcm1.dt)=0
.nodeset v(xpoph.xrcm2.dt)=0
.nodeset v(xpoph.xrfn.dt)=0
.nodeset v(xpoph.xrfp.dt)=0
.nodeset v(xpoph.xrln.dt)=0
.nodeset v(xpoph.xrlp.dt)=0
.nodeset v(xs0.in_b)=1.13999
.nodeset v(xs0.node)=2.67653e-12
.nodeset v(xs0.node_b)=2.37485
.nodeset v(xsm1.in_b)=1.13999
.nodeset v(xsm1.node)=2.67653e-12
.nodeset v(xsm1.node_b)=2.37485
.nodeset v(xsmh.in_b)=1.13999
.nodeset v(xsmh.node)=2.67654e-12
.nodeset v(xsmh.node_b)=2.37485
.nodeset v(xsp1.in_b)=1.13999
.nodeset v(xsp1.node)=2.67654e-12
.nodeset v(xsp1.node_b)=2.37485
.nodeset v(xsph.in_b)=1.13999
.nodeset v(xsph.node)=2.67653e-12
.nodeset v(xsph.node_b)=2.37485
.nodeset v(xt0.g0)=2.3748
.nodeset v(xt0.g1)=0
.nodeset v(xt0.g2)=0
.nodeset v(xt0.g3)=2.3748
.nodeset v(xt0.s0n)=2.24321
.nodeset v(xt0.s0p)=2.0081
.nodeset v(xt0.s1n)=2.30973
.nodeset v(xt0.s1p)=2.18966
.nodeset v(xt0.s2n)=2.30982
.nodeset v(xt0.s2p)=2.18993
.nodeset v(xt0.s3n)=2.24322
.nodeset v(xt0.s3p)=2.0081
.nodeset v(xt0.xfixn.dt)=0
.nodeset v(xt0.xfixp.dt)=0
.nodeset v(xt0.xr0n.dt)=0
.nodeset v(xt0.xr0p.dt)=0
.nodeset v(xt0.xr1n.dt)=0
.nodeset v(xt0.xr1p.dt)=0
.nodeset v(xt0.xr2n.dt)=0
.nodeset v(xt0.xr2p.dt)=0
.nodeset v(xt0.xr3n.dt)=0
.nodeset v(xt0.xr3p.dt)=0
.nodeset v(xt0.xrg0.dt)=0
.nodeset v(xt0.xrg1.dt)=0
.nodeset v(xt0.xrg2.dt)=0
.nodeset v(xt0.xrg3.dt)=0
.nodeset v(xtm1.g0)=2.3748
.nodeset v(xtm1.g1)=0
.nodeset v(xtm1.g2)=0
.nodeset v(xtm1.g3)=2.3748
.nodeset v(xtm1.s0n)=2.3385
.nodeset v(xtm1.s0p)=2.36195
.nodeset v(xtm1.s1n)=2.35704
.nodeset v(xtm1.s1p)=2.36859
.nodeset v(xtm1.s2n)=2.35706
.nodeset v(xtm1.s2p)=2.3686
.nodeset v(xtm1.s3n)=2.3385
.nodeset v(xtm1.s3p)=2.36196
.nodeset v(xtm1.xfixn.dt)=0
.nodeset v(xtm1.xfixp.dt)=0
.nodeset v(xtm1.xr0n.dt)=0
.nodeset v(xtm1.xr0p.dt)=0
.nodeset v(xtm1.xr1n.dt)=0
.nodeset v(xtm1.xr1p.dt)=0
.nodeset v(xtm1.xr2n.dt)=0
.nodeset v(xtm1.xr2p.dt)=0
.nodeset v(xtm1.xr3n.dt)=0
.nodeset v(xtm1.xr3p.dt)=0
.nodeset v(xtm1.xrg0.dt)=0
.nodeset v(xtm1.xrg1.dt)=0
.nodeset v(xtm1.xrg2.dt)=0
.nodeset v(xtm1.xrg3.dt)=0
.nodeset v(xtmh.g0)=2.3748
.nodeset v(xtmh.g1)=0
.nodeset v(xtmh.g2)=0
.nodeset v(xtmh.g3)=2.3748
.nodeset v(xtmh.s0n)=2.3385
.nodeset v(xtmh.s0p)=2.36195
.nodeset v(xtmh.s1n)=2.35704
.nodeset v(xtmh.s1p)=2.36859
.nodeset v(xtmh.s2n)=2.35706
.nodeset v(xtmh.s2p)=2.3686
.nodeset v(xtmh.s3n)=2.3385
.nodeset v(xtmh.s3p)=2.36196
.nodeset v(xtmh.xfixn.dt)=0
.nodeset v(xtmh.xfixp.dt)=0
.nodeset v(xtmh.xr0n.dt)=0
.nodeset v(xtmh.xr0p.dt)=0
.nodeset v(xtmh.xr1n.dt)=0
.nodeset v(xtmh.xr1p.dt)=0
.nodeset v(xtmh.xr2n.dt)=0
.nodeset v(xtmh.xr2p.dt)=0
.nodeset v(xtmh.xr3n.dt)=0
.nodeset v(xtmh.xr3p.dt)=0
.nodeset v(xtmh.xrg0.dt)=0
.nodeset v(xtmh.xrg1.dt)=0
.nodeset v(xtmh.xrg2.dt)=0
.nodeset v(xtmh.xrg3.dt)=0
.nodeset v(xtp1.g0)=2.3748
.nodeset v(xtp1.g1)=0
.nodeset v(xtp1.g2)=0
.nodeset v(xtp1.g3)=2.3748
.nodeset v(xtp1.s0n)=2.30191
.nodeset v(xtp1.s0p)=2.34884
.nodeset v(xtp1.s1n)=2.33895
.nodeset v(xtp1.s1p)=2.36213
.nodeset v(xtp1.s2n)=2.339
.nodeset v(xtp1.s2p)=2.36215
.nodeset v(xtp1.s3n)=2.30192
.nodeset v(xtp1.s3p)=2.34884
.nodeset v(xtp1.xfixn.dt)=0
.nodeset v(xtp1.xfixp.dt)=0
.nodeset v(xtp1.xr0n.dt)=0
.nodeset v(xtp1.xr0p.dt)=0
.nodeset v(xtp1.xr1n.dt)=0
.nodeset v(xtp1.xr1p.dt)=0
.nodeset v(xtp1.xr2n.dt)=0
.nodeset v(xtp1.xr2p.dt)=0
.nodeset v(xtp1.xr3n.dt)=0
.nodeset v(xtp1.xr3p.dt)=0
.nodeset v(xtp1.xrg0.dt)=0
.nodeset v(xtp1.xrg1.dt)=0
.nodeset v(xtp1.xrg2.dt)=0
.nodeset v(xtp1.xrg3.dt)=0
.nodeset v(xtph.g0)=2.3748
.nodeset v(xtph.g1)=0
.nodeset v(xtph.g2)=0
.nodeset v(xtph.g3)=2.3748
.nodeset v(xtph.s0n)=2.29594
.nodeset v(xtph.s0p)=2.15504
.nodeset v(xtph.s1n)=2.33598
.nodeset v(xtph.s1p)=2.26533
.nodeset v(xtph.s2n)=2.33604
.nodeset v(xtph.s2p)=2.26549
.nodeset v(xtph.s3n)=2.29594
.nodeset v(xtph.s3p)=2.15505
.nodeset v(xtph.xfixn.dt)=0
.nodeset v(xtph.xfixp.dt)=0
.nodeset v(xtph.xr0n.dt)=0
.nodeset v(xtph.xr0p.dt)=0
.nodeset v(xtph.xr1n.dt)=0
.nodeset v(xtph.xr1p.dt)=0
.nodeset v(xtph.xr2n.dt)=0
.nodeset v(xtph.xr2p.dt)=0
.nodeset v(xtph.xr3n.dt)=0
.nodeset v(xtph.xr3p.dt)=0
.nodeset v(xtph.xrg0.dt)=0
.nodeset v(xtph.xrg1.dt)=0
.nodeset v(xtph.xrg2.dt)=0
.nodeset v(xtph.xrg3.dt)=0
.nodeset v(yen_0)=1.84564
.nodeset v(yen_m1)=1.83837
.nodeset v(yen_mh)=1.83826
.nodeset v(yen_p1)=1.83753
.nodeset v(yen_ph)=1.84163
.nodeset v(yep_0)=2.03608
.nodeset v(yep_m1)=2.03042
.nodeset v(yep_mh)=2.03035
.nodeset v(yep_p1)=2.02918
.nodeset v(yep_ph)=2.03336
.nodeset v(yon_0)=2.03336
.nodeset v(yon_m1)=2.03143
.nodeset v(yon_mh)=2.0315
.nodeset v(yon_p1)=2.03142
.nodeset v(yon_ph)=2.02988
.nodeset v(yop_0)=1.84405
.nodeset v(yop_m1)=1.83888
.nodeset v(yop_mh)=1.83899
.nodeset v(yop_p1)=1.83888
.nodeset v(yop_ph)=1.83944
