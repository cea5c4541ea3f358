# Model pulses from the spacing runs

## Problem

The link model needs each tap's far-end pulse at the codes the logic found.
A lone one of one tap through the output stage and the channel takes about
4.5 ns of the whole output stage a tap, so five taps at four corners, in both
the blocks and the lane bench, would cost about 2.4 CPU hours of CI.

## Method

The spacing runs at the codes found already give each tap's own voltage at
the pads: half the base run less the run with that tap's sign reversed, a
pulse of three UI. The channel is linear, so its far end follows from the
voltage at its input alone. `model_inputs drive` takes that tap's rising
edge, holds it on its plateau 0.6 UI before the falling edge and ahead of the
run's start-up, and writes it as two `pwl(time)` sources. A channel deck of
5 ns drives the channel with them, and `model_inputs pulse --record step`
makes the lone one from the far-end step, less itself one UI later.

A step is used rather than the whole three-UI pulse, because the lone one
made by repeating the pulse every three UI sums any offset left at its end.
In the first trial on the typical corner's spacing run the pulse ended a
little off its start level, and the lone one had not settled within 1 % of
its peak after 4.5 ns.

## Limits of the method

The channel is driven by an ideal source, which reflects what comes back
from the far end with a coefficient of -1, while the pads terminate it. On
the main tap at typical (schematic) the
reflection shows as a bump of 4.4 mV, 2.5 % of the 175 mV peak, 12 UI after
the peak. That trial took the differential pad voltage of the blocks bench's
spacing run at typical on commit 1abc01b, split evenly over the two pads,
because that run saved no single pad. The spacing runs load the pads with 100 ohm, not the channel,
because the channel's operating point took 72 of the 89 CPU seconds of one
run at typical against 8 s for the resistor. The pad voltage therefore
misses the channel's input impedance (about 95 ohm differential at high
frequency and 102 ohm at DC). Both errors are a few percent of the pulse and
are part of what the model's agreement with the transistor lane measures.
