# level_up: slow falling output at the slow corner

In level_up_tb at the slow corner (schematic) out fell 2.76 ns after the input,
so the window that was meant to read the static low level still caught the
edge and gave 0.28 V and 44 uA from vcc. The cross-coupled pull-ups
(sg13_hv_pmos, 0.3 um by 1 um) were so weak that the internal node rose
slowly once the pull-down let go.

The pull-ups are now 0.5 um by 0.6 um, still about 11 times weaker in w/l than
the pull-downs so that the cold corner (1.14 V on the hv nmos gates) can flip
the latch, and the bench holds each input level for 10 ns before reading it.
