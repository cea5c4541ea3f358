# Duty table: every code from its bits

## Problem

The first blocks bench that closed both duty loops (typical corner,
schematic, no mismatch, run on commit 29793f6) measured the duty table at
codes 0, 16, 32, 48 and 63, and the plant read it linearly between them. The
logic landed both loops on code 29, where the table gave 50.13 % (I) and
50.08 % (Q). The spacing runs at code 29 in the same bench then measured a
crossing duty of 50.54 % (I) and 50.46 % (Q) on the transistors, so
`landed_duty_error_i_pct` read 0.537 %, above the 0.5 % that the duty loop
must hold. At the balanced code 12 the spacing run read 44.15 to 44.23 %,
where the table gave 44.05 %.

## Cause

The table was right at its own codes: inside each hold the duty moved by
less than 0.1 % from its first whole period to its last (read from the
deck's waveform period by period), so the deck had settled and self-heating
did not bias it. The error lay between the codes. The DCC DAC is binary,
and code 29 is bits 4, 3, 2 and 0. A line from code 16 to code 32 assumes
that those bits add up to 13/16 of bit 4's step; on these transistors they
add up to about one code more (0.4 % of duty). A table with rows at a few
codes cannot see the step errors of the bits between them.

## Fix

The duty deck measures code 0 and each single bit (codes 1, 2, 4, 8, 16 and
32), then code 63, in the order 0, 1, 2, 4, 8, 16, 63, 32, so that code 32 is
still reached from above. `calibration_tables duty` writes every one of the
64 codes: the duty of a code is code 0's duty plus the steps of its bits,
corrected by the residual that code 63 shows against the sum of its bits
(linear in the summed duty between the measured codes), and the comparator
inputs follow the duty, linear between the measured rows in duty order. The
tool prints that residual as `dcc_i_top_code_residual_pct` and
`dcc_q_top_code_residual_pct`. The routine is `expand_binary` in the
measurement library, with known-answer tests in `duty_calibration_figures`
and `calibration_tables`.

The deck holds eight codes instead of five, 36.9 ns instead of 23.1 ns, about
240 more CPU seconds a run at typical.

## Result

RESULT_PENDING
