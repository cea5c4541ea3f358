#!/usr/bin/env python3
# ==============================================================================
# test_report.py : lane report on synthetic waveforms
# ==============================================================================

import bisect
import contextlib
import io
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "benches" / "lane"))

import report  # noqa: E402
from settings import BenchError, COMPARED_BITS, RESET_RELEASE, TAPS, UI, tap_net  # noqa: E402

PS = 1e-12
STEP = 5 * PS
LANE_END = 47e-9
ENERGY_END = 12.6e-9
LATENCY_UI = 30


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def periodic(first_ps, step_ps, end):
    times, t = [], first_ps * PS
    while t < end:
        times.append(t)
        t += step_ps * PS
    return times


def trapezoid(times, crossings, ramp=20 * PS):
    """+1 or -1 with linear ramps centred on each crossing, rising first."""
    values = []
    for t in times:
        done = bisect.bisect_right(crossings, t - ramp / 2)
        level = 1.0 if done % 2 else -1.0
        if done < len(crossings) and t > crossings[done] - ramp / 2:
            fraction = (t - crossings[done] + ramp / 2) / ramp
            level += -2.0 * level * fraction
        values.append(level)
    return values


def pair(name, times, crossings, swing, common):
    wave = trapezoid(times, crossings)
    return {f"v({name}_p)": [common + swing * v / 2 for v in wave],
            f"v({name}_n)": [common - swing * v / 2 for v in wave]}


