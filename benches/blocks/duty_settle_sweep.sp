* ==============================================================================
* duty_settle_sweep.sp : coarse sweep and full-scale steps of duty_settle_tb
* ==============================================================================

* Generated, do not edit. Written by benches/blocks/duty_schedule.py, which
* also writes the segment table duty_settle_sweep.txt.

vcode0 code0_s 0 pwl(0.000n 0 36.000n 0 36.050n {vdd} 40.000n {vdd} 40.050n 0 160.000n 0
+ 160.050n {vdd})
vcode1 code1_s 0 pwl(0.000n 0 36.000n 0 36.050n {vdd} 40.000n {vdd} 40.050n 0 160.000n 0
+ 160.050n {vdd})
vcode2 code2_s 0 pwl(0.000n 0 36.000n 0 36.050n {vdd} 40.000n {vdd} 40.050n 0 160.000n 0
+ 160.050n {vdd})
vcode3 code3_s 0 pwl(0.000n 0 36.000n 0 36.050n {vdd} 40.000n {vdd} 40.050n 0 160.000n 0
+ 160.050n {vdd})
vcode4 code4_s 0 pwl(0.000n 0 24.000n 0 24.050n {vdd} 28.000n {vdd} 28.050n 0 32.000n 0
+ 32.050n {vdd} 40.000n {vdd} 40.050n 0 160.000n 0 160.050n {vdd})
vcode5 code5_s 0 pwl(0.000n 0 28.000n 0 28.050n {vdd} 40.000n {vdd} 40.050n 0 160.000n 0
+ 160.050n {vdd})
vswap swap_s 0 pwl(0.000n 0 2.000n 0 2.050n {vdd} 4.000n {vdd} 4.050n 0 6.000n 0
+ 6.050n {vdd} 8.000n {vdd} 8.050n 0 10.000n 0 10.050n {vdd} 12.000n {vdd}
+ 12.050n 0 14.000n 0 14.050n {vdd} 16.000n {vdd} 16.050n 0 18.000n 0
+ 18.050n {vdd} 20.000n {vdd} 20.050n 0 22.000n 0 22.050n {vdd} 24.000n {vdd}
+ 24.050n 0 26.000n 0 26.050n {vdd} 28.000n {vdd} 28.050n 0 30.000n 0
+ 30.050n {vdd} 32.000n {vdd} 32.050n 0 34.000n 0 34.050n {vdd} 36.000n {vdd}
+ 36.050n 0 38.000n 0 38.050n {vdd} 40.000n {vdd} 40.050n 0 280.000n 0
+ 280.050n {vdd})
