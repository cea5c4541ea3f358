# bias: vbn moves under tail kickback

`bias_tb` drives the drains of 100 mA of tail devices (1000 units on vbn)
with a 0.2 V, 5 GHz square wave, all in phase. At every corner vbn showed
16 to 17.5 mV of ripple and its mean rose by 9.6 to 11.1 mV, which raises
every tail current by a few percent while the kick lasts. The gate-drain
coupling of the bank charges the 20 pF of decoupling, and the reference
diode rectifies the ripple.

This is not fixed. The bench is harsher than the lane, where the tail drains
of differential stages move by tens of millivolts and not in phase. More
decoupling on vbn, or a separate vbn branch for the largest tails, would
reduce it if the lane shows the same shift.
