* ==============================================================================
* cmos_div2.sp : toggle flip-flop divider with active-low reset
* ==============================================================================

.subckt cmos_div2 ck rst_n q qb vdd vss

* ---- clock buffer --------------------------------------------------------------
* Every gate takes ck itself and one inverted copy, so q follows the rising
* edge after a transmission gate, the NAND and one driver.
xmckbp   ckb       ck        vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives four transmission gates
xmckbn   ckb       ck        vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half the pmos

* ---- master latch, open while ck is low ----------------------------------------
xmtg1n   nq        ckb       master   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ input gate
xmtg1p   nq        ck        master   vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ input gate
xmm1p    master_b  master    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives the slave gate and keeper
xmm1n    master_b  master    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half the pmos
xmkm1p   master_k  master_b  vdd      vdd  sg13_lv_pmos  w=0.3u   l=0.26u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper, loses to the input gate
xmkm1n   master_k  master_b  vss      vss  sg13_lv_nmos  w=0.3u   l=0.26u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
xmtg2n   master_k  ck        master   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ keeper gate
xmtg2p   master_k  ckb       master   vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ keeper gate

* ---- slave latch, open while ck is high ----------------------------------------
xmtg3n   master_b  ck        slave    vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ input gate, 2x for a fast slave
xmtg3p   master_b  ckb       slave    vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ input gate, 2x for a fast slave
* The NAND with rst_n holds state high, and so q low, while rst_n is low,
* with or without a clock.
xmnd1p   state     slave     vdd      vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ drives the q driver and feedback
xmnd2p   state     rst_n     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ reset pull-up, static
xmnd1n   state     slave     nand_mid vss  sg13_lv_nmos  w=3u     l=0.13u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ series pair, 2x the unit
xmnd2n   nand_mid  rst_n     vss      vss  sg13_lv_nmos  w=3u     l=0.13u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ series pair
xmks1p   slave_k   state     vdd      vdd  sg13_lv_pmos  w=0.3u   l=0.26u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
xmks1n   slave_k   state     vss      vss  sg13_lv_nmos  w=0.3u   l=0.26u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
xmtg4n   slave_k   ckb       slave    vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ keeper gate
xmtg4p   slave_k   ck        slave    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ keeper gate

* ---- feedback and output drivers -----------------------------------------------
xmfbp    nq        state     vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ feeds the master input and the qb driver
xmfbn    nq        state     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half the pmos
xmqp     q         state     vdd      vdd  sg13_lv_pmos  w=12u    l=0.13u  ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ up to sixteen mux clock inputs plus wire
xmqn     q         state     vss      vss  sg13_lv_nmos  w=6u     l=0.13u  ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ half the pmos
xmqbp    qb        nq        vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ lighter driver, qb is a spare output
xmqbn    qb        nq        vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ half the pmos

.ends cmos_div2
