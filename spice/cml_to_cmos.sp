* ==============================================================================
* cml_to_cmos.sp : AC-coupled CK-level clock to CMOS clock
* ==============================================================================

.subckt cml_to_cmos in_p in_n out vdd vcc vss

* vcc has no connection inside. It stays in the port list so that the
* converter keeps the lane's common port order.

* ---- p side: coupling and self-biased inverter ---------------------------------
xccp     in_p     gate_p    cap_cmim w=16u l=16u  $ about 380 fF, ten times the inverter input
xrfbp    gate_p   amp_p     vss  rhigh w=0.5u l=8u  $ about 24 kohm, corner well below 1.25 GHz
xmapp    amp_p     gate_p    vdd      vdd  sg13_lv_pmos  w=12u    l=0.13u  ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ gain stage, current sets the slew of a 0.25 V input
xmapn    amp_p     gate_p    vss      vss  sg13_lv_nmos  w=6u     l=0.13u  ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ half the pmos
xmbpp    sq_p      amp_p     vdd      vdd  sg13_lv_pmos  w=16u    l=0.13u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ second stage, taper of 3 to the output driver
xmbpn    sq_p      amp_p     vss      vss  sg13_lv_nmos  w=8u     l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ half the pmos

* ---- n side: coupling and self-biased inverter ---------------------------------
xccn     in_n     gate_n    cap_cmim w=16u l=16u  $ about 380 fF, ten times the inverter input
xrfbn    gate_n   amp_n     vss  rhigh w=0.5u l=8u  $ about 24 kohm, corner well below 1.25 GHz
xmanp    amp_n     gate_n    vdd      vdd  sg13_lv_pmos  w=12u    l=0.13u  ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ gain stage, current sets the slew of a 0.25 V input
xmann    amp_n     gate_n    vss      vss  sg13_lv_nmos  w=6u     l=0.13u  ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ half the pmos
xmbnp    sq_n      amp_n     vdd      vdd  sg13_lv_pmos  w=16u    l=0.13u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ second stage, taper of 3 to the output driver
xmbnn    sq_n      amp_n     vss      vss  sg13_lv_nmos  w=8u     l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ half the pmos

* ---- cross-coupled pair between the sides ------------------------------------
* Weak cross-coupled inverters pull both sides to cross together, which
* removes most of the duty error that one self-biased chain would have.
xmxpp    sq_p      sq_n      vdd      vdd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ a tenth of the stage it loads
xmxpn    sq_p      sq_n      vss      vss  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ half the pmos
xmxnp    sq_n      sq_p      vdd      vdd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ same as the other side
xmxnn    sq_n      sq_p      vss      vss  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ half the pmos

* ---- output driver -------------------------------------------------------------
* Three stages from in_n give the polarity of in_p. The p side drives an
* equal dummy so both sides cross together.
xmop     out       sq_n      vdd      vdd  sg13_lv_pmos  w=44u    l=0.13u  ng=1 as=14.96p ad=14.96p ps=88.68u pd=88.68u  $ 2.4:1 over the nmos to even out rise and fall
xmon     out       sq_n      vss      vss  sg13_lv_nmos  w=18u    l=0.13u  ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u  $ four muxes, a divider and wire, about 60 fF
xmdp     dummy     sq_p      vdd      vdd  sg13_lv_pmos  w=44u    l=0.13u  ng=1 as=14.96p ad=14.96p ps=88.68u pd=88.68u  $ dummy, same load on sq_p
xmdn     dummy     sq_p      vss      vss  sg13_lv_nmos  w=18u    l=0.13u  ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u  $ dummy

.ends cml_to_cmos
