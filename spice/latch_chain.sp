* ==============================================================================
* latch_chain.sp : five 3 mA latches making the half-UI copies
* ==============================================================================

.subckt latch_chain d_p d_n c1_p c1_n c2_p c2_n c3_p c3_n c4_p c4_n c5_p c5_n
+ q1_p q1_n q2_p q2_n q3_p q3_n q4_p q4_n q5_p q5_n vbn vcc vss

* ---- latches -----------------------------------------------------------------
X1     d_p  d_n  c1_p c1_n q1_p q1_n vbn vcc vss cml_latch units=30
X2     q1_p q1_n c2_p c2_n q2_p q2_n vbn vcc vss cml_latch units=30
X3     q2_p q2_n c3_p c3_n q3_p q3_n vbn vcc vss cml_latch units=30
X4     q3_p q3_n c4_p c4_n q4_p q4_n vbn vcc vss cml_latch units=30
X5     q4_p q4_n c5_p c5_n q5_p q5_n vbn vcc vss cml_latch units=30

* ---- wire estimates ----------------------------------------------------------
XW1p   q1_p vss cparasitic c=20f
XW1n   q1_n vss cparasitic c=20f
XW2p   q2_p vss cparasitic c=20f
XW2n   q2_n vss cparasitic c=20f
XW3p   q3_p vss cparasitic c=20f
XW3n   q3_n vss cparasitic c=20f
XW4p   q4_p vss cparasitic c=20f
XW4n   q4_n vss cparasitic c=20f
XW5p   q5_p vss cparasitic c=20f
XW5n   q5_n vss cparasitic c=20f

.ends latch_chain
