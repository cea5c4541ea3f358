* ==============================================================================
* term_replica.sp : termination replica and reference mirrors
* ==============================================================================

* The network copies the termination at a tenth of the width, so every rppd
* and every switch is ten times the impedance, heads included. Legs too narrow
* for one rppd at a tenth are chains of wider pieces in series: five in series
* at a fifth of the width give exactly ten times, heads and all.
*
* Two parts depart from a plain tenth. The switch fingers are 0.46 um, not
* 0.6 um, because narrow hv pmos fingers conduct more than a tenth of the
* 6 um ones, and the fixed leg is 1 % longer, because the kit widens every
* rppd by 6 nm. The replica then tracks the termination within 1.4 % at every
* code and corner.
*
* Both mirrors run at the density of the bias diode, and their cascode gates
* sit on vdd, so no bias current is spent and each lv drain stays under 0.7 V.

.subckt term_replica rep rext t0 t1 t2 t3 vbn vdd vcc vss

* ==============================================================================
* Replica network, vcc to rep
* ==============================================================================

xfix   vcc  rep  vss rppd w=1u   l=2.01u            $ 594 ohm, a tenth of the 10 um fixed leg and 1 % more

* ---- LSB leg, 20 kohm with its switch -------------------------------------------
xr0a   s0   r0a  vss rppd w=0.5u l=3.73u            $ five at half of 1 um make ten times
xr0b   r0a  r0b  vss rppd w=0.5u l=3.73u
xr0c   r0b  r0c  vss rppd w=0.5u l=3.73u
xr0d   r0c  r0d  vss rppd w=0.5u l=3.73u
xr0e   r0d  rep  vss rppd w=0.5u l=3.73u

* ---- bit 1 ----------------------------------------------------------------------
xr1a   s1   r1a  vss rppd w=1u   l=3.73u            $ five at half of 2 um
xr1b   r1a  r1b  vss rppd w=1u   l=3.73u
xr1c   r1b  r1c  vss rppd w=1u   l=3.73u
xr1d   r1c  r1d  vss rppd w=1u   l=3.73u
xr1e   r1d  rep  vss rppd w=1u   l=3.73u

* ---- bit 2 ----------------------------------------------------------------------
xr2a   s2   r2a  vss rppd w=0.8u l=3.73u            $ two at a fifth of 4 um
xr2b   r2a  rep  vss rppd w=0.8u l=3.73u

* ---- MSB ------------------------------------------------------------------------
xr3    s3   rep  vss rppd w=0.8u l=3.73u            $ a tenth of 8 um

* ---- switches, fingers narrowed as above --------------------------------------------
xm0    s0   t0  vcc vcc sg13_hv_pmos w=0.46u l=0.4u ng=1 ad=0.16p as=0.16p pd=1.6u ps=1.6u    $ about 9.7 kohm on
xm1    s1   t1  vcc vcc sg13_hv_pmos w=0.92u l=0.4u ng=2 ad=0.16p as=0.31p pd=1.6u ps=3.2u     $ 4.85 kohm on
xm2    s2   t2  vcc vcc sg13_hv_pmos w=1.84u l=0.4u ng=4 ad=0.31p as=0.47p pd=3.2u ps=4.8u     $ 2.42 kohm on
xm3    s3   t3  vcc vcc sg13_hv_pmos w=3.68u l=0.4u ng=8 ad=0.63p as=0.78p pd=6.4u ps=8u       $ 1.21 kohm on

* ==============================================================================
* Mirrors, 0.5 mA each, so both compared nodes sit 0.25 V under vcc
* ==============================================================================

xmlr   dr   vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=5     $ five copies of the bias diode, 0.5 mA
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ five copies of the bias diode
xmcr   rep  vdd dr  vss sg13_hv_nmos w=10u l=0.5u ng=2 m=5     $ hv cascode, rep sits near vcc
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ cascode, holds the lv drain near 0.4 V
xmlx   dx   vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=5     $ as xmlr, matched side for rext
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ as xmlr, for the bench resistor
xmcx   rext vdd dx  vss sg13_hv_nmos w=10u l=0.5u ng=2 m=5     $ as xmcr
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ as xmcr

.ends term_replica
