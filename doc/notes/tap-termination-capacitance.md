# termination: pad capacitance above its 30 fF share

## 1 First termination

The first termination read 32 fF at code 0, 43 fF at the nominal code and
48 fF at code 15 in term_tb (schematic, typical corner), and the whole pad
node read 429 fF and 10.05 dB of return loss at the slow corner. Two parts of
each trim switch reach the pad. An off leg shows its drain junction almost in
full, because its leg resistor is small against the junction's reactance at
5 GHz. An on leg shows its gate oxide, through the share of the leg that the
switch takes.

Each switch gate was then fed through a 20 kohm rppd, the switches were cut
from 120 um to 90 um a pad, and the pad metal from 153 fF to 137 fF. The
whole pad node still read 450.7 fF and 9.55 dB at the slow corner with every
tap at full scale, and the tap cells took 175 fF of it against 125 fF
budgeted. The trials on the tap side are kept in section 4.

## 2 Gate feeds shared by both pads

The four gate resistors were shared by the two pads. For a differential
signal the shared gate node is driven equally from both sides and sits at AC
ground, so each on leg again loaded its pad with its gate oxide. The
single-ended reading of term_tb, with one pad driven, did not show it. Each
pad now has its own four gate resistors, so the gates follow the channel in
both modes. With the termination of section 3, term_tb at the slow corner
(schematic) gives the figures below for both feeds, the shared one built in
a copy of the project for this run alone.

| Gate feed | Termination, code 4 | Pad node, worse state | Return loss, worse state |
|---|---|---|---|
| shared by both pads | 38.0 fF | 457.2 fF | 9.44 dB |
| one per pad | 31.6 fF | 444.0 fF | 9.68 dB |

## 3 Termination at the 3.3 % step

The step was raised from 2.5 % to 3.3 % (note "termination: trim step against
the corners and the comparator offset"), so the switches grew from 90 um to
132 um a pad. The LSB switch has two fingers and the others 4, 8 and 16, so
every drain diffusion is shared by two fingers. The leg resistors are 0.5 um
strips, which hold their area to 9 um2 a pad.

term_tb reads the termination alone at one pad, held at 10 mA, as the
imaginary part of its admittance at 5 GHz. The pad node is read with every
tap at full scale and one sign, both data states, through the taps' own
predrivers, and the trim bits come through level_up. The figures below are
schematic, from `signoff sim benches/blocks/output.toml term_tb` at the code
nearest 50 ohm.

| Corner | Code | Termination, that code | Code 0 | Code 15 | Pad and ESD | Tap collectors, crossing | Pad node, worse state | Return loss, worse state |
|---|---|---|---|---|---|---|---|---|
| typical | 9 | 34.0 fF | 20.4 fF | 42.0 fF | 184 fF | 106 fF | 370.4 fF | 11.04 dB |
| slow | 4 | 31.6 fF | 26.8 fF | 43.2 fF | 200 fF | 122 fF | 444.0 fF | 9.68 dB |
| fast | 12 | 36.3 fF | 15.8 fF | 41.1 fF | 168 fF | 94 fF | 330.1 fF | 11.99 dB |
| cold | 6 | 30.1 fF | 21.0 fF | 42.0 fF | 196 fF | 113 fF | 383.8 fF | 10.74 dB |
| cold_high | 6 | 29.1 fF | 19.6 fF | 42.0 fF | 196 fF | 113 fF | 379.8 fF | 10.86 dB |
| fast_hot_low | 11 | 37.9 fF | 23.3 fF | 42.3 fF | 172 fF | 103 fF | 409.3 fF | 10.38 dB |
| fast_mos_slow_rc | 7 | 28.6 fF | 16.3 fF | 41.0 fF | 198 fF | 96 fF | 363.3 fF | 11.21 dB |
| slow_mos_fast_rc | 11 | 39.0 fF | 25.5 fF | 43.1 fF | 170 fF | 115 fF | 385.9 fF | 10.78 dB |

At the code in use the termination stays within its 40 fF share at every
corner (39.0 fF at slow_mos_fast_rc). Code 15 reads 41.0 to 43.2 fF, and a
loop only lands there when it flags. With the gate fed per pad, the slow pad
node fell from 450.7 fF to 444.0 fF although the switches are wider. It is
still over the 400 fF budget and under 10 dB, and fast_hot_low (409.3 fF)
and slow_mos_fast_rc (385.9 fF) also exceed 385 fF. The rest of the excess
lies in the tap cells (section 4).

## 4 Trials on the tap side

The trials below were run on the pinned node at the slow corner with the
first termination (schematic, operating point and one AC point).

| Change | Pad node | Return loss |
|---|---|---|
| none | 450.4 fF | 9.55 dB |
| predriver output 0.11 V lower | 440.1 fF | 9.70 dB |
| predriver level-shift nodes held to vcc by 50 fF a unit | 443.7 fF | 9.70 dB |
| main and +0.5 UI predrivers at 6 and 3 mA (over budget) | 435.9 fF | 9.80 dB |
| tap bases from 5 ohm at the predriver levels | 406.0 fF | 10.39 dB |

With no tap cells the pinned node read 275 fF, so the five cells add 175 fF.
About 44 fF is the base-collector capacitance of the conducting tap
transistor multiplied through the predriver's output resistance, and 18 fF
comes with the pinned bias, where the conducting base-collector junction
sits about 0.34 V forward at 125 C.
