* ==============================================================================
* calibration.sp : termination replica, duty sensors and their comparators
* ==============================================================================

* Each comparator reads 1 when its loop asks for a higher code: the replica
* sits above rext while the termination is below 50 ohm, and a sensor's
* out_p sits above out_n while its pair's crossing duty is below 50 %. The
* shared swap exchanges the replica and rext ahead of the term comparator's
* preamp, and each clock pair ahead of its sensor's limiter, so the duty
* comparators keep their own swap straight.

.subckt calibration ki_p ki_n kq_p kq_n trim0 trim1 trim2 trim3 rext
+ cmp_strobe cmp_swap term_cmp dcc_cmp_i dcc_cmp_q vbn vdd vcc vss

* ---- strobe and swap to vcc levels -------------------------------------------
xls_stb  cmp_strobe stb stb_b vdd vcc vss level_up
xls_swp  cmp_swap   swp swp_b vdd vcc vss level_up

* ---- termination loop ----------------------------------------------------------
xrep     rep rext trim0 trim1 trim2 trim3 vbn vdd vcc vss term_replica
xcmp_t   rep rext swp swp_b stb term_cmp vbn vdd vcc vss comparator

* ---- duty loops ------------------------------------------------------------------
xsen_i   ki_p ki_n swp swp_b si_p si_n vbn vcc vss duty_sensor
xsen_q   kq_p kq_n swp swp_b sq_p sq_n vbn vcc vss duty_sensor
xcmp_i   si_p si_n vss vcc stb dcc_cmp_i vbn vdd vcc vss comparator
xcmp_q   sq_p sq_n vss vcc stb dcc_cmp_q vbn vdd vcc vss comparator

* ---- wire estimates ------------------------------------------------------------
xw_rep   rep   vss cparasitic c=10f    $ 50 um from the replica to its comparator
xw_rext  rext  vss cparasitic c=20f    $ 100 um from the bench resistor's pad
xw_si_p  si_p  vss cparasitic c=5f     $ sensor beside its comparator
xw_si_n  si_n  vss cparasitic c=5f     $ sensor beside its comparator
xw_sq_p  sq_p  vss cparasitic c=5f     $ sensor beside its comparator
xw_sq_n  sq_n  vss cparasitic c=5f     $ sensor beside its comparator
xw_stb   stb   vss cparasitic c=20f    $ strobe to three comparators
xw_swp   swp   vss cparasitic c=20f    $ swap to the replica's comparator and both sensors
xw_swp_b swp_b vss cparasitic c=20f    $ swap to the replica's comparator and both sensors

.ends calibration
