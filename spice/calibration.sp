* ==============================================================================
* calibration.sp : termination replica, duty sensors and their comparators
* ==============================================================================

* Each comparator reads 1 when its loop asks for a higher code: the replica
* sits above rext while the termination is below 50 ohm, and a sensor's
* out_p sits above out_n while its pair's crossing duty is below 50 %. The
* shared swap exchanges the replica and rext ahead of the term comparator's
* preamp, and each clock pair ahead of its sensor's limiter, so the duty
* comparators keep their own swap straight.

* ==============================================================================
* Termination loop
* ==============================================================================

.subckt term_loop trim0 trim1 trim2 trim3 rext swp swp_b stb term_cmp vbn vdd vcc vss
xrep     rep rext trim0 trim1 trim2 trim3 vbn vdd vcc vss term_replica
xcmp     rep rext swp swp_b stb term_cmp vbn vdd vcc vss comparator
xw_rep   rep   vss cparasitic c=10f    $ 50 um from the replica to its comparator
xw_rext  rext  vss cparasitic c=20f    $ 100 um from the bench resistor's pad
.ends term_loop

* ==============================================================================
* Duty loop of one clock pair
* ==============================================================================

.subckt duty_loop k_p k_n swp swp_b stb dcc_cmp vbn vdd vcc vss
xsen     k_p k_n swp swp_b s_p s_n vbn vcc vss duty_sensor
xcmp     s_p s_n vss vcc stb dcc_cmp vbn vdd vcc vss comparator
xw_s_p   s_p   vss cparasitic c=5f     $ sensor beside its comparator
xw_s_n   s_n   vss cparasitic c=5f     $ sensor beside its comparator
.ends duty_loop

* ==============================================================================
* Both loops, strobe and swap
* ==============================================================================

.subckt calibration ki_p ki_n kq_p kq_n trim0 trim1 trim2 trim3 rext
+ cmp_strobe cmp_swap term_cmp dcc_cmp_i dcc_cmp_q vbn vdd vcc vss
xls_stb  cmp_strobe stb stb_b vdd vcc vss level_up
xls_swp  cmp_swap   swp swp_b vdd vcc vss level_up
xterm    trim0 trim1 trim2 trim3 rext swp swp_b stb term_cmp vbn vdd vcc vss term_loop
xduty_i  ki_p ki_n swp swp_b stb dcc_cmp_i vbn vdd vcc vss duty_loop
xduty_q  kq_p kq_n swp swp_b stb dcc_cmp_q vbn vdd vcc vss duty_loop
xw_stb   stb   vss cparasitic c=20f    $ strobe to three comparators
xw_swp   swp   vss cparasitic c=20f    $ swap to the replica's comparator and both sensors
xw_swp_b swp_b vss cparasitic c=20f    $ swap to the replica's comparator and both sensors
.ends calibration
