# Foster fit ripple in the channel ladder

The first ladder fit the skin impedance with five parallel R-L branches and the
dielectric with five series R-C branches, corners log-spaced from 10 MHz to
90 GHz. A numpy cascade of 2000 fitted sections (a development script, not kept
in the project) against the analytic line gave 14.56 dB of loss at 5 GHz
where the analytic line gave 15.06 dB. The cause was the ripple of a fit with
one corner a decade: R(f) was off by up to 3.6 % across the band, and the
conductor carries about 11 dB of the loss. The skin fit now has eight branches
with corners from 3.16 MHz to 316 GHz (R within 1.0 % from 10 MHz to 30 GHz),
and the dielectric fit five corners from 10 MHz to 40 GHz (tan delta within
3.9 %). The ngspice .ac of tests/test_channel.py now reads -15.07 dB against
-15.00 dB analytic.
