* ==============================================================================
* level_up.sp : static vdd-to-vcc level shifter for codes
* ==============================================================================

.subckt level_up in out out_b vdd vcc vss

* ---- input inverter on vdd ----------------------------------------------------
xmip  in_b  in    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ 2:1 over the nmos for a centred trip point
xmin  in_b  in    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ small, it drives one hv gate

* ---- cross-coupled core on vcc ---------------------------------------------------
* The pull-downs are 11x the pull-ups in w/l because at the cold corner the
* hv nmos sees only 1.14 V of gate drive against a full 2.375 V on the pmos.
xmnl  node_b in    vss  vss  sg13_hv_nmos w=4u    l=0.45u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  $ must win over the pmos at 1.14 V drive
xmnr  node   in_b  vss  vss  sg13_hv_nmos w=4u    l=0.45u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  $ same as the left pull-down
xmpl  node_b node  vcc  vcc  sg13_hv_pmos w=0.5u  l=0.6u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ weak pull-up, sets the slow edge
xmpr  node   node_b vcc  vcc  sg13_hv_pmos w=0.5u  l=0.6u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ weak pull-up, sets the slow edge

* ---- output buffers on vcc -------------------------------------------------------
xmop  out   node_b vcc  vcc  sg13_hv_pmos w=2u    l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ drives a few hv switch gates
xmon  out   node_b vss  vss  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ half the pmos, trip near vcc/2
xmobp out_b node   vcc  vcc  sg13_hv_pmos w=2u    l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ same as out
xmobn out_b node   vss  vss  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ same as out

.ends level_up
