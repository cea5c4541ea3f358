# duty_sensor: residual at 50 % against the duty budget

The sensor averages each side of a clock pair, so it reads 0 V where the two
sides spend equal time above and below their mean, not where they cross. The
clock buffer's emitter followers rise faster than they fall, and the shape
differs by corner, so the two points part. In duty_sensor_tb (schematic,
codes 16, 32 and 48) the straight line through the sensor's output against
the measured crossing duty passes 0 V at 50.54 % on I at the fast corner
and at 49.45 % on Q at the fast_hot_low corner. The plan leaves 0.5 % of
duty error after correction for the whole loop, so these two exceed it
before the comparator offset is counted. The typical, slow, cold and
cold_high corners stay within 0.41 %.

No change is made yet. The residual is a fixed error per corner and does
not depend on mismatch, so the search lands one to two DCC codes off (a
code is 0.31 %). A sensor that compares the clock crossing itself, or the
duty of a limited copy of the clock, would remove it, at the cost of one more
clocked stage ahead of each filter.
