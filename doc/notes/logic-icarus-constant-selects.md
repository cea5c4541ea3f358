# Logic: Icarus warnings on constant selects

The first compile of the reset test with `iverilog -g2012 -Wall` printed
"sorry: constant selects in always_* processes are not fully supported" for
the PRBS7 step loop in `prbs7_gen` and for the padded read views of the
halves and tap codes in `reg_block`. Icarus then makes the process sensitive
to the whole vector. The simulation was still correct, but the reset test
treats every compile message as a failure, so it stopped there.

## Fix

The 32 PRBS7 steps are a function called from one continuous assignment,
and the padded read views are continuous assignments outside the read case.
Icarus, Verilator lint and Yosys are now silent on the RTL, and the reset
test prints `unknown_outputs = 0` (Icarus, `sh benches/reset/reset.sh`).
