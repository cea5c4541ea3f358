* ==============================================================================
* tap_array_nodeset.sp : tap_array_tb operating point start values, cold corner
* ==============================================================================

* Generated, do not edit. Written by benches/blocks/tap_nodeset.py with
*   signoff sim benches/blocks/tap_nodeset.toml tap_array_nodeset --corner cold
*   cp build/signoff/tap_nodeset.sim.tap_array_nodeset/spec/tap_array_nodeset/cold/tap_array_nodeset*.sp benches/blocks/
* State: codes 15, positive signs, trim code 9, data at time zero.
* Seeded from tap_pad_nodeset.sp. Delete the stored file first for a
* start from the next seed.
.nodeset v(cki_n)=2.27493
.nodeset v(cki_p)=2.075
.nodeset v(ckq_n)=2.27493
.nodeset v(ckq_p)=2.075
.nodeset v(dh0)=2.37498
.nodeset v(dh0_b)=3.59012e-12
.nodeset v(dh1)=3.59022e-12
.nodeset v(dh1_b)=2.37498
.nodeset v(dh2)=3.59022e-12
.nodeset v(dh2_b)=2.37498
.nodeset v(dh3)=3.59019e-12
.nodeset v(dh3_b)=2.37498
.nodeset v(dh4)=3.59026e-12
.nodeset v(dh4_b)=2.37498
.nodeset v(dh5)=2.37498
.nodeset v(dh5_b)=3.59013e-12
.nodeset v(xdut.xedge.e0_n)=2.22609
.nodeset v(xdut.xedge.e0_p)=2.2254
.nodeset v(e_n)=2.075
.nodeset v(e_p)=2.375
.nodeset v(xdut.em1_n)=2.22568
.nodeset v(xdut.em1_p)=2.22546
.nodeset v(xdut.em2_n)=2.2254
.nodeset v(xdut.em2_p)=2.22533
.nodeset v(xdut.ep1_n)=2.07649
.nodeset v(xdut.ep1_p)=2.37441
.nodeset v(xdut.ep2_n)=2.07643
.nodeset v(xdut.ep2_p)=2.37449
.nodeset v(iref)=0.506012
.nodeset v(ki_n)=1.30859
.nodeset v(ki_p)=1.10212
.nodeset v(kq_n)=1.30856
.nodeset v(kq_p)=1.10212
.nodeset v(neg0)=3.59016e-12
.nodeset v(negm1)=3.59025e-12
.nodeset v(negmh)=3.59017e-12
.nodeset v(negp1)=3.59017e-12
.nodeset v(negph)=3.59027e-12
.nodeset v(xdut.xedge.o0_n)=2.22533
.nodeset v(xdut.xedge.o0_p)=2.22533
.nodeset v(o_n)=2.37477
.nodeset v(o_p)=2.075
.nodeset v(xdut.om1_n)=2.22553
.nodeset v(xdut.om1_p)=2.2256
.nodeset v(xdut.om2_n)=2.37498
.nodeset v(xdut.om2_p)=2.07643
.nodeset v(xdut.op1_n)=2.22556
.nodeset v(xdut.op1_p)=2.22556
.nodeset v(xdut.op2_n)=2.22577
.nodeset v(xdut.op2_p)=2.22577
.nodeset v(pad_n)=1.85245
.nodeset v(pad_p)=1.89895
.nodeset v(pos0)=2.37498
.nodeset v(posm1)=2.37498
.nodeset v(posmh)=2.37498
.nodeset v(posp1)=2.37498
.nodeset v(posph)=2.37498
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
.nodeset v(xbufi.tn)=0.438624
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
.nodeset v(xdut.tail_0)=0.371072
.nodeset v(xdut.tail_m1)=0.369994
.nodeset v(xdut.tail_mh)=0.369962
.nodeset v(xdut.tail_p1)=0.370403
.nodeset v(xdut.tail_ph)=0.370686
.nodeset v(xdut.xedge.even)=1.14822
.nodeset v(xdut.xedge.ke)=0.162951
.nodeset v(xdut.xedge.ko)=0.0732157
.nodeset v(xdut.xedge.odd)=1.01051
.nodeset v(xdut.xc_m1.even)=1.0363
.nodeset v(xdut.xc_m1.ke)=0.127954
.nodeset v(xdut.xc_m1.ko)=0.284985
.nodeset v(xdut.xc_m1.odd)=1.23517
.nodeset v(xdut.xc_mh.even)=1.03626
.nodeset v(xdut.xc_mh.ke)=0.127924
.nodeset v(xdut.xc_mh.ko)=0.226244
.nodeset v(xdut.xc_mh.odd)=1.16183
.nodeset v(xdut.xc_p1.even)=1.04101
.nodeset v(xdut.xc_p1.ke)=0.130595
.nodeset v(xdut.xc_p1.ko)=0.211502
.nodeset v(xdut.xc_p1.odd)=1.14528
.nodeset v(xdut.xc_ph.even)=1.21552
.nodeset v(xdut.xc_ph.ke)=0.232994
.nodeset v(xdut.xc_ph.ko)=0.0823294
.nodeset v(xdut.xc_ph.odd)=1.00579
.nodeset v(xdut.xd_0.b0n)=2.36055e-09
.nodeset v(xdut.xd_0.b1n)=2.36055e-09
.nodeset v(xdut.xd_0.b2n)=2.36055e-09
.nodeset v(xdut.xd_0.b3n)=2.36055e-09
.nodeset v(xdut.xd_0.bias)=0.423538
.nodeset v(xdut.xd_0.d0)=0.090049
.nodeset v(xdut.xd_0.d1)=0.090049
.nodeset v(xdut.xd_0.d2)=0.090049
.nodeset v(xdut.xd_0.d3)=0.0900489
.nodeset v(xdut.xd_0.g0)=0.725873
.nodeset v(xdut.xd_0.g1)=0.725873
.nodeset v(xdut.xd_0.g2)=0.725872
.nodeset v(xdut.xd_0.g3)=0.725872
.nodeset v(xdut.xd_0.ndio)=0.0925552
.nodeset v(xdut.xd_0.pref)=0.519112
.nodeset v(xdut.xd_0.vcas)=0.725881
.nodeset v(xdut.xd_m1.b0n)=2.36055e-09
.nodeset v(xdut.xd_m1.b1n)=2.36055e-09
.nodeset v(xdut.xd_m1.b2n)=2.36055e-09
.nodeset v(xdut.xd_m1.b3n)=2.36055e-09
.nodeset v(xdut.xd_m1.bias)=0.423538
.nodeset v(xdut.xd_m1.d0)=0.0899966
.nodeset v(xdut.xd_m1.d1)=0.0899967
.nodeset v(xdut.xd_m1.d2)=0.0899967
.nodeset v(xdut.xd_m1.d3)=0.0899967
.nodeset v(xdut.xd_m1.g0)=0.725873
.nodeset v(xdut.xd_m1.g1)=0.725873
.nodeset v(xdut.xd_m1.g2)=0.725873
.nodeset v(xdut.xd_m1.g3)=0.725873
.nodeset v(xdut.xd_m1.ndio)=0.0925555
.nodeset v(xdut.xd_m1.pref)=0.519112
.nodeset v(xdut.xd_m1.vcas)=0.725881
.nodeset v(xdut.xd_mh.b0n)=2.36055e-09
.nodeset v(xdut.xd_mh.b1n)=2.36055e-09
.nodeset v(xdut.xd_mh.b2n)=2.36055e-09
.nodeset v(xdut.xd_mh.b3n)=2.36055e-09
.nodeset v(xdut.xd_mh.bias)=0.423538
.nodeset v(xdut.xd_mh.d0)=0.089995
.nodeset v(xdut.xd_mh.d1)=0.0899951
.nodeset v(xdut.xd_mh.d2)=0.0899951
.nodeset v(xdut.xd_mh.d3)=0.0899951
.nodeset v(xdut.xd_mh.g0)=0.725873
.nodeset v(xdut.xd_mh.g1)=0.725873
.nodeset v(xdut.xd_mh.g2)=0.725873
.nodeset v(xdut.xd_mh.g3)=0.725873
.nodeset v(xdut.xd_mh.ndio)=0.0925555
.nodeset v(xdut.xd_mh.pref)=0.519112
.nodeset v(xdut.xd_mh.vcas)=0.725881
.nodeset v(xdut.xd_p1.b0n)=2.36055e-09
.nodeset v(xdut.xd_p1.b1n)=2.36055e-09
.nodeset v(xdut.xd_p1.b2n)=2.36055e-09
.nodeset v(xdut.xd_p1.b3n)=2.36055e-09
.nodeset v(xdut.xd_p1.bias)=0.423538
.nodeset v(xdut.xd_p1.d0)=0.0900166
.nodeset v(xdut.xd_p1.d1)=0.0900166
.nodeset v(xdut.xd_p1.d2)=0.0900166
.nodeset v(xdut.xd_p1.d3)=0.0900166
.nodeset v(xdut.xd_p1.g0)=0.725873
.nodeset v(xdut.xd_p1.g1)=0.725873
.nodeset v(xdut.xd_p1.g2)=0.725873
.nodeset v(xdut.xd_p1.g3)=0.725873
.nodeset v(xdut.xd_p1.ndio)=0.0925555
.nodeset v(xdut.xd_p1.pref)=0.519112
.nodeset v(xdut.xd_p1.vcas)=0.725881
.nodeset v(xdut.xd_ph.b0n)=2.36055e-09
.nodeset v(xdut.xd_ph.b1n)=2.36055e-09
.nodeset v(xdut.xd_ph.b2n)=2.36055e-09
.nodeset v(xdut.xd_ph.b3n)=2.36055e-09
.nodeset v(xdut.xd_ph.bias)=0.423538
.nodeset v(xdut.xd_ph.d0)=0.0900303
.nodeset v(xdut.xd_ph.d1)=0.0900303
.nodeset v(xdut.xd_ph.d2)=0.0900303
.nodeset v(xdut.xd_ph.d3)=0.0900302
.nodeset v(xdut.xd_ph.g0)=0.725873
.nodeset v(xdut.xd_ph.g1)=0.725873
.nodeset v(xdut.xd_ph.g2)=0.725873
.nodeset v(xdut.xd_ph.g3)=0.725873
.nodeset v(xdut.xd_ph.ndio)=0.0925553
.nodeset v(xdut.xd_ph.pref)=0.519112
.nodeset v(xdut.xd_ph.vcas)=0.725881
.nodeset v(xdut.xedge.pe_a_n)=1.33325
.nodeset v(xdut.xedge.pe_a_p)=1.33258
.nodeset v(xdut.xedge.pe_c_n)=1.30329
.nodeset v(xdut.xedge.pe_c_p)=1.30262
.nodeset v(xdut.xedge.pe_cb)=2.19356
.nodeset v(xdut.xedge.pe_mid)=0.419297
.nodeset v(xdut.xedge.pe_tail_s)=0.443452
.nodeset v(xdut.xedge.pe_tail_x)=0.539893
.nodeset v(xdut.xedge.pe_top)=2.05821
.nodeset v(xdut.xpe_m1.a_n)=1.36896
.nodeset v(xdut.xpe_m1.a_p)=1.36889
.nodeset v(xdut.xpe_m1.c_n)=1.29905
.nodeset v(xdut.xpe_m1.c_p)=1.29898
.nodeset v(xdut.xpe_m1.cb)=2.19052
.nodeset v(xdut.xpe_m1.mid)=0.453077
.nodeset v(xdut.xpe_m1.tail_s)=0.478426
.nodeset v(xdut.xpe_m1.tail_x)=0.574256
.nodeset v(xdut.xpe_m1.top)=2.05287
.nodeset v(xdut.xpe_mh.a_n)=1.36923
.nodeset v(xdut.xpe_mh.a_p)=1.36902
.nodeset v(xdut.xpe_mh.c_n)=1.2991
.nodeset v(xdut.xpe_mh.c_p)=1.29889
.nodeset v(xdut.xpe_mh.cb)=2.1905
.nodeset v(xdut.xpe_mh.mid)=0.453265
.nodeset v(xdut.xpe_mh.tail_s)=0.478621
.nodeset v(xdut.xpe_mh.tail_x)=0.574448
.nodeset v(xdut.xpe_mh.top)=2.05284
.nodeset v(xdut.xpe_p1.a_n)=1.22287
.nodeset v(xdut.xpe_p1.a_p)=1.51538
.nodeset v(xdut.xpe_p1.c_n)=1.25899
.nodeset v(xdut.xpe_p1.c_p)=1.36617
.nodeset v(xdut.xpe_p1.cb)=2.17931
.nodeset v(xdut.xpe_p1.mid)=0.565592
.nodeset v(xdut.xpe_p1.tail_s)=0.595675
.nodeset v(xdut.xpe_p1.tail_x)=0.702238
.nodeset v(xdut.xpe_p1.top)=2.03331
.nodeset v(xdut.xpe_ph.a_n)=1.20673
.nodeset v(xdut.xpe_ph.a_p)=1.49813
.nodeset v(xdut.xpe_ph.c_n)=1.26159
.nodeset v(xdut.xpe_ph.c_p)=1.36897
.nodeset v(xdut.xpe_ph.cb)=2.18134
.nodeset v(xdut.xpe_ph.mid)=0.549803
.nodeset v(xdut.xpe_ph.tail_s)=0.579136
.nodeset v(xdut.xpe_ph.tail_x)=0.685741
.nodeset v(xdut.xpe_ph.top)=2.03688
.nodeset v(xdut.xedge.po_a_n)=1.33252
.nodeset v(xdut.xedge.po_a_p)=1.33252
.nodeset v(xdut.xedge.po_c_n)=1.30197
.nodeset v(xdut.xedge.po_c_p)=1.30197
.nodeset v(xdut.xedge.po_cb)=2.19258
.nodeset v(xdut.xedge.po_mid)=0.418915
.nodeset v(xdut.xedge.po_tail_s)=0.443057
.nodeset v(xdut.xedge.po_tail_x)=0.539507
.nodeset v(xdut.xedge.po_top)=2.05649
.nodeset v(xdut.xpo_m1.a_n)=1.51586
.nodeset v(xdut.xpo_m1.a_p)=1.22286
.nodeset v(xdut.xpo_m1.c_n)=1.36716
.nodeset v(xdut.xpo_m1.c_p)=1.25998
.nodeset v(xdut.xpo_m1.cb)=2.18031
.nodeset v(xdut.xpo_m1.mid)=0.566044
.nodeset v(xdut.xpo_m1.tail_s)=0.596148
.nodeset v(xdut.xpo_m1.tail_x)=0.702704
.nodeset v(xdut.xpo_m1.top)=2.03505
.nodeset v(xdut.xpo_mh.a_n)=1.36909
.nodeset v(xdut.xpo_mh.a_p)=1.36916
.nodeset v(xdut.xpo_mh.c_n)=1.29931
.nodeset v(xdut.xpo_mh.c_p)=1.29938
.nodeset v(xdut.xpo_mh.cb)=2.19085
.nodeset v(xdut.xpo_mh.mid)=0.453265
.nodeset v(xdut.xpo_mh.tail_s)=0.478622
.nodeset v(xdut.xpo_mh.tail_x)=0.574447
.nodeset v(xdut.xpo_mh.top)=2.05345
.nodeset v(xdut.xpo_p1.a_n)=1.36933
.nodeset v(xdut.xpo_p1.a_p)=1.36933
.nodeset v(xdut.xpo_p1.c_n)=1.29932
.nodeset v(xdut.xpo_p1.c_p)=1.29932
.nodeset v(xdut.xpo_p1.cb)=2.19083
.nodeset v(xdut.xpo_p1.mid)=0.453459
.nodeset v(xdut.xpo_p1.tail_s)=0.478822
.nodeset v(xdut.xpo_p1.tail_x)=0.574644
.nodeset v(xdut.xpo_p1.top)=2.05341
.nodeset v(xdut.xpo_ph.a_n)=1.35245
.nodeset v(xdut.xpo_ph.a_p)=1.35245
.nodeset v(xdut.xpo_ph.c_n)=1.29965
.nodeset v(xdut.xpo_ph.c_p)=1.29965
.nodeset v(xdut.xpo_ph.cb)=2.19074
.nodeset v(xdut.xpo_ph.mid)=0.437627
.nodeset v(xdut.xpo_ph.tail_s)=0.46242
.nodeset v(xdut.xpo_ph.tail_x)=0.558591
.nodeset v(xdut.xpo_ph.top)=2.05327
.nodeset v(xdut.xterm.g0)=2.3748
.nodeset v(xdut.xterm.g1)=0
.nodeset v(xdut.xterm.g2)=0
.nodeset v(xdut.xterm.g3)=2.3748
.nodeset v(xdut.xterm.s0n)=1.85245
.nodeset v(xdut.xterm.s0p)=1.89895
.nodeset v(xdut.xterm.s1n)=2.10654
.nodeset v(xdut.xterm.s1p)=2.13174
.nodeset v(xdut.xterm.s2n)=2.10693
.nodeset v(xdut.xterm.s2p)=2.1321
.nodeset v(xdut.xterm.s3n)=1.85245
.nodeset v(xdut.xterm.s3p)=1.89895
.nodeset v(xdut.xedge.yen)=1.94995
.nodeset v(xdut.yen_m1)=1.94179
.nodeset v(xdut.yen_mh)=1.94199
.nodeset v(xdut.yen_p1)=1.80294
.nodeset v(xdut.yen_ph)=1.80756
.nodeset v(xdut.xedge.yep)=1.94773
.nodeset v(xdut.yep_m1)=1.94156
.nodeset v(xdut.yep_mh)=1.94128
.nodeset v(xdut.yep_p1)=2.0278
.nodeset v(xdut.yep_ph)=2.03276
.nodeset v(xdut.xedge.yon)=1.94652
.nodeset v(xdut.yon_m1)=2.03079
.nodeset v(xdut.yon_mh)=1.94234
.nodeset v(xdut.yon_p1)=1.94241
.nodeset v(xdut.yon_ph)=1.94219
.nodeset v(xdut.xedge.yop)=1.94653
.nodeset v(xdut.yop_m1)=1.80464
.nodeset v(xdut.yop_mh)=1.94257
.nodeset v(xdut.yop_p1)=1.9424
.nodeset v(xdut.yop_ph)=1.9422
.nodeset v(xdut.xedge.le1_hld)=1.30301
.nodeset v(xdut.xedge.le1_tail)=0.346395
.nodeset v(xdut.xedge.le1_trk)=1.61909
.nodeset v(xdut.xedge.le2_hld)=1.48383
.nodeset v(xdut.xedge.le2_tail)=0.346426
.nodeset v(xdut.xedge.le2_trk)=1.30301
.nodeset v(xdut.xedge.le3_hld)=1.48398
.nodeset v(xdut.xedge.le3_tail)=0.346397
.nodeset v(xdut.xedge.le3_trk)=1.30321
.nodeset v(xdut.xedge.le4_hld)=1.40863
.nodeset v(xdut.xedge.le4_tail)=0.34771
.nodeset v(xdut.xedge.le4_trk)=1.48529
.nodeset v(xdut.xedge.le5_hld)=1.40871
.nodeset v(xdut.xedge.le5_tail)=0.347681
.nodeset v(xdut.xedge.le5_trk)=1.61976
.nodeset v(xdut.xedge.lo1_hld)=1.62034
.nodeset v(xdut.xedge.lo1_tail)=0.347684
.nodeset v(xdut.xedge.lo1_trk)=1.40899
.nodeset v(xdut.xedge.lo2_hld)=1.30321
.nodeset v(xdut.xedge.lo2_tail)=0.346428
.nodeset v(xdut.xedge.lo2_trk)=1.6191
.nodeset v(xdut.xedge.lo3_hld)=1.30297
.nodeset v(xdut.xedge.lo3_tail)=0.346394
.nodeset v(xdut.xedge.lo3_trk)=1.4838
.nodeset v(xdut.xedge.lo4_hld)=1.48382
.nodeset v(xdut.xedge.lo4_tail)=0.346425
.nodeset v(xdut.xedge.lo4_trk)=1.30297
.nodeset v(xdut.xedge.lo5_hld)=1.48401
.nodeset v(xdut.xedge.lo5_tail)=0.346397
.nodeset v(xdut.xedge.lo5_trk)=1.3032
.nodeset v(xlu0.in_b)=1.38166e-09
.nodeset v(xlu0.node)=2.37485
.nodeset v(xlu0.node_b)=2.67663e-12
.nodeset v(xlu1.in_b)=1.13999
.nodeset v(xlu1.node)=2.6765e-12
.nodeset v(xlu1.node_b)=2.37485
.nodeset v(xlu2.in_b)=1.13999
.nodeset v(xlu2.node)=2.67648e-12
.nodeset v(xlu2.node_b)=2.37485
.nodeset v(xlu3.in_b)=1.13999
.nodeset v(xlu3.node)=2.67648e-12
.nodeset v(xlu3.node_b)=2.37485
.nodeset v(xlu4.in_b)=1.13999
.nodeset v(xlu4.node)=2.67655e-12
.nodeset v(xlu4.node_b)=2.37485
.nodeset v(xlu5.in_b)=1.38166e-09
.nodeset v(xlu5.node)=2.37485
.nodeset v(xlu5.node_b)=2.67652e-12
.nodeset v(xs0.in_b)=1.13999
.nodeset v(xs0.node)=2.67654e-12
.nodeset v(xs0.node_b)=2.37485
.nodeset v(xsm1.in_b)=1.13999
.nodeset v(xsm1.node)=2.67652e-12
.nodeset v(xsm1.node_b)=2.37485
.nodeset v(xsmh.in_b)=1.13999
.nodeset v(xsmh.node)=2.67648e-12
.nodeset v(xsmh.node_b)=2.37485
.nodeset v(xsp1.in_b)=1.13999
.nodeset v(xsp1.node)=2.67645e-12
.nodeset v(xsp1.node_b)=2.37485
.nodeset v(xsph.in_b)=1.13999
.nodeset v(xsph.node)=2.67654e-12
.nodeset v(xsph.node_b)=2.37485
