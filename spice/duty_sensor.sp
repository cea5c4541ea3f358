* ==============================================================================
* duty_sensor.sp : two-pole RC filter on one clock pair
* ==============================================================================

* The outputs feed comparator gates only, so no DC current flows in any
* resistor and their mismatch adds no offset. Two poles near 3 ns leave about
* 0.1 mV of 5 GHz ripple and settle to 0.1 mV in about 30 ns, well inside the
* sequencer's wait. The comparator's input adds about 0.25 pF to the second
* pole's capacitor.

.subckt duty_sensor ck_p ck_n out_p out_n vss

* ---- first pole, 5 kohm and 0.6 pF ----------------------------------------------
xr1p   ck_p  m_p   vss rppd w=0.5u l=9.4u               $ 5 kohm, a light load beside the tap clock pairs
xr1n   ck_n  m_n   vss rppd w=0.5u l=9.4u               $ as xr1p
xc1p   m_p   vss       cap_cmim w=19.5u l=19.5u         $ 0.6 pF
xc1n   m_n   vss       cap_cmim w=19.5u l=19.5u         $ as xc1p

* ---- second pole, 10 kohm and 0.1 pF --------------------------------------------------
xr2p   m_p   out_p vss rppd w=0.5u l=19u                $ 10 kohm, twice the first so it barely loads it
xr2n   m_n   out_n vss rppd w=0.5u l=19u                $ as xr2p
xc2p   out_p vss       cap_cmim w=7.8u l=7.8u           $ 0.1 pF
xc2n   out_n vss       cap_cmim w=7.8u l=7.8u           $ as xc2p

.ends duty_sensor
