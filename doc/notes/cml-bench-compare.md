# Benches: comparison in the ngspice control section

The data check of `cml_core_tb` first reported every bit wrong. The line
`let got[index] = sampled > 0` was taken as an output redirection to a file
named `0`, so `got` held the analog samples and not bits.

Comparisons in control sections use `gt`, `lt`, `eq` and `ne`. A second
hazard was found in the same run: `if $chain eq e` compares with the vector
`e` (the constant 2.718), so loops select their case with a numeric counter
and not with a string.
