# cml_div2: follower swing above the CK band

In the first `cml_div2_tb` run at the typical corner the 2.5 GHz outputs
swung 387 mV peak to peak, against the CK level of 0.25 V with a tolerance
of 0.05 V. The latch loads were sized for 0.3 V at 1 mA, and the tails run
about 10% above nominal (see cml-tail-current.md), with some overshoot on
top.

The divider latch loads were reduced to 270 ohm at 1 mA (width `units *
0.1665u`), so the nominal swing is 0.27 V. The figures after the change are
in the `cml_div2_tb` results.
