* ==============================================================================
* bias.sp : reference diode and decoupling for vbn
* ==============================================================================

.subckt bias iref vbn vss

* ---- reference ---------------------------------------------------------------
XMref  iref iref vss  vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m=1
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ the lane's 100 uA reference device

* ---- filter ------------------------------------------------------------------
* The series resistor and the capacitors hold vbn while the tail drains kick
* the many gates on it. No DC current flows here, so vbn equals the diode gate.
XRf    iref vbn  vss  rppd  w=1u   l=3.6u               $ about 1 kohm, pole near 8 MHz with 20 pF
XC1    vbn  vss       cap_cmim  w=58u  l=58u            $ 5 pF each, four make 20 pF
XC2    vbn  vss       cap_cmim  w=58u  l=58u            $ as XC1
XC3    vbn  vss       cap_cmim  w=58u  l=58u            $ as XC1
XC4    vbn  vss       cap_cmim  w=58u  l=58u            $ as XC1

.ends bias
