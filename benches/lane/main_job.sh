#!/bin/sh
# ==============================================================================
# main_job.sh : lane at one corner, with progress on the terminal
# ==============================================================================

# The lane bench writes its progress into its run folder, because signoff
# keeps the command's own output until the run ends. signoff sim exits 1
# while rows of other benches are unmeasured, so the lane counts as run
# exactly when it left its eye.

set -u
corner=${1:?usage: main_job.sh CORNER BUILD}
build=${2:?usage: main_job.sh CORNER BUILD}
run_dir=$build/signoff/lane.sim.lane/spec/lane/$corner
plot=$build/eye_$corner.png
log=$build/lane_$corner.log

mkdir -p "$build"
rm -f "$run_dir/eye.csv" "$run_dir/progress.txt" "$plot"

# ------------------------------------------------------------------------------
# Run, showing the bench's progress lines as they come
# ------------------------------------------------------------------------------

echo "lane at the $corner corner, log in $log"
signoff sim signoff/lane.toml lane --corner "$corner" > "$log" 2>&1 &
sim=$!
shown=0
while kill -0 "$sim" 2> /dev/null; do
    sleep "${MAIN_JOB_POLL:-5}"
    if [ -f "$run_dir/progress.txt" ]; then
        lines=$(wc -l < "$run_dir/progress.txt")
        if [ "$lines" -gt "$shown" ]; then
            tail -n +"$((shown + 1))" "$run_dir/progress.txt" | head -n "$((lines - shown))"
            shown=$lines
        fi
    fi
done
wait "$sim"
status=$?

# ------------------------------------------------------------------------------
# Figures and eye
# ------------------------------------------------------------------------------

grep -E "^(lane|row) " "$log"
if [ ! -f "$run_dir/eye.csv" ]; then
    echo "main job: the lane left no eye (signoff sim exited $status), see $log" >&2
fi
exec python3 benches/lane/plot_eye.py "$run_dir/eye.csv" "$plot"
