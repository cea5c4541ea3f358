* ==============================================================================
* tap_dac.sp : 4-bit cascoded NMOS tail DAC for one tap
* ==============================================================================

* fs is the code-15 current in units of 100 uA (10, 10, 100, 60, 20) and
* must be a multiple of 5. The output sits on the tap clock emitters (0.2 to
* 0.8 V over the corners), so sg13_lv is used throughout.

.subckt tap_dac out b0 b1 b2 b3 vbn vdd vss fs=10

.param lsb = {fs / 5}

* ---- local bias ---------------------------------------------------------------
* The local diode carries its own cascode and takes its gate from the top, so
* its drain sits at exactly the cells' drain voltage and the 1:1 density
* copy needs no correction for output conductance.
xmref  pref vbn  vss  vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p  as=3.4p  pd=10.68u ps=21.36u  $ 100 uA, copy of the lane reference
xmpd   pref pref vdd  vdd sg13_lv_pmos w=50u l=1u   ng=10 ad=4.25p as=4.68p pd=53.4u  ps=58.74u  $ PMOS diode in 5u fingers
xmpm   bias pref vdd  vdd sg13_lv_pmos w=45u l=1u   ng=9  ad=4.25p as=4.25p pd=48.06u ps=48.06u  $ 90 uA, trims the lv drain-voltage gain of xmref
xmpg   vcas pref vdd  vdd sg13_lv_pmos w=10u l=1u   ng=2  ad=0.85p as=1.7p  pd=5.34u  ps=10.68u  $ 20 uA into the cascode gate diode
xmnk   bias vcas ndio vss sg13_lv_nmos w=10u l=0.13u ng=3 ad=0.57p as=1.13p pd=7.01u  ps=14.01u  $ cascode at the cells' 10u per 100 uA
xmnd   ndio bias vss  vss sg13_lv_nmos w=40u l=0.5u ng=6  ad=3.4p  as=3.97p pd=42.04u ps=49.05u  $ cell density, six 6.67u fingers per 100 uA

* ---- cascode gate -------------------------------------------------------------
* A long, narrow diode puts vcas about 0.1 V above a cascode Vgs at the cold
* corner, so the cells keep 0.1 V or more and the output stays flat from
* 0.25 V up. The capacitor holds vcas against the tail's crossing dips.
xmg    vcas vcas vss  vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sets the cells' drain near 0.1 V at cold
xcv    vcas vss cap_cmim w=10u l=10u                                                    $ 0.15 pF hold

* ---- current cells ------------------------------------------------------------
* Twice the W/L of the earlier cells, so their Vdsat fits under the cascode.
* Every finger is 6.67u wide like the local diode, because the kit's lv model
* changes its current by tens of percent between narrow and wide fingers.
xmc0   d0 bias vss vss sg13_lv_nmos w={2*lsb*6.667u}  l=0.5u ng={2*lsb}  ad={2*lsb*1.133p}  as={2*lsb*1.133p}  pd={2*lsb*7.007u}  ps={2*lsb*7.007u}   $ LSB, fs/15
xmc1   d1 bias vss vss sg13_lv_nmos w={4*lsb*6.667u}  l=0.5u ng={4*lsb}  ad={4*lsb*1.133p}  as={4*lsb*1.133p}  pd={4*lsb*7.007u}  ps={4*lsb*7.007u}   $ 2 LSB
xmc2   d2 bias vss vss sg13_lv_nmos w={8*lsb*6.667u}  l=0.5u ng={8*lsb}  ad={8*lsb*1.133p}  as={8*lsb*1.133p}  pd={8*lsb*7.007u}  ps={8*lsb*7.007u}   $ 4 LSB
xmc3   d3 bias vss vss sg13_lv_nmos w={16*lsb*6.667u} l=0.5u ng={16*lsb} ad={16*lsb*1.133p} as={16*lsb*1.133p} pd={16*lsb*7.007u} ps={16*lsb*7.007u}  $ 8 LSB

* ---- cascodes, switched at the gate -------------------------------------------
* Each bit has its own cascode at the cells' density, so every cell keeps the
* same drain voltage at every code. An off bit has its cascode gate grounded,
* and the tail sees only the short cascode drains, not the wide cells.
xmk0   out g0 d0 vss sg13_lv_nmos w={lsb*3.333u}   l=0.13u ng={lsb}   ad={lsb*0.567p}   as={lsb*0.567p}   pd={lsb*3.673u}   ps={lsb*3.673u}    $ 10u per 100 uA in 3.33u fingers
xmk1   out g1 d1 vss sg13_lv_nmos w={2*lsb*3.333u} l=0.13u ng={2*lsb} ad={2*lsb*0.567p} as={2*lsb*0.567p} pd={2*lsb*3.673u} ps={2*lsb*3.673u}  $ 2 LSB
xmk2   out g2 d2 vss sg13_lv_nmos w={4*lsb*3.333u} l=0.13u ng={4*lsb} ad={4*lsb*0.567p} as={4*lsb*0.567p} pd={4*lsb*3.673u} ps={4*lsb*3.673u}  $ 4 LSB
xmk3   out g3 d3 vss sg13_lv_nmos w={8*lsb*3.333u} l=0.13u ng={8*lsb} ad={8*lsb*0.567p} as={8*lsb*0.567p} pd={8*lsb*3.673u} ps={8*lsb*3.673u}  $ 8 LSB

* ---- gate switches ------------------------------------------------------------
* The code is static, so a transmission gate from vcas and a pull-down are
* enough. The PMOS half carries vcas, which sits too close to vdd for the NMOS.
xi0n   b0n b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xi0p   b0n b0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ minimum inverter
xs0n   g0 b0  vcas vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ transmission gate
xs0p   g0 b0n vcas vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ transmission gate
xs0d   g0 b0n vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the bit off

xi1n   b1n b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xi1p   b1n b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ minimum inverter
xs1n   g1 b1  vcas vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ transmission gate
xs1p   g1 b1n vcas vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ transmission gate
xs1d   g1 b1n vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the bit off

xi2n   b2n b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xi2p   b2n b2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ minimum inverter
xs2n   g2 b2  vcas vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ transmission gate
xs2p   g2 b2n vcas vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ transmission gate
xs2d   g2 b2n vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the bit off

xi3n   b3n b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xi3p   b3n b3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ minimum inverter
xs3n   g3 b3  vcas vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ transmission gate
xs3p   g3 b3n vcas vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ transmission gate
xs3d   g3 b3n vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the bit off

.ends tap_dac
