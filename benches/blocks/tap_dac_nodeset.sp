* ==============================================================================
* tap_dac_nodeset.sp : tap_dac_tb operating point start values, cold corner
* ==============================================================================

* Generated, do not edit. Written by benches/blocks/tap_nodeset.py with
*   signoff sim benches/blocks/tap_nodeset.toml tap_dac_nodeset --corner cold
*   cp build/signoff/tap_nodeset.sim.tap_dac_nodeset/spec/tap_dac_nodeset/cold/tap_dac_nodeset.sp benches/blocks/
* Seeded from tap_dac_nodeset.sp. Delete the stored file first for a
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
.nodeset v(dh0_b)=3.59021e-12
.nodeset v(dh1)=2.37498
.nodeset v(dh1_b)=3.5902e-12
.nodeset v(dh2)=3.59022e-12
.nodeset v(dh2_b)=2.37498
.nodeset v(dh3)=3.59022e-12
.nodeset v(dh3_b)=2.37498
.nodeset v(dh4)=2.37498
.nodeset v(dh4_b)=3.59021e-12
.nodeset v(dh5)=2.37498
.nodeset v(dh5_b)=3.59021e-12
.nodeset v(dlev)=1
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
.nodeset v(g0)=0
.nodeset v(gm1)=0
.nodeset v(gmh)=0
.nodeset v(gp1)=0
.nodeset v(gph)=0
.nodeset v(iref)=0.50601
.nodeset v(ki_n)=1.30859
.nodeset v(ki_p)=1.10225
.nodeset v(kq_n)=1.30855
.nodeset v(kq_p)=1.10225
.nodeset v(neg0)=3.59022e-12
.nodeset v(negm1)=3.59022e-12
.nodeset v(negmh)=3.59023e-12
.nodeset v(negp1)=3.59022e-12
.nodeset v(negph)=3.59022e-12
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
.nodeset v(p0_n)=2.24322
.nodeset v(p0_p)=2.00812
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
.nodeset v(q0)=0.5
.nodeset v(qb0)=1.14
.nodeset v(qb1)=1.14
.nodeset v(qb2)=1.14
.nodeset v(qb3)=1.14
.nodeset v(qm1)=0.5
.nodeset v(qmh)=0.5
.nodeset v(qp1)=0.5
.nodeset v(qph)=0.5
.nodeset v(se_n)=2.075
.nodeset v(se_p)=2.375
.nodeset v(si_n)=2.275
.nodeset v(si_p)=2.075
.nodeset v(so_n)=2.375
.nodeset v(so_p)=2.075
.nodeset v(sq_n)=2.275
.nodeset v(sq_p)=2.075
.nodeset v(t0)=0.37197
.nodeset v(tm1)=0.370466
.nodeset v(tmh)=0.370434
.nodeset v(tp1)=0.370862
.nodeset v(tph)=0.371556
.nodeset v(vbn)=0.505971
.nodeset v(vdd)=1.14
.nodeset v(vss)=0
.nodeset v(xbias.xc1.1)=0.505971
.nodeset v(xbias.xc2.1)=0.505971
.nodeset v(xbias.xc3.1)=0.505971
.nodeset v(xbias.xc4.1)=0.505971
.nodeset v(xbias.xrf.dt)=0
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
.nodeset v(xbufi.xc1n.1)=2.2632
.nodeset v(xbufi.xc1p.1)=2.048
.nodeset v(xbufi.xqi1.s1)=9.0527e-10
.nodeset v(xbufi.xqi1.t)=0.00379572
.nodeset v(xbufi.xqi2.s1)=7.9615e-10
.nodeset v(xbufi.xqi2.t)=7.86045
.nodeset v(xbufi.xql1.s1)=1.12368e-09
.nodeset v(xbufi.xql1.t)=0.00186991
.nodeset v(xbufi.xql2.s1)=9.90299e-10
.nodeset v(xbufi.xql2.t)=8.44376
.nodeset v(xbufi.xqon.s1)=1.3898e-09
.nodeset v(xbufi.xqon.t)=13.2391
.nodeset v(xbufi.xqop.s1)=1.39023e-09
.nodeset v(xbufi.xqop.t)=15.5701
.nodeset v(xbufi.xr1n.dt)=0
.nodeset v(xbufi.xr1p.dt)=0
.nodeset v(xbufi.xr2n.dt)=0
.nodeset v(xbufi.xr2p.dt)=0
.nodeset v(xbufi.xrc.dt)=0
.nodeset v(xbufi.xrcm.dt)=0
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
.nodeset v(xbufq.xc1n.1)=2.2632
.nodeset v(xbufq.xc1p.1)=2.048
.nodeset v(xbufq.xqi1.s1)=9.0527e-10
.nodeset v(xbufq.xqi1.t)=0.00379572
.nodeset v(xbufq.xqi2.s1)=7.9615e-10
.nodeset v(xbufq.xqi2.t)=7.86045
.nodeset v(xbufq.xql1.s1)=1.12368e-09
.nodeset v(xbufq.xql1.t)=0.0018699
.nodeset v(xbufq.xql2.s1)=9.90298e-10
.nodeset v(xbufq.xql2.t)=8.44376
.nodeset v(xbufq.xqon.s1)=1.38978e-09
.nodeset v(xbufq.xqon.t)=13.2471
.nodeset v(xbufq.xqop.s1)=1.39023e-09
.nodeset v(xbufq.xqop.t)=15.5701
.nodeset v(xbufq.xr1n.dt)=0
.nodeset v(xbufq.xr1p.dt)=0
.nodeset v(xbufq.xr2n.dt)=0
.nodeset v(xbufq.xr2p.dt)=0
.nodeset v(xbufq.xrc.dt)=0
.nodeset v(xbufq.xrcm.dt)=0
.nodeset v(xc0.even)=1.23659
.nodeset v(xc0.ke)=0.231322
.nodeset v(xc0.ko)=0.128485
.nodeset v(xc0.odd)=1.10143
.nodeset v(xc0.xqce.s1)=1.60755e-09
.nodeset v(xc0.xqce.t)=0.00247266
.nodeset v(xc0.xqco.s1)=1.36173e-09
.nodeset v(xc0.xqco.t)=9.43513
.nodeset v(xc0.xqen.s1)=2.61055e-09
.nodeset v(xc0.xqen.t)=6.66394e-06
.nodeset v(xc0.xqep.s1)=2.91566e-09
.nodeset v(xc0.xqep.t)=0.0955354
.nodeset v(xc0.xqon.s1)=2.53995e-09
.nodeset v(xc0.xqon.t)=11.7757
.nodeset v(xc0.xqop.s1)=2.91614e-09
.nodeset v(xc0.xqop.t)=0.0072519
.nodeset v(xcm1.even)=1.0963
.nodeset v(xcm1.ke)=0.174297
.nodeset v(xcm1.ko)=0.285582
.nodeset v(xcm1.odd)=1.23591
.nodeset v(xcm1.xqce.s1)=4.16986e-10
.nodeset v(xcm1.xqce.t)=7.45564
.nodeset v(xcm1.xqco.s1)=4.94358e-10
.nodeset v(xcm1.xqco.t)=0.00211674
.nodeset v(xcm1.xqen.s1)=9.44775e-10
.nodeset v(xcm1.xqen.t)=0.00514976
.nodeset v(xcm1.xqep.s1)=9.1369e-10
.nodeset v(xcm1.xqep.t)=12.7875
.nodeset v(xcm1.xqon.s1)=9.44667e-10
.nodeset v(xcm1.xqon.t)=0.0629344
.nodeset v(xcm1.xqop.s1)=9.35401e-10
.nodeset v(xcm1.xqop.t)=4.7904e-06
.nodeset v(xcmh.even)=1.09623
.nodeset v(xcmh.ke)=0.174241
.nodeset v(xcmh.ko)=0.285638
.nodeset v(xcmh.odd)=1.23598
.nodeset v(xcmh.xqce.s1)=4.16957e-10
.nodeset v(xcmh.xqce.t)=7.45524
.nodeset v(xcmh.xqco.s1)=4.94386e-10
.nodeset v(xcmh.xqco.t)=0.00212075
.nodeset v(xcmh.xqen.s1)=9.44775e-10
.nodeset v(xcmh.xqen.t)=0.00514048
.nodeset v(xcmh.xqep.s1)=9.1369e-10
.nodeset v(xcmh.xqep.t)=12.7882
.nodeset v(xcmh.xqon.s1)=9.44667e-10
.nodeset v(xcmh.xqon.t)=0.0629376
.nodeset v(xcmh.xqop.s1)=9.35401e-10
.nodeset v(xcmh.xqop.t)=4.79919e-06
.nodeset v(xcp1.even)=1.09542
.nodeset v(xcp1.ke)=0.172285
.nodeset v(xcp1.ko)=0.281665
.nodeset v(xcp1.odd)=1.2334
.nodeset v(xcp1.xqce.s1)=5.20777e-10
.nodeset v(xcp1.xqce.t)=7.97729
.nodeset v(xcp1.xqco.s1)=6.16695e-10
.nodeset v(xcp1.xqco.t)=0.00221759
.nodeset v(xcp1.xqen.s1)=1.17441e-09
.nodeset v(xcp1.xqen.t)=0.00547468
.nodeset v(xcp1.xqep.s1)=1.12379e-09
.nodeset v(xcp1.xqep.t)=13.3213
.nodeset v(xcp1.xqon.s1)=1.17426e-09
.nodeset v(xcp1.xqon.t)=0.0754833
.nodeset v(xcp1.xqop.s1)=1.15096e-09
.nodeset v(xcp1.xqop.t)=5.6257e-06
.nodeset v(xcph.even)=1.23197
.nodeset v(xcph.ke)=0.245971
.nodeset v(xcph.ko)=0.142697
.nodeset v(xcph.odd)=1.09847
.nodeset v(xcph.xqce.s1)=1.10876e-09
.nodeset v(xcph.xqce.t)=0.00238657
.nodeset v(xcph.xqco.s1)=9.40096e-10
.nodeset v(xcph.xqco.t)=8.93346
.nodeset v(xcph.xqen.s1)=1.93955e-09
.nodeset v(xcph.xqen.t)=7.43213e-06
.nodeset v(xcph.xqep.s1)=2.06597e-09
.nodeset v(xcph.xqep.t)=0.101982
.nodeset v(xcph.xqon.s1)=1.89058e-09
.nodeset v(xcph.xqon.t)=13.0428
.nodeset v(xcph.xqop.s1)=2.06632e-09
.nodeset v(xcph.xqop.t)=0.0063834
.nodeset v(xd0.b0n)=2.3605e-09
.nodeset v(xd0.b1n)=2.3605e-09
.nodeset v(xd0.b2n)=2.3605e-09
.nodeset v(xd0.b3n)=2.36049e-09
.nodeset v(xd0.bias)=0.423536
.nodeset v(xd0.d0)=0.0900869
.nodeset v(xd0.d1)=0.0900869
.nodeset v(xd0.d2)=0.0900868
.nodeset v(xd0.d3)=0.0900867
.nodeset v(xd0.g0)=0.725862
.nodeset v(xd0.g1)=0.725862
.nodeset v(xd0.g2)=0.725862
.nodeset v(xd0.g3)=0.725862
.nodeset v(xd0.ndio)=0.092549
.nodeset v(xd0.pref)=0.519118
.nodeset v(xd0.vcas)=0.72587
.nodeset v(xd0.xcv.1)=0.72587
.nodeset v(xdm1.b0n)=2.3605e-09
.nodeset v(xdm1.b1n)=2.3605e-09
.nodeset v(xdm1.b2n)=2.3605e-09
.nodeset v(xdm1.b3n)=2.3605e-09
.nodeset v(xdm1.bias)=0.423536
.nodeset v(xdm1.d0)=0.0900137
.nodeset v(xdm1.d1)=0.0900137
.nodeset v(xdm1.d2)=0.0900137
.nodeset v(xdm1.d3)=0.0900137
.nodeset v(xdm1.g0)=0.725862
.nodeset v(xdm1.g1)=0.725862
.nodeset v(xdm1.g2)=0.725862
.nodeset v(xdm1.g3)=0.725862
.nodeset v(xdm1.ndio)=0.0925493
.nodeset v(xdm1.pref)=0.519118
.nodeset v(xdm1.vcas)=0.725871
.nodeset v(xdm1.xcv.1)=0.725871
.nodeset v(xdmh.b0n)=2.3605e-09
.nodeset v(xdmh.b1n)=2.3605e-09
.nodeset v(xdmh.b2n)=2.3605e-09
.nodeset v(xdmh.b3n)=2.3605e-09
.nodeset v(xdmh.bias)=0.423536
.nodeset v(xdmh.d0)=0.0900121
.nodeset v(xdmh.d1)=0.0900121
.nodeset v(xdmh.d2)=0.0900121
.nodeset v(xdmh.d3)=0.0900121
.nodeset v(xdmh.g0)=0.725862
.nodeset v(xdmh.g1)=0.725862
.nodeset v(xdmh.g2)=0.725862
.nodeset v(xdmh.g3)=0.725862
.nodeset v(xdmh.ndio)=0.0925493
.nodeset v(xdmh.pref)=0.519118
.nodeset v(xdmh.vcas)=0.725871
.nodeset v(xdmh.xcv.1)=0.725871
.nodeset v(xdp1.b0n)=2.3605e-09
.nodeset v(xdp1.b1n)=2.3605e-09
.nodeset v(xdp1.b2n)=2.3605e-09
.nodeset v(xdp1.b3n)=2.3605e-09
.nodeset v(xdp1.bias)=0.423536
.nodeset v(xdp1.d0)=0.090033
.nodeset v(xdp1.d1)=0.090033
.nodeset v(xdp1.d2)=0.090033
.nodeset v(xdp1.d3)=0.090033
.nodeset v(xdp1.g0)=0.725862
.nodeset v(xdp1.g1)=0.725862
.nodeset v(xdp1.g2)=0.725862
.nodeset v(xdp1.g3)=0.725862
.nodeset v(xdp1.ndio)=0.0925493
.nodeset v(xdp1.pref)=0.519118
.nodeset v(xdp1.vcas)=0.72587
.nodeset v(xdp1.xcv.1)=0.72587
.nodeset v(xdph.b0n)=2.3605e-09
.nodeset v(xdph.b1n)=2.3605e-09
.nodeset v(xdph.b2n)=2.3605e-09
.nodeset v(xdph.b3n)=2.3605e-09
.nodeset v(xdph.bias)=0.423536
.nodeset v(xdph.d0)=0.0900668
.nodeset v(xdph.d1)=0.0900668
.nodeset v(xdph.d2)=0.0900668
.nodeset v(xdph.d3)=0.0900667
.nodeset v(xdph.g0)=0.725862
.nodeset v(xdph.g1)=0.725862
.nodeset v(xdph.g2)=0.725862
.nodeset v(xdph.g3)=0.725862
.nodeset v(xdph.ndio)=0.0925491
.nodeset v(xdph.pref)=0.519118
.nodeset v(xdph.vcas)=0.72587
.nodeset v(xdph.xcv.1)=0.72587
.nodeset v(xle1.hld)=1.40823
.nodeset v(xle1.tail)=0.347676
.nodeset v(xle1.trk)=1.62023
.nodeset v(xle1.xqc1.s1)=8.10092e-10
.nodeset v(xle1.xqc1.t)=0.0102453
.nodeset v(xle1.xqc2.s1)=6.62532e-10
.nodeset v(xle1.xqc2.t)=17.8489
.nodeset v(xle1.xqd1.s1)=1.0382e-09
.nodeset v(xle1.xqd1.t)=0.00370074
.nodeset v(xle1.xqd2.s1)=1.187e-09
.nodeset v(xle1.xqd2.t)=2.45995e-09
.nodeset v(xle1.xqh1.s1)=9.96993e-10
.nodeset v(xle1.xqh1.t)=11.2363
.nodeset v(xle1.xqh2.s1)=1.187e-09
.nodeset v(xle1.xqh2.t)=0.000111114
.nodeset v(xle1.xrn.dt)=0
.nodeset v(xle1.xrp.dt)=0
.nodeset v(xle2.hld)=1.61975
.nodeset v(xle2.tail)=0.347707
.nodeset v(xle2.trk)=1.40823
.nodeset v(xle2.xqc1.s1)=6.62531e-10
.nodeset v(xle2.xqc1.t)=17.8486
.nodeset v(xle2.xqc2.s1)=8.09854e-10
.nodeset v(xle2.xqc2.t)=0.0102233
.nodeset v(xle2.xqd1.s1)=9.96989e-10
.nodeset v(xle2.xqd1.t)=11.2365
.nodeset v(xle2.xqd2.s1)=1.18725e-09
.nodeset v(xle2.xqd2.t)=0.000111186
.nodeset v(xle2.xqh1.s1)=1.0382e-09
.nodeset v(xle2.xqh1.t)=0.00369804
.nodeset v(xle2.xqh2.s1)=1.18725e-09
.nodeset v(xle2.xqh2.t)=2.70211e-09
.nodeset v(xle2.xrn.dt)=0
.nodeset v(xle2.xrp.dt)=0
.nodeset v(xle3.hld)=1.62015
.nodeset v(xle3.tail)=0.347682
.nodeset v(xle3.trk)=1.40871
.nodeset v(xle3.xqc1.s1)=6.62772e-10
.nodeset v(xle3.xqc1.t)=17.8569
.nodeset v(xle3.xqc2.s1)=8.10055e-10
.nodeset v(xle3.xqc2.t)=0.0102416
.nodeset v(xle3.xqd1.s1)=9.96968e-10
.nodeset v(xle3.xqd1.t)=11.2275
.nodeset v(xle3.xqd2.s1)=1.18746e-09
.nodeset v(xle3.xqd2.t)=0.000108547
.nodeset v(xle3.xqh1.s1)=1.03818e-09
.nodeset v(xle3.xqh1.t)=0.00369982
.nodeset v(xle3.xqh2.s1)=1.18746e-09
.nodeset v(xle3.xqh2.t)=2.64525e-09
.nodeset v(xle3.xrn.dt)=0
.nodeset v(xle3.xrp.dt)=0
.nodeset v(xle4.hld)=1.40869
.nodeset v(xle4.tail)=0.347713
.nodeset v(xle4.trk)=1.62018
.nodeset v(xle4.xqc1.s1)=8.1007e-10
.nodeset v(xle4.xqc1.t)=0.0102238
.nodeset v(xle4.xqc2.s1)=6.6276e-10
.nodeset v(xle4.xqc2.t)=17.8563
.nodeset v(xle4.xqd1.s1)=1.03819e-09
.nodeset v(xle4.xqd1.t)=0.00369335
.nodeset v(xle4.xqd2.s1)=1.18723e-09
.nodeset v(xle4.xqd2.t)=2.6391e-09
.nodeset v(xle4.xqh1.s1)=9.9698e-10
.nodeset v(xle4.xqh1.t)=11.2285
.nodeset v(xle4.xqh2.s1)=1.18723e-09
.nodeset v(xle4.xqh2.t)=0.000108506
.nodeset v(xle4.xrn.dt)=0
.nodeset v(xle4.xrp.dt)=0
.nodeset v(xle5.hld)=1.40872
.nodeset v(xle5.tail)=0.347682
.nodeset v(xle5.trk)=1.6197
.nodeset v(xle5.xqc1.s1)=8.0983e-10
.nodeset v(xle5.xqc1.t)=0.0102382
.nodeset v(xle5.xqc2.s1)=6.62773e-10
.nodeset v(xle5.xqc2.t)=17.857
.nodeset v(xle5.xqd1.s1)=1.0382e-09
.nodeset v(xle5.xqd1.t)=0.00370392
.nodeset v(xle5.xqd2.s1)=1.18725e-09
.nodeset v(xle5.xqd2.t)=2.70673e-09
.nodeset v(xle5.xqh1.s1)=9.96993e-10
.nodeset v(xle5.xqh1.t)=11.2282
.nodeset v(xle5.xqh2.s1)=1.18725e-09
.nodeset v(xle5.xqh2.t)=0.000108498
.nodeset v(xle5.xrn.dt)=0
.nodeset v(xle5.xrp.dt)=0
.nodeset v(xlo1.hld)=1.62022
.nodeset v(xlo1.tail)=0.347686
.nodeset v(xlo1.trk)=1.40899
.nodeset v(xlo1.xqc1.s1)=6.62911e-10
.nodeset v(xlo1.xqc1.t)=17.8616
.nodeset v(xlo1.xqc2.s1)=8.10088e-10
.nodeset v(xlo1.xqc2.t)=0.0102405
.nodeset v(xlo1.xqd1.s1)=1.18749e-09
.nodeset v(xlo1.xqd1.t)=9.97028e-05
.nodeset v(xlo1.xqd2.s1)=9.96992e-10
.nodeset v(xlo1.xqd2.t)=11.2236
.nodeset v(xlo1.xqh1.s1)=1.18749e-09
.nodeset v(xlo1.xqh1.t)=2.64289e-09
.nodeset v(xlo1.xqh2.s1)=1.0382e-09
.nodeset v(xlo1.xqh2.t)=0.00369911
.nodeset v(xlo1.xrn.dt)=0
.nodeset v(xlo1.xrp.dt)=0
.nodeset v(xlo2.hld)=1.40871
.nodeset v(xlo2.tail)=0.347713
.nodeset v(xlo2.trk)=1.62024
.nodeset v(xlo2.xqc1.s1)=8.10102e-10
.nodeset v(xlo2.xqc1.t)=0.0102241
.nodeset v(xlo2.xqc2.s1)=6.62771e-10
.nodeset v(xlo2.xqc2.t)=17.8567
.nodeset v(xlo2.xqd1.s1)=1.18725e-09
.nodeset v(xlo2.xqd1.t)=2.63697e-09
.nodeset v(xlo2.xqd2.s1)=1.0382e-09
.nodeset v(xlo2.xqd2.t)=0.00369293
.nodeset v(xlo2.xqh1.s1)=1.18725e-09
.nodeset v(xlo2.xqh1.t)=0.000108477
.nodeset v(xlo2.xqh2.s1)=9.96989e-10
.nodeset v(xlo2.xqh2.t)=11.2284
.nodeset v(xlo2.xrn.dt)=0
.nodeset v(xlo2.xrp.dt)=0
.nodeset v(xlo3.hld)=1.40817
.nodeset v(xlo3.tail)=0.347676
.nodeset v(xlo3.trk)=1.61972
.nodeset v(xlo3.xqc1.s1)=8.09839e-10
.nodeset v(xlo3.xqc1.t)=0.0102415
.nodeset v(xlo3.xqc2.s1)=6.62501e-10
.nodeset v(xlo3.xqc2.t)=17.8478
.nodeset v(xlo3.xqd1.s1)=1.18697e-09
.nodeset v(xlo3.xqd1.t)=2.70488e-09
.nodeset v(xlo3.xqd2.s1)=1.03818e-09
.nodeset v(xlo3.xqd2.t)=0.00370453
.nodeset v(xlo3.xqh1.s1)=1.18697e-09
.nodeset v(xlo3.xqh1.t)=0.000111194
.nodeset v(xlo3.xqh2.s1)=9.96968e-10
.nodeset v(xlo3.xqh2.t)=11.2365
.nodeset v(xlo3.xrn.dt)=0
.nodeset v(xlo3.xrp.dt)=0
.nodeset v(xlo4.hld)=1.61972
.nodeset v(xlo4.tail)=0.347706
.nodeset v(xlo4.trk)=1.40817
.nodeset v(xlo4.xqc1.s1)=6.62499e-10
.nodeset v(xlo4.xqc1.t)=17.8476
.nodeset v(xlo4.xqc2.s1)=8.09842e-10
.nodeset v(xlo4.xqc2.t)=0.0102233
.nodeset v(xlo4.xqd1.s1)=1.18723e-09
.nodeset v(xlo4.xqd1.t)=0.000111267
.nodeset v(xlo4.xqd2.s1)=9.9698e-10
.nodeset v(xlo4.xqd2.t)=11.2372
.nodeset v(xlo4.xqh1.s1)=1.18723e-09
.nodeset v(xlo4.xqh1.t)=2.70285e-09
.nodeset v(xlo4.xqh2.s1)=1.03819e-09
.nodeset v(xlo4.xqh2.t)=0.00369815
.nodeset v(xlo4.xrn.dt)=0
.nodeset v(xlo4.xrp.dt)=0
.nodeset v(xlo5.hld)=1.62021
.nodeset v(xlo5.tail)=0.347682
.nodeset v(xlo5.trk)=1.40869
.nodeset v(xlo5.xqc1.s1)=6.62761e-10
.nodeset v(xlo5.xqc1.t)=17.8566
.nodeset v(xlo5.xqc2.s1)=8.10087e-10
.nodeset v(xlo5.xqc2.t)=0.0102422
.nodeset v(xlo5.xqd1.s1)=1.18749e-09
.nodeset v(xlo5.xqd1.t)=0.000108552
.nodeset v(xlo5.xqd2.s1)=9.96993e-10
.nodeset v(xlo5.xqd2.t)=11.2286
.nodeset v(xlo5.xqh1.s1)=1.18749e-09
.nodeset v(xlo5.xqh1.t)=2.64341e-09
.nodeset v(xlo5.xqh2.s1)=1.0382e-09
.nodeset v(xlo5.xqh2.t)=0.00369976
.nodeset v(xlo5.xrn.dt)=0
.nodeset v(xlo5.xrp.dt)=0
.nodeset v(xlu0.in_b)=1.38166e-09
.nodeset v(xlu0.node)=2.37485
.nodeset v(xlu0.node_b)=2.67664e-12
.nodeset v(xlu1.in_b)=1.38166e-09
.nodeset v(xlu1.node)=2.37485
.nodeset v(xlu1.node_b)=2.67664e-12
.nodeset v(xlu2.in_b)=1.13999
.nodeset v(xlu2.node)=2.67651e-12
.nodeset v(xlu2.node_b)=2.37485
.nodeset v(xlu3.in_b)=1.13999
.nodeset v(xlu3.node)=2.67652e-12
.nodeset v(xlu3.node_b)=2.37485
.nodeset v(xlu4.in_b)=1.38166e-09
.nodeset v(xlu4.node)=2.37485
.nodeset v(xlu4.node_b)=2.67664e-12
.nodeset v(xlu5.in_b)=1.38166e-09
.nodeset v(xlu5.node)=2.37485
.nodeset v(xlu5.node_b)=2.67664e-12
.nodeset v(xpe0.a_n)=1.17478
.nodeset v(xpe0.a_p)=1.46319
.nodeset v(xpe0.c_n)=1.26557
.nodeset v(xpe0.c_p)=1.37288
.nodeset v(xpe0.cb)=2.18403
.nodeset v(xpe0.mid)=0.517682
.nodeset v(xpe0.tail_s)=0.545584
.nodeset v(xpe0.tail_x)=0.652033
.nodeset v(xpe0.top)=2.04158
.nodeset v(xpe0.xqcn.s1)=1.63141e-09
.nodeset v(xpe0.xqcn.t)=4.8405
.nodeset v(xpe0.xqcp.s1)=1.83388e-09
.nodeset v(xpe0.xqcp.t)=0.094632
.nodeset v(xpe0.xqfn.s1)=9.39852e-10
.nodeset v(xpe0.xqfn.t)=5.81423
.nodeset v(xpe0.xqfp.s1)=9.37247e-10
.nodeset v(xpe0.xqfp.t)=5.55445
.nodeset v(xpe0.xqs1.s1)=1.10631e-09
.nodeset v(xpe0.xqs1.t)=5.98011
.nodeset v(xpe0.xqs2.s1)=1.23559e-09
.nodeset v(xpe0.xqs2.t)=1.55847e-05
.nodeset v(xpe0.xqx1.s1)=1.23503e-09
.nodeset v(xpe0.xqx1.t)=0.102607
.nodeset v(xpe0.xqx2.s1)=1.13902e-09
.nodeset v(xpe0.xqx2.t)=6.18295e-08
.nodeset v(xpe0.xrbs.dt)=0
.nodeset v(xpe0.xrbx.dt)=0
.nodeset v(xpe0.xrcm1.dt)=0
.nodeset v(xpe0.xrcm2.dt)=0
.nodeset v(xpe0.xrfn.dt)=0
.nodeset v(xpe0.xrfp.dt)=0
.nodeset v(xpe0.xrln.dt)=0
.nodeset v(xpe0.xrlp.dt)=0
.nodeset v(xpem1.a_n)=1.22288
.nodeset v(xpem1.a_p)=1.5149
.nodeset v(xpem1.c_n)=1.25987
.nodeset v(xpem1.c_p)=1.36686
.nodeset v(xpem1.cb)=2.17998
.nodeset v(xpem1.mid)=0.565153
.nodeset v(xpem1.tail_s)=0.595213
.nodeset v(xpem1.tail_x)=0.70177
.nodeset v(xpem1.top)=2.03449
.nodeset v(xpem1.xqcn.s1)=7.20553e-10
.nodeset v(xpem1.xqcn.t)=4.10205
.nodeset v(xpem1.xqcp.s1)=8.11903e-10
.nodeset v(xpem1.xqcp.t)=0.0866811
.nodeset v(xpem1.xqfn.s1)=9.48213e-10
.nodeset v(xpem1.xqfn.t)=0.987505
.nodeset v(xpem1.xqfp.s1)=9.47766e-10
.nodeset v(xpem1.xqfp.t)=0.921696
.nodeset v(xpem1.xqs1.s1)=4.89109e-10
.nodeset v(xpem1.xqs1.t)=4.71755
.nodeset v(xpem1.xqs2.s1)=5.46744e-10
.nodeset v(xpem1.xqs2.t)=1.12707e-05
.nodeset v(xpem1.xqx1.s1)=5.46472e-10
.nodeset v(xpem1.xqx1.t)=0.0868964
.nodeset v(xpem1.xqx2.s1)=5.03947e-10
.nodeset v(xpem1.xqx2.t)=4.34317e-08
.nodeset v(xpem1.xrbs.dt)=0
.nodeset v(xpem1.xrbx.dt)=0
.nodeset v(xpem1.xrcm1.dt)=0
.nodeset v(xpem1.xrcm2.dt)=0
.nodeset v(xpem1.xrfn.dt)=0
.nodeset v(xpem1.xrfp.dt)=0
.nodeset v(xpem1.xrln.dt)=0
.nodeset v(xpem1.xrlp.dt)=0
.nodeset v(xpemh.a_n)=1.22288
.nodeset v(xpemh.a_p)=1.51538
.nodeset v(xpemh.c_n)=1.25982
.nodeset v(xpemh.c_p)=1.36681
.nodeset v(xpemh.cb)=2.17994
.nodeset v(xpemh.mid)=0.5656
.nodeset v(xpemh.tail_s)=0.595681
.nodeset v(xpemh.tail_x)=0.702237
.nodeset v(xpemh.top)=2.03442
.nodeset v(xpemh.xqcn.s1)=7.20507e-10
.nodeset v(xpemh.xqcn.t)=4.10245
.nodeset v(xpemh.xqcp.s1)=8.11874e-10
.nodeset v(xpemh.xqcp.t)=0.0867361
.nodeset v(xpemh.xqfn.s1)=9.48213e-10
.nodeset v(xpemh.xqfn.t)=0.987505
.nodeset v(xpemh.xqfp.s1)=9.47766e-10
.nodeset v(xpemh.xqfp.t)=0.921473
.nodeset v(xpemh.xqs1.s1)=4.89087e-10
.nodeset v(xpemh.xqs1.t)=4.71482
.nodeset v(xpemh.xqs2.s1)=5.46722e-10
.nodeset v(xpemh.xqs2.t)=1.10023e-05
.nodeset v(xpemh.xqx1.s1)=5.4645e-10
.nodeset v(xpemh.xqx1.t)=0.0868863
.nodeset v(xpemh.xqx2.s1)=5.03927e-10
.nodeset v(xpemh.xqx2.t)=4.23947e-08
.nodeset v(xpemh.xrbs.dt)=0
.nodeset v(xpemh.xrbx.dt)=0
.nodeset v(xpemh.xrcm1.dt)=0
.nodeset v(xpemh.xrcm2.dt)=0
.nodeset v(xpemh.xrfn.dt)=0
.nodeset v(xpemh.xrfp.dt)=0
.nodeset v(xpemh.xrln.dt)=0
.nodeset v(xpemh.xrlp.dt)=0
.nodeset v(xpep1.a_n)=1.22288
.nodeset v(xpep1.a_p)=1.51538
.nodeset v(xpep1.c_n)=1.2594
.nodeset v(xpep1.c_p)=1.36638
.nodeset v(xpep1.cb)=2.17952
.nodeset v(xpep1.mid)=0.565598
.nodeset v(xpep1.tail_s)=0.59568
.nodeset v(xpep1.tail_x)=0.702238
.nodeset v(xpep1.top)=2.03368
.nodeset v(xpep1.xqcn.s1)=7.20212e-10
.nodeset v(xpep1.xqcn.t)=4.1002
.nodeset v(xpep1.xqcp.s1)=8.11405e-10
.nodeset v(xpep1.xqcp.t)=0.0866383
.nodeset v(xpep1.xqfn.s1)=9.48213e-10
.nodeset v(xpep1.xqfn.t)=0.987505
.nodeset v(xpep1.xqfp.s1)=9.47766e-10
.nodeset v(xpep1.xqfp.t)=0.921472
.nodeset v(xpep1.xqs1.s1)=4.88917e-10
.nodeset v(xpep1.xqs1.t)=4.71184
.nodeset v(xpep1.xqs2.s1)=5.46553e-10
.nodeset v(xpep1.xqs2.t)=1.10011e-05
.nodeset v(xpep1.xqx1.s1)=5.46281e-10
.nodeset v(xpep1.xqx1.t)=0.0868311
.nodeset v(xpep1.xqx2.s1)=5.03758e-10
.nodeset v(xpep1.xqx2.t)=4.23761e-08
.nodeset v(xpep1.xrbs.dt)=0
.nodeset v(xpep1.xrbx.dt)=0
.nodeset v(xpep1.xrcm1.dt)=0
.nodeset v(xpep1.xrcm2.dt)=0
.nodeset v(xpep1.xrfn.dt)=0
.nodeset v(xpep1.xrfp.dt)=0
.nodeset v(xpep1.xrln.dt)=0
.nodeset v(xpep1.xrlp.dt)=0
.nodeset v(xpeph.a_n)=1.19608
.nodeset v(xpeph.a_p)=1.48668
.nodeset v(xpeph.c_n)=1.26299
.nodeset v(xpeph.c_p)=1.37022
.nodeset v(xpeph.cb)=2.18217
.nodeset v(xpeph.mid)=0.539304
.nodeset v(xpeph.tail_s)=0.568155
.nodeset v(xpeph.tail_x)=0.674721
.nodeset v(xpeph.top)=2.03833
.nodeset v(xpeph.xqcn.s1)=1.08438e-09
.nodeset v(xpeph.xqcn.t)=4.54288
.nodeset v(xpeph.xqcp.s1)=1.22055e-09
.nodeset v(xpeph.xqcp.t)=0.0916494
.nodeset v(xpeph.xqfn.s1)=9.44828e-10
.nodeset v(xpeph.xqfn.t)=2.91887
.nodeset v(xpeph.xqfp.s1)=9.43514e-10
.nodeset v(xpeph.xqfp.t)=2.75968
.nodeset v(xpeph.xqs1.s1)=7.35785e-10
.nodeset v(xpeph.xqs1.t)=5.43932
.nodeset v(xpeph.xqs2.s1)=8.22133e-10
.nodeset v(xpeph.xqs2.t)=1.32433e-05
.nodeset v(xpeph.xqx1.s1)=8.21747e-10
.nodeset v(xpeph.xqx1.t)=0.0959719
.nodeset v(xpeph.xqx2.s1)=7.57795e-10
.nodeset v(xpeph.xqx2.t)=5.16884e-08
.nodeset v(xpeph.xrbs.dt)=0
.nodeset v(xpeph.xrbx.dt)=0
.nodeset v(xpeph.xrcm1.dt)=0
.nodeset v(xpeph.xrcm2.dt)=0
.nodeset v(xpeph.xrfn.dt)=0
.nodeset v(xpeph.xrfp.dt)=0
.nodeset v(xpeph.xrln.dt)=0
.nodeset v(xpeph.xrlp.dt)=0
.nodeset v(xpo0.a_n)=1.46224
.nodeset v(xpo0.a_p)=1.17478
.nodeset v(xpo0.c_n)=1.3723
.nodeset v(xpo0.c_p)=1.26498
.nodeset v(xpo0.cb)=2.18342
.nodeset v(xpo0.mid)=0.516795
.nodeset v(xpo0.tail_s)=0.544658
.nodeset v(xpo0.tail_x)=0.651117
.nodeset v(xpo0.top)=2.04051
.nodeset v(xpo0.xqcn.s1)=1.83229e-09
.nodeset v(xpo0.xqcn.t)=0.0943313
.nodeset v(xpo0.xqcp.s1)=1.63054e-09
.nodeset v(xpo0.xqcp.t)=4.83524
.nodeset v(xpo0.xqfn.s1)=9.37255e-10
.nodeset v(xpo0.xqfn.t)=5.55662
.nodeset v(xpo0.xqfp.s1)=9.39852e-10
.nodeset v(xpo0.xqfp.t)=5.81423
.nodeset v(xpo0.xqs1.s1)=1.23507e-09
.nodeset v(xpo0.xqs1.t)=1.63189e-05
.nodeset v(xpo0.xqs2.s1)=1.10579e-09
.nodeset v(xpo0.xqs2.t)=5.98042
.nodeset v(xpo0.xqx1.s1)=1.13848e-09
.nodeset v(xpo0.xqx1.t)=6.47075e-08
.nodeset v(xpo0.xqx2.s1)=1.23451e-09
.nodeset v(xpo0.xqx2.t)=0.10251
.nodeset v(xpo0.xrbs.dt)=0
.nodeset v(xpo0.xrbx.dt)=0
.nodeset v(xpo0.xrcm1.dt)=0
.nodeset v(xpo0.xrcm2.dt)=0
.nodeset v(xpo0.xrfn.dt)=0
.nodeset v(xpo0.xrfp.dt)=0
.nodeset v(xpo0.xrln.dt)=0
.nodeset v(xpo0.xrlp.dt)=0
.nodeset v(xpom1.a_n)=1.51586
.nodeset v(xpom1.a_p)=1.22288
.nodeset v(xpom1.c_n)=1.36717
.nodeset v(xpom1.c_p)=1.26019
.nodeset v(xpom1.cb)=2.18032
.nodeset v(xpom1.mid)=0.566049
.nodeset v(xpom1.tail_s)=0.596152
.nodeset v(xpom1.tail_x)=0.702704
.nodeset v(xpom1.top)=2.03507
.nodeset v(xpom1.xqcn.s1)=8.12305e-10
.nodeset v(xpom1.xqcn.t)=0.0868872
.nodeset v(xpom1.xqcp.s1)=7.2075e-10
.nodeset v(xpom1.xqcp.t)=4.10502
.nodeset v(xpom1.xqfn.s1)=9.47765e-10
.nodeset v(xpom1.xqfn.t)=0.921249
.nodeset v(xpom1.xqfp.s1)=9.48213e-10
.nodeset v(xpom1.xqfp.t)=0.987505
.nodeset v(xpom1.xqs1.s1)=5.46866e-10
.nodeset v(xpom1.xqs1.t)=1.07519e-05
.nodeset v(xpom1.xqs2.s1)=4.8923e-10
.nodeset v(xpom1.xqs2.t)=4.71502
.nodeset v(xpom1.xqx1.s1)=5.04074e-10
.nodeset v(xpom1.xqx1.t)=4.14398e-08
.nodeset v(xpom1.xqx2.s1)=5.46594e-10
.nodeset v(xpom1.xqx2.t)=0.0869302
.nodeset v(xpom1.xrbs.dt)=0
.nodeset v(xpom1.xrbx.dt)=0
.nodeset v(xpom1.xrcm1.dt)=0
.nodeset v(xpom1.xrcm2.dt)=0
.nodeset v(xpom1.xrfn.dt)=0
.nodeset v(xpom1.xrfp.dt)=0
.nodeset v(xpom1.xrln.dt)=0
.nodeset v(xpom1.xrlp.dt)=0
.nodeset v(xpomh.a_n)=1.51538
.nodeset v(xpomh.a_p)=1.22288
.nodeset v(xpomh.c_n)=1.36722
.nodeset v(xpomh.c_p)=1.26024
.nodeset v(xpomh.cb)=2.18036
.nodeset v(xpomh.mid)=0.565602
.nodeset v(xpomh.tail_s)=0.595683
.nodeset v(xpomh.tail_x)=0.702237
.nodeset v(xpomh.top)=2.03514
.nodeset v(xpomh.xqcn.s1)=8.12334e-10
.nodeset v(xpomh.xqcn.t)=0.0868321
.nodeset v(xpomh.xqcp.s1)=7.20796e-10
.nodeset v(xpomh.xqcp.t)=4.10462
.nodeset v(xpomh.xqfn.s1)=9.47766e-10
.nodeset v(xpomh.xqfn.t)=0.921473
.nodeset v(xpomh.xqfp.s1)=9.48213e-10
.nodeset v(xpomh.xqfp.t)=0.987505
.nodeset v(xpomh.xqs1.s1)=5.46888e-10
.nodeset v(xpomh.xqs1.t)=1.10064e-05
.nodeset v(xpomh.xqs2.s1)=4.89253e-10
.nodeset v(xpomh.xqs2.t)=4.71776
.nodeset v(xpomh.xqx1.s1)=5.04094e-10
.nodeset v(xpomh.xqx1.t)=4.24237e-08
.nodeset v(xpomh.xqx2.s1)=5.46616e-10
.nodeset v(xpomh.xqx2.t)=0.0869404
.nodeset v(xpomh.xrbs.dt)=0
.nodeset v(xpomh.xrbx.dt)=0
.nodeset v(xpomh.xrcm1.dt)=0
.nodeset v(xpomh.xrcm2.dt)=0
.nodeset v(xpomh.xrfn.dt)=0
.nodeset v(xpomh.xrfp.dt)=0
.nodeset v(xpomh.xrln.dt)=0
.nodeset v(xpomh.xrlp.dt)=0
.nodeset v(xpop1.a_n)=1.51586
.nodeset v(xpop1.a_p)=1.22288
.nodeset v(xpop1.c_n)=1.36716
.nodeset v(xpop1.c_p)=1.26018
.nodeset v(xpop1.cb)=2.18031
.nodeset v(xpop1.mid)=0.56605
.nodeset v(xpop1.tail_s)=0.596153
.nodeset v(xpop1.tail_x)=0.702704
.nodeset v(xpop1.top)=2.03507
.nodeset v(xpop1.xqcn.s1)=8.12302e-10
.nodeset v(xpop1.xqcn.t)=0.0868867
.nodeset v(xpop1.xqcp.s1)=7.20748e-10
.nodeset v(xpop1.xqcp.t)=4.105
.nodeset v(xpop1.xqfn.s1)=9.47765e-10
.nodeset v(xpop1.xqfn.t)=0.921249
.nodeset v(xpop1.xqfp.s1)=9.48213e-10
.nodeset v(xpop1.xqfp.t)=0.987505
.nodeset v(xpop1.xqs1.s1)=5.46865e-10
.nodeset v(xpop1.xqs1.t)=1.07523e-05
.nodeset v(xpop1.xqs2.s1)=4.89229e-10
.nodeset v(xpop1.xqs2.t)=4.715
.nodeset v(xpop1.xqx1.s1)=5.04073e-10
.nodeset v(xpop1.xqx1.t)=4.14409e-08
.nodeset v(xpop1.xqx2.s1)=5.46593e-10
.nodeset v(xpop1.xqx2.t)=0.0869299
.nodeset v(xpop1.xrbs.dt)=0
.nodeset v(xpop1.xrbx.dt)=0
.nodeset v(xpop1.xrcm1.dt)=0
.nodeset v(xpop1.xrcm2.dt)=0
.nodeset v(xpop1.xrfn.dt)=0
.nodeset v(xpop1.xrfp.dt)=0
.nodeset v(xpop1.xrln.dt)=0
.nodeset v(xpop1.xrlp.dt)=0
.nodeset v(xpoph.a_n)=1.48668
.nodeset v(xpoph.a_p)=1.19609
.nodeset v(xpoph.c_n)=1.36939
.nodeset v(xpoph.c_p)=1.26215
.nodeset v(xpoph.cb)=2.18134
.nodeset v(xpoph.mid)=0.539299
.nodeset v(xpoph.tail_s)=0.56815
.nodeset v(xpoph.tail_x)=0.67472
.nodeset v(xpoph.top)=2.03687
.nodeset v(xpoph.xqcn.s1)=1.21916e-09
.nodeset v(xpoph.xqcn.t)=0.0914449
.nodeset v(xpoph.xqcp.s1)=1.0835e-09
.nodeset v(xpoph.xqcp.t)=4.538
.nodeset v(xpoph.xqfn.s1)=9.43514e-10
.nodeset v(xpoph.xqfn.t)=2.75968
.nodeset v(xpoph.xqfp.s1)=9.44828e-10
.nodeset v(xpoph.xqfp.t)=2.91887
.nodeset v(xpoph.xqs1.s1)=8.2163e-10
.nodeset v(xpoph.xqs1.t)=1.32333e-05
.nodeset v(xpoph.xqs2.s1)=7.3528e-10
.nodeset v(xpoph.xqs2.t)=5.43279
.nodeset v(xpoph.xqx1.s1)=7.57291e-10
.nodeset v(xpoph.xqx1.t)=5.16171e-08
.nodeset v(xpoph.xqx2.s1)=8.21244e-10
.nodeset v(xpoph.xqx2.t)=0.0958565
.nodeset v(xpoph.xrbs.dt)=0
.nodeset v(xpoph.xrbx.dt)=0
.nodeset v(xpoph.xrcm1.dt)=0
.nodeset v(xpoph.xrcm2.dt)=0
.nodeset v(xpoph.xrfn.dt)=0
.nodeset v(xpoph.xrfp.dt)=0
.nodeset v(xpoph.xrln.dt)=0
.nodeset v(xpoph.xrlp.dt)=0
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
.nodeset v(xq0.xcv.1)=0.72587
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
.nodeset v(xqm1.xcv.1)=0.725871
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
.nodeset v(xqmh.xcv.1)=0.725871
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
.nodeset v(xqp1.xcv.1)=0.72587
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
.nodeset v(xqph.xcv.1)=0.72587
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
.nodeset v(xt0.s0n)=2.24321
.nodeset v(xt0.s0p)=2.00811
.nodeset v(xt0.s1n)=2.30973
.nodeset v(xt0.s1p)=2.18967
.nodeset v(xt0.s2n)=2.30982
.nodeset v(xt0.s2p)=2.18994
.nodeset v(xt0.s3n)=2.24322
.nodeset v(xt0.s3p)=2.00812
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
.nodeset v(xtm1.s0p)=2.36196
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
.nodeset v(xtmh.s0p)=2.36196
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
.nodeset v(xtp1.s0n)=2.30192
.nodeset v(xtp1.s0p)=2.34884
.nodeset v(xtp1.s1n)=2.33895
.nodeset v(xtp1.s1p)=2.36214
.nodeset v(xtp1.s2n)=2.339
.nodeset v(xtp1.s2p)=2.36215
.nodeset v(xtp1.s3n)=2.30192
.nodeset v(xtp1.s3p)=2.34885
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
.nodeset v(xtph.s0p)=2.15505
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
.nodeset v(yen_0)=1.8489
.nodeset v(yen_m1)=1.8384
.nodeset v(yen_mh)=1.83829
.nodeset v(yen_p1)=1.83756
.nodeset v(yen_ph)=1.84389
.nodeset v(yep_0)=2.03827
.nodeset v(yep_m1)=2.03044
.nodeset v(yep_mh)=2.03037
.nodeset v(yep_p1)=2.02919
.nodeset v(yep_ph)=2.0349
.nodeset v(yon_0)=2.0365
.nodeset v(yon_m1)=2.03144
.nodeset v(yon_mh)=2.03152
.nodeset v(yon_p1)=2.03144
.nodeset v(yon_ph)=2.03257
.nodeset v(yop_0)=1.84792
.nodeset v(yop_m1)=1.83891
.nodeset v(yop_mh)=1.83902
.nodeset v(yop_p1)=1.8389
.nodeset v(yop_ph)=1.84242
