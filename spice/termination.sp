* ==============================================================================
* termination.sp : 50 ohm pad termination with 4-bit trim
* ==============================================================================

* Each trim leg is on while its bit is low, so a higher code gives a higher
* resistance. Code 9 (t3 and t0 high) is 50 ohm at the typical corner, and one
* step moves the conductance by 2.5 % of 1/(50 ohm). Code 9 rather than 8 is
* nominal because the slow corner needs about seven steps down and the fast
* corner about four steps up.

.subckt termination pad_p pad_n t0 t1 t2 t3 vcc vss

* ---- pad_p --------------------------------------------------------------------
xfixp  vcc  pad_p vss rppd w=10u l=1.99u       $ 58.8 ohm, 85 % of the nominal conductance
xr0p   s0p  pad_p vss rppd w=1u  l=4.227u      $ 1.17 kohm, LSB leg is 2 kohm with its switch
xr1p   s1p  pad_p vss rppd w=2u  l=4.227u      $ 585 ohm
xr2p   s2p  pad_p vss rppd w=4u  l=4.227u      $ 292 ohm
xr3p   s3p  pad_p vss rppd w=8u  l=4.227u      $ 146 ohm, MSB leg is 250 ohm with its switch
xm0p   s0p  t0 vcc vcc sg13_hv_pmos w=8u  l=0.45u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u  $ 830 ohm on, 42 % of its leg to hold the pad load near 30 fF
xm1p   s1p  t1 vcc vcc sg13_hv_pmos w=16u l=0.45u ng=2 ad=2.72p  as=5.44p  pd=16.68u ps=33.36u  $ 415 ohm on
xm2p   s2p  t2 vcc vcc sg13_hv_pmos w=32u l=0.45u ng=4 ad=5.44p  as=8.16p  pd=33.36u ps=50.04u  $ 208 ohm on
xm3p   s3p  t3 vcc vcc sg13_hv_pmos w=64u l=0.45u ng=8 ad=10.88p as=13.6p  pd=66.72u ps=83.4u   $ 104 ohm on

* ---- pad_n --------------------------------------------------------------------
xfixn  vcc  pad_n vss rppd w=10u l=1.99u       $ as pad_p
xr0n   s0n  pad_n vss rppd w=1u  l=4.227u      $ as pad_p
xr1n   s1n  pad_n vss rppd w=2u  l=4.227u      $ as pad_p
xr2n   s2n  pad_n vss rppd w=4u  l=4.227u      $ as pad_p
xr3n   s3n  pad_n vss rppd w=8u  l=4.227u      $ as pad_p
xm0n   s0n  t0 vcc vcc sg13_hv_pmos w=8u  l=0.45u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u  $ as pad_p
xm1n   s1n  t1 vcc vcc sg13_hv_pmos w=16u l=0.45u ng=2 ad=2.72p  as=5.44p  pd=16.68u ps=33.36u  $ as pad_p
xm2n   s2n  t2 vcc vcc sg13_hv_pmos w=32u l=0.45u ng=4 ad=5.44p  as=8.16p  pd=33.36u ps=50.04u  $ as pad_p
xm3n   s3n  t3 vcc vcc sg13_hv_pmos w=64u l=0.45u ng=8 ad=10.88p as=13.6p  pd=66.72u ps=83.4u   $ as pad_p

.ends termination
