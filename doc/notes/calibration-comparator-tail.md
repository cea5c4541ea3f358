# comparator: preamp tail headroom

The preamp tail was first an lv nmos copy of the bias diode under an hv
cascode whose gate sat on vdd. At the typical corner the hv cascode needed
0.95 V of Vgs, which left the lv drain at 0.25 V, and the filtered clocks
sit near 1.2 V at the cold corner, leaving about 0.3 V under the input pair
for both devices. The tail was then moved to an hv nmos mirror fed from the
bias through an lv device, which cannot work, because an nmos sink cannot
feed an nmos diode, so the pair carried no current and the gain read zero.

The tail is now one hv nmos at 80 uA, mirrored from an hv diode that an
80 kohm rppd feeds from vcc. No lv device sees the tail, which reaches 1.6 V
at the replica's level. A DC sweep of the input level from 1.1 to 2.6 V
(schematic, cold and fast) kept a preamp gain of 5.8 to 6.7 with 10 kohm
loads, and 10.7 to 12.3 up to 2.4 V with the 20 kohm loads now used, with the
tail at 0.35 V for a 1.2 V input at the cold corner. The tail current follows
rppd and vcc, from about 80 uA at the cold corner to 120 uA at the fast one,
which only scales the gain.
