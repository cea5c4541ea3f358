* ==============================================================================
* latch_chain.sp : five 3 mA latches making the half-UI copies
* ==============================================================================

.subckt latch_chain d_p d_n c1_p c1_n c2_p c2_n c3_p c3_n c4_p c4_n c5_p c5_n
+ q1_p q1_n q2_p q2_n q3_p q3_n q4_p q4_n q5_p q5_n vbn vcc vss

* ---- latches -----------------------------------------------------------------
X1     d_p  d_n  c1_p c1_n q1_p q1_n vbn vcc vss cml_latch units=30  $ 3 mA, sets the 50 ps copy delay
X2     q1_p q1_n c2_p c2_n q2_p q2_n vbn vcc vss cml_latch units=30  $ 3 mA, sets the 50 ps copy delay
X3     q2_p q2_n c3_p c3_n q3_p q3_n vbn vcc vss cml_latch units=30  $ 3 mA, sets the 50 ps copy delay
X4     q3_p q3_n c4_p c4_n q4_p q4_n vbn vcc vss cml_latch units=30  $ 3 mA, sets the 50 ps copy delay
X5     q4_p q4_n c5_p c5_n q5_p q5_n vbn vcc vss cml_latch units=30  $ 3 mA, sets the 50 ps copy delay

* ---- wire estimates ----------------------------------------------------------
XW1p   q1_p vss cparasitic c=20f   $ 100 um to the next latch and a pre-driver
XW1n   q1_n vss cparasitic c=20f   $ 100 um to the next latch and a pre-driver
XW2p   q2_p vss cparasitic c=20f   $ 100 um to the next latch and a pre-driver
XW2n   q2_n vss cparasitic c=20f   $ 100 um to the next latch and a pre-driver
XW3p   q3_p vss cparasitic c=20f   $ 100 um to the next latch and a pre-driver
XW3n   q3_n vss cparasitic c=20f   $ 100 um to the next latch and a pre-driver
XW4p   q4_p vss cparasitic c=20f   $ 100 um to the next latch and a pre-driver
XW4n   q4_n vss cparasitic c=20f   $ 100 um to the next latch and a pre-driver
XW5p   q5_p vss cparasitic c=20f   $ 100 um to its pre-driver
XW5n   q5_n vss cparasitic c=20f   $ 100 um to its pre-driver

.ends latch_chain
