# Typical calibration table set

These five tables are the plant of the logic bench, the loop tests and the
training tool's tests. They are the set that the blocks bench writes at the
typical corner (schematic, no mismatch), copied here by `make logic-tables`,
which runs `signoff sim signoff/lane.toml blocks --corner typical --samples 0`
and puts a first line on each table saying so.

The trim table's inputs are taken at the gates of the termination
comparator's preamp, after its swap switches. The duty tables' inputs are
the mean of each sensor's limiter outputs over whole clock periods, to which
its filter settles, with the swap ahead of the limiter. Both are wired as
the lane wires them, so that each comparator reads 1 when its loop asks for
a higher code.
