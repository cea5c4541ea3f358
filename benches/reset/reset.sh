#!/bin/sh
# ==============================================================================
# reset.sh : Icarus reset test of the transmitter logic
# ==============================================================================

set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$work"

# Tools
for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null 2>&1; then
        echo "reset: $tool not found" >&2
        exit 1
    fi
done

# Compile, with every warning treated as a failure. The RTL carries no
# timescale, so one is given to every module through a command file.
printf '+timescale+1ns/1ps\n' > "$work/timescale.cf"
iverilog -g2012 -Wall -c "$work/timescale.cf" -o "$work/reset.vvp" -s reset_tb \
    benches/reset/reset_tb.sv rtl/*.sv > "$work/compile.log" 2>&1 || {
    cat "$work/compile.log" >&2
    exit 1
}
if [ -s "$work/compile.log" ]; then
    cat "$work/compile.log" >&2
    echo "reset: compile warnings" >&2
    exit 1
fi

# Simulate; the figure is trusted only from a finished run
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 || {
    cat "$work/reset.log" >&2
    exit 1
}
cat "$work/reset.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$work/reset.log" || {
    echo "reset: the test printed no unknown_outputs figure" >&2
    exit 1
}
