# Benches: comparison in the ngspice control section

The data check of `cml_core_tb` first reported every bit wrong. The line
`let got[index] = sampled > 0` was taken as an output redirection to a file
named `0`, so `got` held the analog samples and not bits.

Comparisons in control sections use `gt`, `lt`, `eq` and `ne`. A second
hazard was found in the same run: `if $chain eq e` compares with the vector
`e` (the constant 2.718), so loops select their case with a numeric counter
and not with a string.

The boundary has since moved to 1.25 Gb/s with a fixed capture phase (note
"CMOS-to-CML boundary at 1.25 Gb/s: timing"), and `cml_core_tb` and
`cml_window_tb` were replaced by `cml_boundary_tb` and `cml_capture_tb`.
