#!/bin/sh
# ==============================================================================
# test_lane_job.sh : make lane stops when the lane run left no eye
# ==============================================================================

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/lane_job_test}
passed=0
failed=0

check() {
    if [ "$1" = 0 ]; then
        passed=$((passed + 1)); echo "PASS $2"
    else
        failed=$((failed + 1)); echo "FAIL $2"; sed 's/^/    /' "$work/make.log" 2>/dev/null
    fi
}

# ------------------------------------------------------------------------------
# A signoff stand-in and the main job in a build folder of its own
# ------------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work/bin" "$work/eyes"
run_dir=$work/build/signoff/lane.sim.lane/spec/lane/typical
plot=$work/build/eye_typical.png

# It writes two progress lines a few seconds apart, FAKE_EYE as the run's
# eye when set, and exits FAKE_STATUS.
cat > "$work/bin/signoff" <<STUB
#!/bin/sh
mkdir -p "$run_dir"
echo "lane: 4.0 of 40.0 ns simulated" >> "$run_dir/progress.txt"
sleep 1
echo "lane: 40.0 of 40.0 ns simulated" >> "$run_dir/progress.txt"
if [ -n "\${FAKE_EYE:-}" ]; then cp "\$FAKE_EYE" "$run_dir/eye.csv"; fi
exit "\${FAKE_STATUS:-0}"
STUB
chmod +x "$work/bin/signoff"

main_job() {
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL PATH="$work/bin:$PATH" \
        MAIN_JOB_POLL=0.2 make -C "$root" -o all lane BUILD="$work/build" CORNER=typical > "$work/make.log" 2>&1
}

good=$work/eyes/good.csv
printf 'bit,sent,offset_ui,value_v\n40,1,-1,-0.1\n40,1,0,0.2\n41,0,-1,0.2\n41,0,0,-0.2\n' > "$good"
printf 'bit,sent,offset_ui,value_v\n' > "$work/eyes/empty.csv"
printf 'bit,sent,offset_ui,value_v\n40,1,-1,\n' > "$work/eyes/garbled.csv"

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

stale() {
    mkdir -p "$run_dir"
    cp "$good" "$run_dir/eye.csv"
    cp "$good" "$plot"
}

stale
FAKE_STATUS=1 FAKE_EYE= main_job
status=$?
[ $status -ne 0 ] && [ ! -e "$plot" ] && grep -q "no eye from the lane run" "$work/make.log"
check $? "failed simulation with a stale eye on disk stops the job"

stale
FAKE_STATUS=0 FAKE_EYE= main_job
[ $? -ne 0 ] && [ ! -e "$plot" ]
check $? "run that wrote no eye stops the job"

FAKE_STATUS=1 FAKE_EYE="$work/eyes/empty.csv" main_job
[ $? -ne 0 ] && grep -q "no traces" "$work/make.log"
check $? "eye without traces stops the job"

FAKE_STATUS=1 FAKE_EYE="$work/eyes/garbled.csv" main_job
[ $? -ne 0 ] && grep -q "garbled row" "$work/make.log"
check $? "garbled eye stops the job"

python3 "$root/benches/lane/plot_eye.py" "$good" --check > "$work/make.log" 2>&1
check $? "eye of a good run passes the plot's check"

FAKE_STATUS=1 FAKE_EYE="$good" main_job
[ $? -eq 0 ] && [ -s "$plot" ]
check $? "good run is plotted although signoff exits 1"

grep -q "lane: 4.0 of 40.0 ns simulated" "$work/make.log" && \
    grep -q "lane: 40.0 of 40.0 ns simulated" "$work/make.log"
check $? "progress lines reach the terminal while the lane runs"

! grep -q "Error" "$work/make.log"
check $? "good run ends without an error line"

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