def nrz(times, line_bits, start, ramp=40 * PS):
    def level(k):
        return 0.2 if 0 <= k < len(line_bits) and line_bits[k] else -0.2

    values = []
    for t in times:
        x = (t - start) / UI
        k = round(x)
        boundary = start + k * UI
        before, after = level(k - 1), level(k)
        if abs(t - boundary) < ramp / 2:
            values.append(before + (after - before) * (t - boundary + ramp / 2) / ramp)
        else:
            values.append(level(int(x // 1)))
    return values


def write_wrdata(path, times, vectors):
    names = list(vectors)
    with open(path, "w") as stream:
        stream.write(" ".join(["time"] + names) + "\n")
        for k, t in enumerate(times):
            stream.write(" ".join(f"{v:.9e}" for v in [t] + [vectors[n][k] for n in names]) + "\n")


# ------------------------------------------------------------------------------
# Synthetic run folder
# ------------------------------------------------------------------------------

def clock_edges(name, end, q_delay_ps):
    """Rising and falling crossings of a bench clock by report.CLOCKS name."""
    delay = {"i": 0, "ib": 100, "q": q_delay_ps, "qb": q_delay_ps + 100}[name]
    return periodic(100 + delay, 200, end), periodic(200 + delay, 200, end)


def write_run(folder, sent, leads=None):
    """A lane run with known figures. leads maps (tap, column) to a data lead in ps."""
    leads = leads or {}
    times = [k * STEP for k in range(round(LANE_END / STEP) + 1)]
    vectors = {}

    line_bits = [0] * LATENCY_UI + sent
    far = nrz(times, line_bits, RESET_RELEASE)
    vectors["v(rx_p)"] = [1.5 + v / 2 for v in far]
    vectors["v(rx_n)"] = [1.5 - v / 2 for v in far]

    # Clocks: Q 55 ps behind I, d1q 100 ps behind d1i, mck at 1.25 GHz
    vectors.update(pair("x_tx.ki", times, periodic(100, 100, LANE_END), 0.3, 2.2))
    vectors.update(pair("x_tx.kq", times, periodic(155, 100, LANE_END), 0.3, 2.2))
    vectors.update(pair("x_tx.d1i", times, periodic(200, 200, LANE_END), 0.3, 2.2))
    vectors.update(pair("x_tx.d1q", times, periodic(300, 200, LANE_END), 0.3, 2.2))
    vectors.update(pair("x_tx.mck", times, periodic(200, 400, LANE_END), 0.3, 2.2))

    # CMOS streams 300 ps ahead of the falling mck edge, l3 250 ps
    for stream in range(8):
        first = 350 if stream == 3 else 300
        vectors.update(pair(f"x_tx.l{stream}", times, periodic(first, 800, LANE_END), 0.3, 2.0))

    # 8:4 outputs: r0 and r2 200 ps ahead of d1q falling, r1 and r3 250 ps
    # ahead of d1q rising and 150 ps after the rising edge before
    for stream, first in ((0, 300), (2, 300), (1, 450), (3, 450)):
        vectors.update(pair(f"x_tx.r{stream}", times, periodic(first, 400, LANE_END), 0.3, 2.0))

    # 4:2 inputs inside the window where the other input is selected:
    # 80, 90, 70 and 100 ps from its nearer end
    for name, first in (("ea", 480), ("eb", 690), ("oa", 370), ("ob", 600)):
        vectors.update(pair(f"x_tx.xser.{name}", times, periodic(first, 400, LANE_END), 0.3, 2.0))

    # E 40 ps after Q falls, O 35 ps after Q rises
    vectors.update(pair("x_tx.e", times, periodic(295, 200, LANE_END), 0.3, 2.0))
    vectors.update(pair("x_tx.o", times, periodic(190, 200, LANE_END), 0.3, 2.0))

    # Taps: data 45 ps ahead of each selecting edge, one drain dip on a Q crossing
    for tap in TAPS:
        short = "0" if tap == "zero" else tap
        rising, falling = clock_edges(report.TAP_CLOCK[tap], LANE_END, 55)
        for column, select in (("e", rising), ("o", falling)):
            lead = leads.get((tap, column), 45)
            wave = trapezoid(times, [t - lead * PS for t in select])
            vectors[f"v(x_tx.{tap_net(short, f'y{column}p')})"] = [0.9 + 0.2 * v for v in wave]
            vectors[f"v(x_tx.{tap_net(short, f'y{column}n')})"] = [0.9 - 0.2 * v for v in wave]
        dip = 20155 * PS if tap == "ph" else None
        vectors[f"v(x_tx.{tap_net(short, 'tail')})"] = [
            0.5 if dip is None or abs(t - dip) >= 50 * PS else 0.3 + 0.2 * abs(t - dip) / (50 * PS)
            for t in times]
    write_wrdata(folder / "lane.dat", times, vectors)

    # Full-scale run: Q 40 ps behind I, 100 mA from vcc and 10 mA from vdd
    times = [k * STEP for k in range(round(ENERGY_END / STEP) + 1)]
    vectors = {"i(v_vcc)": [-0.1] * len(times), "i(v_vdd)": [-0.01] * len(times)}
    vectors.update(pair("x_tx.ki", times, periodic(100, 100, ENERGY_END), 0.3, 2.2))
    vectors.update(pair("x_tx.kq", times, periodic(140, 100, ENERGY_END), 0.3, 2.2))
    write_wrdata(folder / "energy.dat", times, vectors)

    (folder / "sent.txt").write_text(" ".join(map(str, sent)) + "\n")
    (folder / "lane.sp").write_text("* lane\n.control\ntran 1p 4.7000e-08 0 4p\n.endc\n.end\n")
    shutil.copy(CASES / "rusage_good.log", folder / "lane.log")


ALLOWANCE = 8e-9


def run_report(folder, energy=True):
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        report.report(folder, 2.5, 1.2, ALLOWANCE, energy)
        report.finish_eye(folder)
    figures = {}
    for line in text.getvalue().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

class Runner:
    def __init__(self):
        self.passed = self.failed = 0

    def check(self, ok, name, detail=""):
        if ok:
            self.passed += 1
            print(f"PASS {name}")
        else:
            self.failed += 1
            print(f"FAIL {name} {detail}")

    def near(self, figures, name, want, tolerance, label=None):
        got = figures.get(name)
        self.check(got is not None and abs(got - want) <= tolerance, label or name,
                   f"got {got}, want {want} within {tolerance}")


def fresh(work, name):
    folder = work / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def main(measure, figures_tool, prbs, work):
    report.MEASURE = pathlib.Path(measure)
    report.FIGURES = pathlib.Path(figures_tool)
    runner = Runner()
    bits = subprocess.run([prbs, "0x7F", str(127 * 32)], capture_output=True, text=True, check=True)
    sent = [int(b) for b in bits.stdout.split()]

    # ---- every figure on a clean run ----
    folder = fresh(work, "clean")
    write_run(folder, sent)
    try:
        figures = run_report(folder)
    except BenchError as error:
        figures = {}
        runner.check(False, "clean run reports", str(error))
    for name, want, tolerance in (
            ("bits_compared", COMPARED_BITS, 0), ("bit_errors", 0, 0),
            ("latency_ui", LATENCY_UI, 0),
            ("energy_pj_per_bit", 26.2, 1e-6),
            ("clock_spacing_min_ps", 45, 1e-3), ("clock_spacing_max_ps", 55, 1e-3),
            ("i_to_q_skew_ps", 5, 1e-3),
            ("clock_spacing_balanced_code_min_ps", 40, 1e-3),
            ("clock_spacing_balanced_code_max_ps", 60, 1e-3),
            ("capture_setup_ps", 250, 1e-3), ("capture_hold_ps", 500, 1e-3),
            ("retime_setup_ps", 200, 1e-3), ("retime_hold_ps", 150, 1e-3),
            ("handover_setup_min_ps", 200, 1e-3), ("handover_hold_min_ps", 150, 1e-3),
            ("mux42_margin_ps", 70, 1e-3),
            ("first_latch_margin_ps", 35, 1e-3), ("dac_drain_min_v", 0.3, 1e-9),
            ("data_lead_min_ps", 45, 1e-3), ("cpu_seconds_per_bit", 130.2 / 470, 1e-6)):
        runner.near(figures, name, want, tolerance)
    runner.check((folder / "eye.csv").exists() and not (folder / "eye.part.csv").exists(),
                 "eye file written at the end")

    # ---- late data and a short lead ----
    folder = fresh(work, "late")
    write_run(folder, sent, {("zero", "e"): -5, ("ph", "o"): 30})
    try:
        figures = run_report(folder)
    except BenchError as error:
        figures = {}
        runner.check(False, "late-data run reports", str(error))
    runner.near(figures, "data_lead_min_ps", -5, 1e-3, "data 5 ps late reads -5 ps")
    folder = fresh(work, "short")
    write_run(folder, sent, {("ph", "o"): 30})
    try:
        figures = run_report(folder)
    except BenchError as error:
        figures = {}
        runner.check(False, "short-lead run reports", str(error))
    runner.near(figures, "data_lead_min_ps", 30, 1e-3, "shortest lead of one column")

    # ---- failed runs leave no eye and print nothing ----
    for case, spoil in (("no_log", lambda f: (f / "lane.log").unlink()),
                        ("garbled_log", lambda f: shutil.copy(CASES / "rusage_garbled.log",
                                                              f / "lane.log")),
                        ("no_energy", lambda f: (f / "energy.dat").unlink())):
        folder = fresh(work, case)
        write_run(folder, sent)
        spoil(folder)
        text = io.StringIO()
        try:
            with contextlib.redirect_stdout(text):
                report.report(folder, 2.5, 1.2, ALLOWANCE)
            failed = False
        except BenchError:
            failed = True
        runner.check(failed and not (folder / "eye.csv").exists() and not text.getvalue(),
                     f"{case}: report fails with no eye and no figures")

    # ---- no energy run away from the typical corner ----
    folder = fresh(work, "no_energy_asked")
    write_run(folder, sent)
    (folder / "energy.dat").unlink()
    try:
        figures = run_report(folder, energy=False)
    except BenchError as error:
        figures = {}
        runner.check(False, "run without an energy run reports", str(error))
    runner.check("energy_pj_per_bit" not in figures and figures.get("bit_errors") == 0 and
                 "clock_spacing_balanced_code_min_ps" not in figures,
                 "run without an energy run gives no energy figures")
    runner.near(figures, "latency_allowance_ui", ALLOWANCE / UI, 1e-9)

    print(f"{runner.passed} passed, {runner.failed} failed")
    return 0 if runner.failed == 0 else 1


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: test_report.py LANE_MEASURE LANE_FIGURES PRBS_BITS WORK_DIR")
        print("0 passed, 1 failed")
        sys.exit(1)
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3], pathlib.Path(sys.argv[4])))
