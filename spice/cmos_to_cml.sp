* ==============================================================================
* cmos_to_cml.sp : CMOS stream to CML, cascoded lv pair
* ==============================================================================

.subckt cmos_to_cml in out_p out_n vbn vdd vcc vss

* ---- phase splitter ------------------------------------------------------------
* The always-on transmission gate matches the inverter delay, so both pair gates
* cross together and the CML crossing stays near the CMOS mid-point.
xminp    in_i      in        vdd      vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ one stage only, keeps the launch path short
xminn    in_i      in        vss      vss  sg13_lv_nmos  w=4u     l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ half the pmos
xmdrvp   in_t      in_i      vdd      vdd  sg13_lv_pmos  w=10u    l=0.13u  ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ drives one 15 fF pair gate
xmdrvn   in_t      in_i      vss      vss  sg13_lv_nmos  w=5u     l=0.13u  ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ half the pmos
xmtgn    in_i      vdd       in_b     vss  sg13_lv_nmos  w=4u     l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ on-resistance matched to the inverter delay
xmtgp    in_i      vss       in_b     vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ on-resistance matched to the inverter delay

* ---- cascode bias ---------------------------------------------------------------
* The hv cascodes hold the lv pair drains near 0.45 V, because an hv pair
* alone needs about 140 um per mA at 1.14 V of gate drive.
xrcas    vcc      cas       vss  rppd w=0.5u l=21u  $ about 11 kohm, 100 uA into the diode stack
xmcasd   cas       cas       cas_low  vss  sg13_hv_nmos  w=2u     l=0.45u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ tenth of a cascode, same current density
xmcasl   cas_low   cas_low   vss      vss  sg13_lv_nmos  w=4u     l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ wide for a low Vgs, sets the pair drain level
xccas    cas      vss       cap_cmim w=10u l=10u  $ about 150 fF, holds cas while the pair switches

* ---- switching pair, cascodes and loads ---------------------------------------
xmpairl  mid_n     in_t      tail     vss  sg13_lv_nmos  w=10u    l=0.13u  ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u  $ switches 1 mA with 0.6 V of gate drive
xmpairr  mid_p     in_b      tail     vss  sg13_lv_nmos  w=10u    l=0.13u  ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u  $ matched to the left device
xmcasn   out_n     cas       mid_n    vss  sg13_hv_nmos  w=20u    l=0.45u  ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u  $ hv because the drain sits at vcc
xmcasp   out_p     cas       mid_p    vss  sg13_hv_nmos  w=20u    l=0.45u  ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u  $ matched to the other cascode
* Small bleeds keep the off cascode conducting, so its source never drifts
* up to the lv drain limit.
xmbleedl mid_n     vbn       vss      vss  sg13_lv_nmos  w=2u     l=0.5u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 20 uA bleed
xmbleedr mid_p     vbn       vss      vss  sg13_lv_nmos  w=2u     l=0.5u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 20 uA bleed
xrloadl  vcc      out_n     vss  rppd w=2u l=2.2u  $ 300 ohm, 0.3 V swing at 1 mA
xrloadr  vcc      out_p     vss  rppd w=2u l=2.2u  $ 300 ohm, 0.3 V swing at 1 mA

* ---- tail --------------------------------------------------------------------
xmtail   tail      vbn       vss      vss  sg13_lv_nmos  w=10u    l=0.5u   ng=2 m=10 as=3.4p ad=1.7p ps=21.36u pd=10.68u  $ ten times the 100 uA reference, 1 mA

.ends cmos_to_cml
