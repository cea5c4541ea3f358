* ==============================================================================
* duty_settle_sweep.sp : coarse sweep and full-scale steps of duty_settle_tb
* ==============================================================================

* Generated, do not edit. Written by benches/blocks/duty_schedule.py, which
* also writes the segment table duty_settle_sweep.txt.

vcode0 code0_s 0 pwl(0.000n 0 32.200n 0 32.250n {vdd} 36.800n {vdd} 36.850n 0 166.000n 0
+ 166.050n {vdd})
vcode1 code1_s 0 pwl(0.000n 0 32.200n 0 32.250n {vdd} 36.800n {vdd} 36.850n 0 166.000n 0
+ 166.050n {vdd})
vcode2 code2_s 0 pwl(0.000n 0 32.200n 0 32.250n {vdd} 36.800n {vdd} 36.850n 0 166.000n 0
+ 166.050n {vdd})
vcode3 code3_s 0 pwl(0.000n 0 32.200n 0 32.250n {vdd} 36.800n {vdd} 36.850n 0 166.000n 0
+ 166.050n {vdd})
vcode4 code4_s 0 pwl(0.000n 0 27.600n 0 27.650n {vdd} 41.400n {vdd} 41.450n 0 166.000n 0
+ 166.050n {vdd})
vcode5 code5_s 0 pwl(0.000n 0 32.200n 0 32.250n {vdd} 46.000n {vdd} 46.050n 0 166.000n 0
+ 166.050n {vdd})
vswap swap_s 0 pwl(0.000n 0 2.400n 0 2.450n {vdd} 4.600n {vdd} 4.650n 0 7.000n 0
+ 7.050n {vdd} 9.200n {vdd} 9.250n 0 11.600n 0 11.650n {vdd} 13.800n {vdd}
+ 13.850n 0 16.200n 0 16.250n {vdd} 18.400n {vdd} 18.450n 0 20.800n 0
+ 20.850n {vdd} 23.000n {vdd} 23.050n 0 25.400n 0 25.450n {vdd} 27.600n {vdd}
+ 27.650n 0 30.000n 0 30.050n {vdd} 32.200n {vdd} 32.250n 0 34.600n 0
+ 34.650n {vdd} 36.800n {vdd} 36.850n 0 39.200n 0 39.250n {vdd} 41.400n {vdd}
+ 41.450n 0 43.800n 0 43.850n {vdd} 46.000n {vdd} 46.050n 0 286.000n 0
+ 286.050n {vdd})
