* ==============================================================================
* term_replica.sp : termination replica and reference mirrors
* ==============================================================================

* The network copies one pad of the termination at a tenth of the width, so
* every resistor and switch is ten times the impedance. The termination's leg
* resistors are 0.5 um strips, so each replica leg is a chain of the same
* strips and matches exactly, heads and the kit's 6 nm widening included.
*
* The switch fingers are 0.70 um where a tenth of the termination's two
* 4.39 um fingers would be 0.88 um, because narrow hv pmos fingers conduct
* more than their share of a wide one.
*
* The half-step leg is always on and carries half the LSB leg's conductance.
* The replica then reads below the bench resistor once the termination is
* under 50 ohm plus half a step, so the search, which keeps the largest code
* below the compared value, rounds to the nearest code. A leg of the same
* build tracks the step over the corners, where a fixed mirror ratio would
* not.
*
* Both mirrors are long devices sized for 1 % at 3 sigma, and their cascode
* gates sit on vdd, so each lv drain stays under 0.7 V.

.subckt term_replica rep rext t0 t1 t2 t3 vbn vdd vcc vss

* ==============================================================================
* Replica network, vcc to rep
* ==============================================================================

xfix   vcc  rep  vss rppd w=0.5u l=2.175u m=2       $ a tenth of the 20 fixed strips, 623 ohm

* ---- LSB leg, ten strips ----------------------------------------------------------
xr0a   s0   r0a  vss rppd w=0.5u l=1.37u
xr0b   r0a  r0b  vss rppd w=0.5u l=1.37u
xr0c   r0b  r0c  vss rppd w=0.5u l=1.37u
xr0d   r0c  r0d  vss rppd w=0.5u l=1.37u
xr0e   r0d  r0e  vss rppd w=0.5u l=1.37u
xr0f   r0e  r0f  vss rppd w=0.5u l=1.37u
xr0g   r0f  r0g  vss rppd w=0.5u l=1.37u
xr0h   r0g  r0h  vss rppd w=0.5u l=1.37u
xr0i   r0h  r0i  vss rppd w=0.5u l=1.37u
xr0j   r0i  rep  vss rppd w=0.5u l=1.37u           $ 8.4 kohm in all

* ---- bit 1, five strips -------------------------------------------------------------
xr1a   s1   r1a  vss rppd w=0.5u l=1.37u
xr1b   r1a  r1b  vss rppd w=0.5u l=1.37u
xr1c   r1b  r1c  vss rppd w=0.5u l=1.37u
xr1d   r1c  r1d  vss rppd w=0.5u l=1.37u
xr1e   r1d  rep  vss rppd w=0.5u l=1.37u

* ---- bit 2, five pairs ----------------------------------------------------------------
xr2a   s2   r2a  vss rppd w=0.5u l=1.37u m=2
xr2b   r2a  r2b  vss rppd w=0.5u l=1.37u m=2
xr2c   r2b  r2c  vss rppd w=0.5u l=1.37u m=2
xr2d   r2c  r2d  vss rppd w=0.5u l=1.37u m=2
xr2e   r2d  rep  vss rppd w=0.5u l=1.37u m=2

* ---- MSB, five fours -------------------------------------------------------------------
xr3a   s3   r3a  vss rppd w=0.5u l=1.37u m=4
xr3b   r3a  r3b  vss rppd w=0.5u l=1.37u m=4
xr3c   r3b  r3c  vss rppd w=0.5u l=1.37u m=4
xr3d   r3c  r3d  vss rppd w=0.5u l=1.37u m=4
xr3e   r3d  rep  vss rppd w=0.5u l=1.37u m=4

* ---- switches -----------------------------------------------------------------------------
xm0    s0   t0  vcc vcc sg13_hv_pmos w=0.7u l=0.4u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u   $ narrowed, tracks the 8.78 um LSB switch
xm1    s1   t1  vcc vcc sg13_hv_pmos w=1.4u l=0.4u ng=2 ad=0.238p as=0.476p pd=2.08u ps=4.16u
xm2    s2   t2  vcc vcc sg13_hv_pmos w=2.8u l=0.4u ng=4 ad=0.476p as=0.714p pd=4.16u ps=6.24u
xm3    s3   t3  vcc vcc sg13_hv_pmos w=5.6u l=0.4u ng=8 ad=0.952p as=1.19p pd=8.32u ps=10.4u

* ---- half-step leg, two LSB legs in series, always on -------------------------------------
xh0    h0   vss vcc vcc sg13_hv_pmos w=0.7u l=0.4u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
xh1    h1   vss h0  vcc sg13_hv_pmos w=0.7u l=0.4u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
xrh00  h1   rh0  vss rppd w=0.5u l=1.37u
xrh01  rh0  rh1  vss rppd w=0.5u l=1.37u
xrh02  rh1  rh2  vss rppd w=0.5u l=1.37u
xrh03  rh2  rh3  vss rppd w=0.5u l=1.37u
xrh04  rh3  rh4  vss rppd w=0.5u l=1.37u
xrh05  rh4  rh5  vss rppd w=0.5u l=1.37u
xrh06  rh5  rh6  vss rppd w=0.5u l=1.37u
xrh07  rh6  rh7  vss rppd w=0.5u l=1.37u
xrh08  rh7  rh8  vss rppd w=0.5u l=1.37u
xrh09  rh8  rh9  vss rppd w=0.5u l=1.37u
xrh10  rh9  rh10 vss rppd w=0.5u l=1.37u
xrh11  rh10 rh11 vss rppd w=0.5u l=1.37u
xrh12  rh11 rh12 vss rppd w=0.5u l=1.37u
xrh13  rh12 rh13 vss rppd w=0.5u l=1.37u
xrh14  rh13 rh14 vss rppd w=0.5u l=1.37u
xrh15  rh14 rh15 vss rppd w=0.5u l=1.37u
xrh16  rh15 rh16 vss rppd w=0.5u l=1.37u
xrh17  rh16 rh17 vss rppd w=0.5u l=1.37u
xrh18  rh17 rh18 vss rppd w=0.5u l=1.37u
xrh19  rh18 rep  vss rppd w=0.5u l=1.37u           $ 16.9 kohm in all

* ==============================================================================
* Mirrors, 0.53 to 0.89 mA each over the corners
* ==============================================================================

* The lv devices are 4 um long, where this kit matches best per area, and a
* long device follows the short bias diode only loosely, so the current moves
* with the corner. Both compared nodes sit 0.26 to 0.45 V under vcc.
xmlr   dr   vbn vss vss sg13_lv_nmos w=240u l=4u ng=24                 $ 960 um2, 0.66 % at 3 sigma for the pair
+      as=42.5p ad=40.8p ps=258.5u pd=248.2u
xmcr   rep  vdd dr  vss sg13_hv_nmos w=10u l=0.5u ng=2 m=20            $ wide, lv drain above 0.22 V at the cold corner
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u
xmlx   dx   vbn vss vss sg13_lv_nmos w=240u l=4u ng=24                 $ as xmlr, for the bench resistor
+      as=42.5p ad=40.8p ps=258.5u pd=248.2u
xmcx   rext vdd dx  vss sg13_hv_nmos w=10u l=0.5u ng=2 m=20            $ as xmcr
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u

.ends term_replica
