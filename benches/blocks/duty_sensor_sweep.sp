* ==============================================================================
* duty_sensor_sweep.sp : DCC code sweep of duty_sensor_tb
* ==============================================================================

* Generated, do not edit. Written by benches/blocks/duty_schedule.py, which
* also writes the segment table duty_sensor_sweep.txt.

vcode0 code0_s 0 pwl(0.000n 0 32.000n 0 32.050n {vdd} 36.000n {vdd} 36.050n 0 40.000n 0
+ 40.050n {vdd} 44.000n {vdd} 44.050n 0 48.000n 0 48.050n {vdd} 52.000n {vdd}
+ 52.050n 0 56.000n 0 56.050n {vdd} 60.000n {vdd} 60.050n 0 64.000n 0
+ 64.050n {vdd} 68.000n {vdd} 68.050n 0 72.000n 0 72.050n {vdd} 76.000n {vdd}
+ 76.050n 0 80.000n 0 80.050n {vdd} 84.000n {vdd} 84.050n 0 88.000n 0
+ 88.050n {vdd} 92.000n {vdd} 92.050n 0 108.000n 0 108.050n {vdd})
vcode1 code1_s 0 pwl(0.000n 0 32.000n 0 32.050n {vdd} 36.000n {vdd} 36.050n 0 44.000n 0
+ 44.050n {vdd} 52.000n {vdd} 52.050n 0 60.000n 0 60.050n {vdd} 68.000n {vdd}
+ 68.050n 0 76.000n 0 76.050n {vdd} 84.000n {vdd} 84.050n 0 92.000n 0
+ 92.050n {vdd} 96.000n {vdd} 96.050n 0 108.000n 0 108.050n {vdd})
vcode2 code2_s 0 pwl(0.000n 0 32.000n 0 32.050n {vdd} 36.000n {vdd} 36.050n 0 52.000n 0
+ 52.050n {vdd} 68.000n {vdd} 68.050n 0 84.000n 0 84.050n {vdd} 96.000n {vdd}
+ 96.050n 0 108.000n 0 108.050n {vdd})
vcode3 code3_s 0 pwl(0.000n 0 24.000n 0 24.050n {vdd} 28.000n {vdd} 28.050n 0 36.000n 0
+ 36.050n {vdd} 68.000n {vdd} 68.050n 0 96.000n 0 96.050n {vdd} 100.000n {vdd}
+ 100.050n 0 104.000n 0 104.050n {vdd})
vcode4 code4_s 0 pwl(0.000n 0 28.000n 0 28.050n {vdd} 68.000n {vdd} 68.050n 0 100.000n 0
+ 100.050n {vdd})
vcode5 code5_s 0 pwl(0.000n 0 68.000n 0 68.050n {vdd})
vswap swap_s 0 pwl(0.000n 0 2.000n 0 2.050n {vdd} 4.000n {vdd} 4.050n 0 6.000n 0
+ 6.050n {vdd} 8.000n {vdd} 8.050n 0 10.000n 0 10.050n {vdd} 12.000n {vdd}
+ 12.050n 0 14.000n 0 14.050n {vdd} 16.000n {vdd} 16.050n 0 18.000n 0
+ 18.050n {vdd} 20.000n {vdd} 20.050n 0 22.000n 0 22.050n {vdd} 24.000n {vdd}
+ 24.050n 0 26.000n 0 26.050n {vdd} 28.000n {vdd} 28.050n 0 30.000n 0
+ 30.050n {vdd} 32.000n {vdd} 32.050n 0 34.000n 0 34.050n {vdd} 36.000n {vdd}
+ 36.050n 0 38.000n 0 38.050n {vdd} 40.000n {vdd} 40.050n 0 42.000n 0
+ 42.050n {vdd} 44.000n {vdd} 44.050n 0 46.000n 0 46.050n {vdd} 48.000n {vdd}
+ 48.050n 0 50.000n 0 50.050n {vdd} 52.000n {vdd} 52.050n 0 54.000n 0
+ 54.050n {vdd} 56.000n {vdd} 56.050n 0 58.000n 0 58.050n {vdd} 60.000n {vdd}
+ 60.050n 0 62.000n 0 62.050n {vdd} 64.000n {vdd} 64.050n 0 66.000n 0
+ 66.050n {vdd} 68.000n {vdd} 68.050n 0 70.000n 0 70.050n {vdd} 72.000n {vdd}
+ 72.050n 0 74.000n 0 74.050n {vdd} 76.000n {vdd} 76.050n 0 78.000n 0
+ 78.050n {vdd} 80.000n {vdd} 80.050n 0 82.000n 0 82.050n {vdd} 84.000n {vdd}
+ 84.050n 0 86.000n 0 86.050n {vdd} 88.000n {vdd} 88.050n 0 90.000n 0
+ 90.050n {vdd} 92.000n {vdd} 92.050n 0 94.000n 0 94.050n {vdd} 96.000n {vdd}
+ 96.050n 0 98.000n 0 98.050n {vdd} 100.000n {vdd} 100.050n 0 102.000n 0
+ 102.050n {vdd} 104.000n {vdd} 104.050n 0 106.000n 0 106.050n {vdd} 108.000n {vdd}
+ 108.050n 0 110.000n 0 110.050n {vdd})
