* ==============================================================================
* termination.sp : 50 ohm pad termination with 4-bit trim
* ==============================================================================

* Each trim leg is on while its bit is low, so a higher code gives a higher
* resistance. The LSB leg is 3.3 % of 1/(50 ohm) at the typical corner. The
* step is set by the top step at the fast corner, which must stay under 4.5 %
* while the code nearest 50 ohm sits at least three codes from either end at
* every corner with the comparator's offset.
*
* The switch takes 44 % of each leg. A smaller share narrows the spread of the
* landing code over the corners, but an off leg shows its drain junction at
* the pad almost in full, so the switches are held to 132 um a pad.
*
* Every gate is fed through its own 20 kohm resistor, one per pad, so the gate
* follows the channel at 5 GHz in both common and differential mode. A gate
* shared by both pads sits at AC ground for a differential signal, and its
* oxide then loads the pad through every on leg.
*
* All leg resistors are 0.5 um strips, so the replica can take exactly a tenth
* of each, heads and the kit's 6 nm widening included.

.subckt termination pad_p pad_n t0 t1 t2 t3 vcc vss

* ==============================================================================
* pad_p
* ==============================================================================

* ---- gate feeds -----------------------------------------------------------------
xg0p   t0   g0p  vss rppd w=0.5u l=38u              $ 20 kohm, about 40 times the reactance of the largest gate at 5 GHz
xg1p   t1   g1p  vss rppd w=0.5u l=38u              $ as xg0p
xg2p   t2   g2p  vss rppd w=0.5u l=38u              $ as xg0p
xg3p   t3   g3p  vss rppd w=0.5u l=38u              $ as xg0p

* ---- legs -----------------------------------------------------------------------
xfixp  vcc  pad_p vss rppd w=0.5u l=2.175u m=20     $ 62.3 ohm, 80 % of the nominal conductance
xr0p   s0p  pad_p vss rppd w=0.5u l=1.37u  m=1      $ 844 ohm, LSB leg is 1.51 kohm with its switch
xr1p   s1p  pad_p vss rppd w=0.5u l=1.37u  m=2      $ 422 ohm
xr2p   s2p  pad_p vss rppd w=0.5u l=1.37u  m=4      $ 211 ohm
xr3p   s3p  pad_p vss rppd w=0.5u l=1.37u  m=8      $ 106 ohm, MSB leg is 189 ohm with its switch
xm0p   s0p  g0p  vcc vcc sg13_hv_pmos w=8.78u l=0.4u ng=2 ad=1.493p as=2.985p pd=9.46u ps=18.92u  $ 667 ohm on, 44 % of its leg
xm1p   s1p  g1p  vcc vcc sg13_hv_pmos w=17.56u l=0.4u ng=4 ad=2.985p as=4.478p pd=18.92u ps=28.38u  $ 333 ohm on
xm2p   s2p  g2p  vcc vcc sg13_hv_pmos w=35.12u l=0.4u ng=8 ad=5.97p as=7.463p pd=37.84u ps=47.3u   $ 167 ohm on
xm3p   s3p  g3p  vcc vcc sg13_hv_pmos w=70.24u l=0.4u ng=16 ad=11.94p as=13.43p pd=75.68u ps=85.14u  $ 83 ohm on

* ==============================================================================
* pad_n
* ==============================================================================

* ---- gate feeds -----------------------------------------------------------------
xg0n   t0   g0n  vss rppd w=0.5u l=38u              $ as pad_p
xg1n   t1   g1n  vss rppd w=0.5u l=38u              $ as pad_p
xg2n   t2   g2n  vss rppd w=0.5u l=38u              $ as pad_p
xg3n   t3   g3n  vss rppd w=0.5u l=38u              $ as pad_p

* ---- legs -----------------------------------------------------------------------
xfixn  vcc  pad_n vss rppd w=0.5u l=2.175u m=20     $ as pad_p
xr0n   s0n  pad_n vss rppd w=0.5u l=1.37u  m=1      $ as pad_p
xr1n   s1n  pad_n vss rppd w=0.5u l=1.37u  m=2      $ as pad_p
xr2n   s2n  pad_n vss rppd w=0.5u l=1.37u  m=4      $ as pad_p
xr3n   s3n  pad_n vss rppd w=0.5u l=1.37u  m=8      $ as pad_p
xm0n   s0n  g0n  vcc vcc sg13_hv_pmos w=8.78u l=0.4u ng=2 ad=1.493p as=2.985p pd=9.46u ps=18.92u  $ as pad_p
xm1n   s1n  g1n  vcc vcc sg13_hv_pmos w=17.56u l=0.4u ng=4 ad=2.985p as=4.478p pd=18.92u ps=28.38u  $ as pad_p
xm2n   s2n  g2n  vcc vcc sg13_hv_pmos w=35.12u l=0.4u ng=8 ad=5.97p as=7.463p pd=37.84u ps=47.3u   $ as pad_p
xm3n   s3n  g3n  vcc vcc sg13_hv_pmos w=70.24u l=0.4u ng=16 ad=11.94p as=13.43p pd=75.68u ps=85.14u  $ as pad_p

.ends termination
