* ==============================================================================
* duty_sensor_sweep.sp : DCC code sweep of duty_sensor_tb
* ==============================================================================

* Generated, do not edit. Written by benches/blocks/duty_schedule.py, which
* also writes the segment table duty_sensor_sweep.txt.

vcode0 code0_s 0 pwl(0.000n 0 36.800n 0 36.850n {vdd} 41.400n {vdd} 41.450n 0 46.000n 0
+ 46.050n {vdd} 50.600n {vdd} 50.650n 0 55.200n 0 55.250n {vdd} 59.800n {vdd}
+ 59.850n 0 64.400n 0 64.450n {vdd} 69.000n {vdd} 69.050n 0 73.600n 0
+ 73.650n {vdd} 82.800n {vdd} 82.850n 0 101.200n 0 101.250n {vdd} 105.800n {vdd}
+ 105.850n 0 110.400n 0 110.450n {vdd} 115.000n {vdd} 115.050n 0 119.600n 0
+ 119.650n {vdd} 124.200n {vdd} 124.250n 0)
vcode1 code1_s 0 pwl(0.000n 0 36.800n 0 36.850n {vdd} 41.400n {vdd} 41.450n 0 50.600n 0
+ 50.650n {vdd} 59.800n {vdd} 59.850n 0 69.000n 0 69.050n {vdd} 82.800n {vdd}
+ 82.850n 0 96.600n 0 96.650n {vdd} 101.200n {vdd} 101.250n 0 110.400n 0
+ 110.450n {vdd} 119.600n {vdd} 119.650n 0)
vcode2 code2_s 0 pwl(0.000n 0 36.800n 0 36.850n {vdd} 41.400n {vdd} 41.450n 0 59.800n 0
+ 59.850n {vdd} 82.800n {vdd} 82.850n 0 96.600n 0 96.650n {vdd} 110.400n {vdd}
+ 110.450n 0)
vcode3 code3_s 0 pwl(0.000n 0 27.600n 0 27.650n {vdd} 32.200n {vdd} 32.250n 0 41.400n 0
+ 41.450n {vdd} 87.400n {vdd} 87.450n 0 92.000n 0 92.050n {vdd} 96.600n {vdd}
+ 96.650n 0)
vcode4 code4_s 0 pwl(0.000n 0 32.200n 0 32.250n {vdd} 92.000n {vdd} 92.050n 0)
vcode5 code5_s 0 pwl(0.000n 0 78.200n 0 78.250n {vdd})
vswap swap_s 0 pwl(0.000n 0 2.400n 0 2.450n {vdd} 4.600n {vdd} 4.650n 0 7.000n 0
+ 7.050n {vdd} 9.200n {vdd} 9.250n 0 11.600n 0 11.650n {vdd} 13.800n {vdd}
+ 13.850n 0 16.200n 0 16.250n {vdd} 18.400n {vdd} 18.450n 0 20.800n 0
+ 20.850n {vdd} 23.000n {vdd} 23.050n 0 25.400n 0 25.450n {vdd} 27.600n {vdd}
+ 27.650n 0 30.000n 0 30.050n {vdd} 32.200n {vdd} 32.250n 0 34.600n 0
+ 34.650n {vdd} 36.800n {vdd} 36.850n 0 39.200n 0 39.250n {vdd} 41.400n {vdd}
+ 41.450n 0 43.800n 0 43.850n {vdd} 46.000n {vdd} 46.050n 0 48.400n 0
+ 48.450n {vdd} 50.600n {vdd} 50.650n 0 53.000n 0 53.050n {vdd} 55.200n {vdd}
+ 55.250n 0 57.600n 0 57.650n {vdd} 59.800n {vdd} 59.850n 0 62.200n 0
+ 62.250n {vdd} 64.400n {vdd} 64.450n 0 66.800n 0 66.850n {vdd} 69.000n {vdd}
+ 69.050n 0 71.400n 0 71.450n {vdd} 73.600n {vdd} 73.650n 0 76.000n 0
+ 76.050n {vdd} 78.200n {vdd} 78.250n 0 80.600n 0 80.650n {vdd} 82.800n {vdd}
+ 82.850n 0 85.200n 0 85.250n {vdd} 87.400n {vdd} 87.450n 0 89.800n 0
+ 89.850n {vdd} 92.000n {vdd} 92.050n 0 94.400n 0 94.450n {vdd} 96.600n {vdd}
+ 96.650n 0 99.000n 0 99.050n {vdd} 101.200n {vdd} 101.250n 0 103.600n 0
+ 103.650n {vdd} 105.800n {vdd} 105.850n 0 108.200n 0 108.250n {vdd} 110.400n {vdd}
+ 110.450n 0 112.800n 0 112.850n {vdd} 115.000n {vdd} 115.050n 0 117.400n 0
+ 117.450n {vdd} 119.600n {vdd} 119.650n 0 122.000n 0 122.050n {vdd} 124.200n {vdd}
+ 124.250n 0 126.600n 0 126.650n {vdd})
