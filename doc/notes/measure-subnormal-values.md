# lane_measure: subnormal values in ngspice output

The first lane waveform file was refused with "unparsable value
'1.4871376e-321'" on line 54. ngspice writes node voltages near zero as
subnormal numbers, and `strtod` flags their underflow with ERANGE, which the
reader took for a garbled field. The reader now accepts an underflow (a
value of magnitude under 1) and still refuses an overflow such as 1e+999.
Both cases are in `tests/cases/measure/`.
