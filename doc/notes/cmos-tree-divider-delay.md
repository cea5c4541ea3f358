# cmos_tree: divider delay ate the third-stage setup margin

The first cmos_tree_tb run (typical, schematic) showed the 625 MHz clock 312 ps
after the 1.25 GHz rising edge and clk_word a further 426 ps later. The
second-stage outputs then changed 496 ps after each third-stage capture edge,
which leaves 304 ps of setup at typical. Because that delay scales with the
CMOS corner, the margin would have closed at the slow corner.

The divider had six gate delays from ck to q (two clock inverters, the slave
gate, a NOR, a feedback inverter and the driver). It was rebuilt with ck and
one inverted copy on every gate, a NAND reset in the slave, and q driven
straight from the slave state, which leaves a gate, the NAND and the driver.
