# Channel

## 1 Description

The channel is the project's own model of the board link behind the
transmitter. It is a differential pair of traces (the victim) with a second
pair beside it (the aggressor), four lines in a row in the order in_p, in_n,
agg_p, agg_n. `make_channel.py` builds it as an RLGC ladder from the per-metre
values in `channel.toml`, and `rlgc.py` computes the same uniform line
analytically so that the ladder can be checked against it. No compliance with
any standard is claimed.

The trace is 80 mm long and has a higher loss per metre than a board trace.
The short line keeps 200 lumped sections accurate up to 20 GHz while the loss
at 5 GHz is still 15 dB.

## 2 Ports

The subcircuit is `channel`. Its ports are listed in the following table in
netlist order.

| Port | Line end | Capacitance inside the subcircuit |
|---|---|---|
| in_p, in_n | victim, near end | none (the transmitter's pad block has its own 200 fF) |
| out_p, out_n | victim, far end | 200 fF per line (receiver pad and ESD) |
| agg_in_p, agg_in_n | aggressor, near end, driven | 200 fF per line |
| agg_out_p, agg_out_n | aggressor, far end | 200 fF per line |
| vss | return plane | |

The end capacitors are kit `cparasitic` instances, so they follow the kit's
capacitor corner (scale 0.9 at bcs and 1.1 at wcs). Nothing else in the
channel depends on the corner. Because in_n lies next to agg_p, most of the
aggressor's coupling lands on in_n.

## 3 Line values

The per-metre values of `channel.toml` are summarised in the following table.

| Quantity | Value |
|---|---|
| Length | 80 mm |
| Self inductance | 449 nH/m |
| Mutual inductance within a pair | 99 nH/m |
| Mutual inductance, in_n to agg_p | 62.2 nH/m |
| Mutual inductance, in_p to agg_p and in_n to agg_n | 12 nH/m |
| Mutual inductance, in_p to agg_n | 5 nH/m |
| Capacitance to ground | 110 pF/m |
| Capacitance within a pair | 15 pF/m |
| Capacitance, in_n to agg_p | 6 pF/m |
| DC resistance | 25 ohm/m |
| Skin coefficient | 0.02433 ohm/m/sqrt(Hz) (1.72 kohm/m at 5 GHz) |
| Loss tangent | 0.03 at 5 GHz |
| Odd-mode impedance of a pair | 50.0 ohm |
| Even-mode impedance of a pair | 70.6 ohm |
| Odd-mode delay | 0.56 ns |

Each conductor has the internal impedance sqrt(R_dc^2 + 2j f k^2), where k is
the skin coefficient. It equals R_dc at DC and tends to k sqrt(f) (1 + j) above
a few megahertz. The dielectric is a wideband Debye model, as described in
"Wideband frequency-domain characterization of FR-4 and time-domain causality"
(IEEE Transactions on Electromagnetic Compatibility, 2001), with relaxations
from 1 MHz to 1 THz. It is scaled so that the capacitance matrix holds and the
loss tangent is 0.03 at 5 GHz. G(f) then rises nearly in proportion to f, and
the capacitance falls by about 4.4 % a decade, as causality requires. The skin
coefficient was set for SDD21 = -15 dB at 5 GHz and the in_n to agg_p mutual
inductance for FEXT = -26 dB at 5 GHz, both on the analytic line.

## 4 Ladder

The ladder has 200 sections. Each section holds the external inductance of the
four lines, coupled by K elements, and each node holds the Maxwell capacitance
as capacitors to vss and between neighbouring lines. The loss is lumped at
every fourth section with four times the weight. Against a ladder with the loss
in every section, this cuts the circuit equations from 22,244 to 6,759 and the
40 ns pulse run from 61.5 s to 11.2 s, and moves SDD21 at 5 GHz by 0.03 dB
(ngspice runs of both netlists on the testbenches of `tests/test_channel.py`).

The series loss of a line is its DC resistance in series with eight parallel
R-L branches. Every capacitor at a lossy node carries five series R-C branches
beside it. The branch values come from a least-squares fit over 10 MHz to
30 GHz with fixed, log-spaced corners. The netlist contains plain R, L, C and K
elements only, apart from the kit capacitors at the line ends.

The size of the netlist and the accuracy of the fits are given in the
following table.

| Item | Value |
|---|---|
| Skin branches | 8, corners 3.16 MHz to 316 GHz, R(f) within 1.0 % |
| Dielectric branches | 5 per capacitor, corners 10 MHz to 40 GHz, tan delta within 3.9 % |
| Elements | 10,313 |
| Nodes | 4,355 |
| Inductors | 2,400 |
| ngspice circuit equations, pulse testbench | 6,759 |
| ngspice analysis time, 40 ns transient of the channel alone | 11.2 s |

The run time is that of the pulse testbench in `tests/test_channel.py` (one
thread, gear, 4 ps maximum step as in the lane, about 10,000 time points). A
40 ns PRBS transient through the same netlist took 13.6 s.

## 5 Analytic model

`rlgc.py` forms the per-metre series impedance Z(f) and shunt admittance Y(f)
of the four lines from the same values, decomposes ZY into modes, and builds
the 8-port admittance matrix of the uniform line from the modal propagation
constants. The end capacitances are added, the matrix is converted to
single-ended S-parameters at 50 ohm, and SDD21 and the FEXT are taken in mixed
mode. The analytic pulse response is the inverse FFT of SDD21 / 2 times the
spectrum of the open-circuit source.

## 6 Results

The figures below come from `python3 tests/test_channel.py build` with ngspice
45 and the kit's cap_typ capacitor corner. The far end is loaded with 50 ohm
per line, and 200 fF per line stands for the transmitter's pad at the near end.
The following table compares the ngspice .ac of the ladder with the analytic
line.

| Frequency | SDD21, analytic | SDD21, ngspice | FEXT, analytic | FEXT, ngspice |
|---|---|---|---|---|
| 1 GHz | -5.34 dB | -5.32 dB | -30.97 dB | -30.94 dB |
| 2.5 GHz | -9.43 dB | -9.46 dB | -26.16 dB | -26.19 dB |
| 5 GHz | -15.00 dB | -15.07 dB | -26.01 dB | -26.07 dB |
| 10 GHz | -23.44 dB | -23.60 dB | -29.12 dB | -29.25 dB |
| 20 GHz | -43.94 dB | -45.30 dB | -37.33 dB | -38.56 dB |

The pulse testbench drives one 100 ps UI with 20 ps linear edges, 0.5 V on
each line behind 50 ohm, and runs 40 ns. Its results are given in the
following table with the limits that the test applies.

| Check | Result | Limit |
|---|---|---|
| Peak, ngspice against analytic | 186.4 mV against 188.9 mV (-1.33 %) at 0.79 ns | 5 % |
| RMS difference over 0 to 5 ns | 0.45 % of the analytic peak | 1 % |
| SDD21 and FEXT phase at 5 GHz | 0.0 degrees | 10 degrees |
| SDD11 at 5 GHz without the near-end 200 fF | -27.53 dB against -27.68 dB | 2 dB |
| Aggressor driven at its far end, at 5 GHz | -36.60 dB | outside -26 +/- 1 dB |

With a 1 ps maximum step in place of 4 ps, the same testbench gave a peak error
of -0.44 % and an RMS difference of 0.08 %, so most of the pulse difference
comes from the transient integration rather than the ladder.

![SDD21 and FEXT of the ladder and the analytic line](../doc/img/channel_loss.png)

## 7 Build and test

The netlist is generated at build time and is never committed. The commands
follow, each with the make target that runs it.

```
python3 channel/make_channel.py channel/channel.toml build/channel/channel.sp    # make channel
python3 tests/test_channel.py build/channel-test                                 # make unit
python3 channel/plot_channel.py channel/channel.toml doc/img/channel_loss.png    # make plots
```

The generator and the test need Python 3.11 with numpy, and the test needs
ngspice on the path. The plot needs matplotlib (`python3 -m pip install
matplotlib`) and rewrites `doc/img/channel_loss.png`. The test writes its
netlist, decks and logs to `channel/test/` under the folder it is given, and
it fails when ngspice or the kit's capacitor library is missing.

Each fault in the following table was applied to a copy of `make_channel.py`,
and the test was run on that copy. Every fault failed at least the checks
listed.

| Fault in the generator | Checks that failed |
|---|---|
| out_p and out_n swapped | SDD21 and FEXT phase (180 degrees), pulse peak and RMS |
| Skin branches at twice their resistance | SDD21 at 5 GHz (-19.39 dB), FEXT, phases, pulse |
| Aggressor near and far ends swapped | FEXT at 5 GHz (-36.60 dB), FEXT phase |
| agg_p and agg_n swapped | FEXT phase (180 degrees) |
| Victim far-end capacitors at the near end | SDD11 without the near-end pad (-14.69 dB) |
| Victim near and far ends swapped | FEXT at 5 GHz, FEXT phase, SDD11 |

## 8 Limits

The fits hold from 10 MHz to 30 GHz only. At 20 GHz the ladder is 1.4 dB below
the analytic line. The lumping of the loss accounts for 0.6 dB of this, and the
section length and the fits for the rest. The return plane is ideal, so the model has no common-impedance
coupling through vss. The channel alone was run here. Its behaviour inside the
lane, and with the bcs and wcs capacitor corners, belongs to the lane
testbench and was not run as part of this work.
