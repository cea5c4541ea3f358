* ==============================================================================
* termination.sp : 50 ohm pad termination with 4-bit trim
* ==============================================================================

* Each trim leg is on while its bit is low, so a higher code gives a higher
* resistance. One step moves the conductance by 2.5 % of 1/(50 ohm). The code
* nearest 50 ohm sits two to three codes in from either end at the slow and
* fast corners.
*
* Every switch gate is fed through its own 20 kohm resistor. The trim is
* static, and at 5 GHz the gate then follows the channel, so the gate oxide
* no longer loads the pad through an on leg. The switches are also cut to
* 90 um a pad, because the drain junction of an off leg reaches the pad
* almost in full.

.subckt termination pad_p pad_n t0 t1 t2 t3 vcc vss

* ==============================================================================
* Gate feeds, shared by both pads
* ==============================================================================

xrg0   t0 g0 vss rppd w=0.5u l=38u                  $ 20 kohm, about 40 times the reactance of the largest gate at 5 GHz
xrg1   t1 g1 vss rppd w=0.5u l=38u                  $ as xrg0
xrg2   t2 g2 vss rppd w=0.5u l=38u                  $ as xrg0
xrg3   t3 g3 vss rppd w=0.5u l=38u                  $ as xrg0

* ==============================================================================
* pad_p
* ==============================================================================

xfixp  vcc  pad_p vss rppd w=10u l=1.99u            $ 58.8 ohm, 85 % of the nominal conductance
xr0p   s0p  pad_p vss rppd w=1u  l=3.73u            $ 1.03 kohm, LSB leg is 2 kohm with its switch
xr1p   s1p  pad_p vss rppd w=2u  l=3.73u            $ 515 ohm
xr2p   s2p  pad_p vss rppd w=4u  l=3.73u            $ 258 ohm
xr3p   s3p  pad_p vss rppd w=8u  l=3.73u            $ 129 ohm, MSB leg is 250 ohm with its switch
xm0p   s0p  g0 vcc vcc sg13_hv_pmos w=6u  l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 970 ohm on, 48 % of its leg
xm1p   s1p  g1 vcc vcc sg13_hv_pmos w=12u l=0.4u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u  $ 485 ohm on
xm2p   s2p  g2 vcc vcc sg13_hv_pmos w=24u l=0.4u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u  $ 242 ohm on
xm3p   s3p  g3 vcc vcc sg13_hv_pmos w=48u l=0.4u ng=8 ad=8.16p as=10.2p pd=50.72u ps=63.4u   $ 121 ohm on

* ==============================================================================
* pad_n
* ==============================================================================

xfixn  vcc  pad_n vss rppd w=10u l=1.99u            $ as pad_p
xr0n   s0n  pad_n vss rppd w=1u  l=3.73u            $ as pad_p
xr1n   s1n  pad_n vss rppd w=2u  l=3.73u            $ as pad_p
xr2n   s2n  pad_n vss rppd w=4u  l=3.73u            $ as pad_p
xr3n   s3n  pad_n vss rppd w=8u  l=3.73u            $ as pad_p
xm0n   s0n  g0 vcc vcc sg13_hv_pmos w=6u  l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ as pad_p
xm1n   s1n  g1 vcc vcc sg13_hv_pmos w=12u l=0.4u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u  $ as pad_p
xm2n   s2n  g2 vcc vcc sg13_hv_pmos w=24u l=0.4u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u  $ as pad_p
xm3n   s3n  g3 vcc vcc sg13_hv_pmos w=48u l=0.4u ng=8 ad=8.16p as=10.2p pd=50.72u ps=63.4u   $ as pad_p

.ends termination
