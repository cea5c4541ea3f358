# termination: pad capacitance above its 30 fF share

The first termination had trim switches sized for 30 % of each leg
(sg13_hv PMOS, 165 um in all per pad). term_tb at the typical corner read
46 fF for the termination alone. Nearly all of it is the drain junction of
the trim switches, which the pad sees through the leg resistor with little
isolation at 5 GHz (the rppd legs alone add about 5 fF).

The switches were reduced to 120 um per pad, so the switch is 42 % of each
leg. The termination now reads 32 fF at code 0, 43 fF at the nominal code 9
and 48 fF at code 15 (term_tb, schematic, typical), still above the 30 fF
share. The whole pad node reads 392 fF and 10.7 dB of return loss at 5 GHz
(typical, code 9) and 429 fF and 10.05 dB at the slow corner (code 2). A
further cut makes each trim step depend more on the PMOS on-resistance over
the corners, so it is left open.
