# clock_buffer: CK high above the tap budget at the cold corner

`clock_buffer_tb` at the cold corner gave a CK high level of 1.397 V with a
25 ohm common-mode resistor above the limiting-stage loads. The tap clock
pair base is budgeted at about 1.325 V there (Vbc of the tap clock pair at
most +0.3 V), so the level was 70 mV too high.

The common-mode resistor `XRcm` was raised to 60 ohm, which lowers both
outputs by 120 mV at 2 mA. The lowest emitter node of the bench tap clock
pair (Nx 13 at 13 mA) stayed at 0.38 V at the cold corner before the change,
so the 70 mV taken from it leaves it well above the 0.15 V needed by the tap
DAC.
