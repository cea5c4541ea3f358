#!/bin/sh
# ==============================================================================
# test_reset_bench.sh : the reset test counts an unreset output and fails hard
# ==============================================================================

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/reset_bench_test}
passed=0
failed=0

check() {
    if [ "$1" = 0 ]; then
        passed=$((passed + 1)); echo "PASS $2"
    else
        failed=$((failed + 1)); echo "FAIL $2"; sed 's/^/    /' "$3" 2>/dev/null
    fi
}

# A copy of the logic and the test to plant slips in
fresh() {
    rm -rf "$work/tree"
    mkdir -p "$work/tree/benches" "$work/run"
    cp -r "$root/rtl" "$work/tree/rtl"
    cp -r "$root/benches/reset" "$work/tree/benches/reset"
}

run() {
    (cd "$work/tree" && SIGNOFF_DIR="$work/run" sh benches/reset/reset.sh) > "$work/out.log" 2>&1
}

# ------------------------------------------------------------------------------
# Clean logic
# ------------------------------------------------------------------------------

fresh
run
status=$?
[ $status = 0 ] && grep -qx 'unknown_outputs = 0' "$work/out.log"
check $? "clean logic reads 0" "$work/out.log"

# ------------------------------------------------------------------------------
# cmp_swap left out of the reset
# ------------------------------------------------------------------------------

fresh
sed -i "/cmp_strobe <= 1'b0;/{n;/cmp_swap   <= 1'b0;/d}" "$work/tree/rtl/tx_logic.sv"
run
status=$?
[ $status = 0 ] && grep -qx 'unknown_outputs = 1' "$work/out.log" &&
    grep -q 'unknown output cmp_swap' "$work/out.log"
check $? "unreset cmp_swap counted once" "$work/out.log"

# ------------------------------------------------------------------------------
# A module missing from the sources fails with no figure
# ------------------------------------------------------------------------------

fresh
rm "$work/tree/rtl/sync2.sv"
run
status=$?
[ $status != 0 ] && ! grep -q '^unknown_outputs' "$work/out.log"
check $? "missing module fails" "$work/out.log"

# ------------------------------------------------------------------------------
# A garbled source fails with no figure
# ------------------------------------------------------------------------------

fresh
printf 'module garbled (\n' >> "$work/tree/rtl/gearbox.sv"
run
status=$?
[ $status != 0 ] && ! grep -q '^unknown_outputs' "$work/out.log"
check $? "garbled source fails" "$work/out.log"

echo "$passed passed, $failed failed"
[ $failed = 0 ]
