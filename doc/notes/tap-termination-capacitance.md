# termination: pad capacitance above its 30 fF share

The first termination read 32 fF at code 0, 43 fF at the nominal code and
48 fF at code 15 in term_tb (schematic, typical corner), and the whole pad
node read 429 fF and 10.05 dB of return loss at the slow corner, with the
tap data at the crossing. Two parts of each trim switch reach the pad. An off
leg shows its drain junction almost in full, because its leg resistor is
small against the junction's reactance at 5 GHz. An on leg shows its gate
oxide, through the share of the leg that the switch takes.

Each switch gate is now fed through its own 20 kohm rppd. The trim is
static, so at 5 GHz the gate follows the channel and the oxide no longer
loads the leg. The switches were cut from 120 um to 90 um a pad with
l = 0.4 um, and the leg resistors shortened so that every leg keeps its
conductance. The pad metal was cut from 153 fF to 137 fF, so that pad and
ESD stay within their 200 fF at the wcs corner (217 fF before).

term_tb now pins the data of all five taps high and then low through their
own predrivers, with the far-end 100 ohm in place for the pad levels, and
takes that resistor's admittance out of the AC result. The pad node is the
imaginary part of the differential admittance at 5 GHz, per pad. The figures
below are schematic, at the code nearest 50 ohm.

| Corner | Code | Termination | Pad and ESD | Tap collectors, crossing | Pad node, worse state | Return loss, worse state |
|---|---|---|---|---|---|---|
| typical | 8 | 31.5 fF | 184 fF | 106 fF | 370.7 fF | 11.08 dB |
| slow | 2 | 32.6 fF | 200 fF | 122 fF | 450.7 fF | 9.55 dB |
| fast | 13 | 34.1 fF | 168 fF | 94 fF | 329.9 fF | 11.94 dB |
| cold | 4 | 29.0 fF | 196 fF | 113 fF | 386.9 fF | 10.73 dB |

The termination alone reads 25.5 fF at code 0 and 36.6 fF at code 15
(typical), and 31.8 fF and 37.6 fF (slow). At the codes in use it stays up
to 4 fF above its 30 fF share, and within it only at the cold corner. The
cold corner misses the 385 fF budget by 1.9 fF while its return loss holds.
Two crossed corners were also run: fast_mos_slow_rc gives 365.3 fF and
11.14 dB at code 6, and cold_high 383.8 fF and 10.74 dB at code 5.

The slow corner misses both the 385 fF budget and the 10 dB limit by far. The
parts measured one at a time add up to 388 fF there, and the rest comes from
the taps in the pinned state. With no tap cells the pinned node reads 275 fF,
so the five cells add 175 fF against the 125 fF budgeted. Driving the tap
bases from a 5 ohm source at the predriver levels, in place of the
predrivers, gives 406 fF, so about 44 fF is the base-collector capacitance of
the conducting tap transistor multiplied through the predriver's output
resistance and the transistor's gm. The remaining 18 fF comes with the
pinned bias itself: the conducting transistor's base-collector junction sits
about 0.34 V forward at 125 C, and the pads sit 0.24 V and 0.72 V below vcc
rather than at 0.5 V.

These trials were run on the pinned node at the slow corner (schematic,
operating point and one AC point):

| Change | Pad node | Return loss |
|---|---|---|
| none (as above) | 450.4 fF | 9.55 dB |
| predriver output 0.11 V lower | 440.1 fF | 9.70 dB |
| predriver level-shift nodes held to vcc by 50 fF a unit | 443.7 fF | 9.70 dB |
| main and +0.5 UI predrivers at 6 and 3 mA (over budget) | 435.9 fF | 9.80 dB |
| tap bases from 5 ohm at the predriver levels | 406.0 fF | 10.39 dB |

None of these reaches 385 fF. A lower predriver level also takes headroom
from the tap DAC drain at the cold corner, and more predriver current
breaks its budget, so neither was kept. The remaining candidates are in the
tap cell: neutralising capacitors from each data base to the opposite pad,
or a lower base-collector bias of the data pair at the hot corners.
