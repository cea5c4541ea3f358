* ==============================================================================
* tap_dac.sp : 4-bit binary NMOS tail DAC for one tap
* ==============================================================================

* fs is the code-15 current in units of 100 uA (10, 10, 100, 60, 20) and
* must be a multiple of 5. Every device sits below vdd or on the tap clock
* emitters (0.24 to 0.7 V), so sg13_lv is used throughout.

.subckt tap_dac out b0 b1 b2 b3 vbn vdd vss fs=10

.param lsb = {fs / 5}

* ---- local bias ---------------------------------------------------------------
* The cells run at 20u/0.5u per 100 uA, twice the W/L of the lane mirrors, so
* vbn is copied into a local diode of that density. This lowers Vdsat by
* about 1/sqrt(2) and keeps the output saturated at the cold-corner crossing.
* The PMOS copy is 4:5 because the cells sit near 0.65 V against 0.37 V on
* the diode, and the short lv channel gives them about 25 % more current there.
xmref  pref vbn  vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p  as=3.4p  pd=10.68u ps=21.36u  $ 100 uA, copy of the lane reference
xmpd   pref pref vdd vdd sg13_lv_pmos w=50u l=1u   ng=5 ad=6.8p  as=10.2p pd=41.36u ps=62.04u  $ PMOS diode, 10u fingers as the copy
xmpm   bias pref vdd vdd sg13_lv_pmos w=40u l=1u   ng=4 ad=6.8p  as=10.2p pd=41.36u ps=62.04u  $ 4:5 copy, 80 uA into the local diode
xmnd   bias bias vss vss sg13_lv_nmos w=20u  l=0.5u ng=3 ad=2.27p as=4.53p pd=14.01u ps=28.03u  $ three 6.67u fingers, the same finger as every cell

* ---- current cells ------------------------------------------------------------
* Every finger is 6.67u wide like the diode, because the kit's lv model
* changes its current by tens of percent between narrow and wide fingers.
xmc0   out g0 vss vss sg13_lv_nmos w={lsb*6.667u}   l=0.5u ng={lsb}   ad={lsb*6.667u*0.17u} as={lsb*6.667u*0.17u} pd={lsb*7.007u} ps={lsb*7.007u}    $ LSB, fs/15 at 0.65 V
xmc1   out g1 vss vss sg13_lv_nmos w={2*lsb*6.667u} l=0.5u ng={2*lsb} ad={2*lsb*6.667u*0.17u} as={2*lsb*6.667u*0.17u} pd={2*lsb*7.007u} ps={2*lsb*7.007u}  $ 2 LSB
xmc2   out g2 vss vss sg13_lv_nmos w={4*lsb*6.667u} l=0.5u ng={4*lsb} ad={4*lsb*6.667u*0.17u} as={4*lsb*6.667u*0.17u} pd={4*lsb*7.007u} ps={4*lsb*7.007u}  $ 4 LSB
xmc3   out g3 vss vss sg13_lv_nmos w={8*lsb*6.667u} l=0.5u ng={8*lsb} ad={8*lsb*6.667u*0.17u} as={8*lsb*6.667u*0.17u} pd={8*lsb*7.007u} ps={8*lsb*7.007u}  $ 8 LSB

* ---- gate switches ------------------------------------------------------------
* The code is static, so each cell is switched at its gate and the drain
* path carries no series switch that would eat headroom.
xi0n   b0n b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xi0p   b0n b0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ minimum inverter
xs0n   g0 b0  bias vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ pass gate, settles the gate in a few ns
xs0p   g0 b0n bias vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ pass gate
xs0d   g0 b0n vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the cell off

xi1n   b1n b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xi1p   b1n b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ minimum inverter
xs1n   g1 b1  bias vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ pass gate
xs1p   g1 b1n bias vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ pass gate
xs1d   g1 b1n vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the cell off

xi2n   b2n b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xi2p   b2n b2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ minimum inverter
xs2n   g2 b2  bias vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ pass gate
xs2p   g2 b2n bias vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ pass gate
xs2d   g2 b2n vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the cell off

xi3n   b3n b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter
xi3p   b3n b3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ minimum inverter
xs3n   g3 b3  bias vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ pass gate
xs3p   g3 b3n bias vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ pass gate
xs3d   g3 b3n vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the cell off

.ends tap_dac
