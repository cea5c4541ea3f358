# Logic: undefined bits from the tap register index

The register block first wrote and read the five tap codes through one
indexed part-select, `tap_code[5 * (reg_addr - 4) +: 5]`, guarded by an
address range check. Yosys (`read_slang`, `synth -flatten`) reported
"Replacing 176 occurrences of constant undef bits with constant zero bits",
because an index past the vector is undefined for the other addresses even
where the guard never lets it through. The netlist was usable, but the
synthesised logic then depends on how each tool fills those bits.

## Fix

Each tap register has its own case item in the write and read decoders, and
the preset table assigns one variable in every branch. Yosys reports no
undefined bit and no warning (`make rtl`).
