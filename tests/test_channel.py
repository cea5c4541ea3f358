#!/usr/bin/env python3
# ==============================================================================
# test_channel.py : channel ladder against the analytic coupled line
# ==============================================================================

import copy
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "channel"
CASES = ROOT / "tests" / "cases" / "channel"
sys.path.insert(0, str(CHANNEL))

try:
    import numpy as np
    import ladder_bench
    import rlgc
except ImportError as error:
    print(f"FAIL imports: {error}")
    print("0 passed, 1 failed")
    sys.exit(1)

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

LOSS_TARGET_DB = -15.0
LOSS_TOLERANCE_DB = 0.5
FEXT_TARGET_DB = -26.0
FEXT_TOLERANCE_DB = 1.0
PHASE_TOLERANCE_DEG = 10.0       # a swapped pin turns this by 180 degrees
PEAK_TOLERANCE = 0.05
RMS_BOUND = 0.01                 # of the analytic peak
RMS_WINDOW = 5e-9                # from t = 0, holds the pulse and the bulk of its tail
REFLECTION_TOLERANCE_DB = 2.0
CHECK_FREQUENCY = 5e9

results = []


def check(name, passed, detail):
    results.append(passed)
    print(f"{'PASS' if passed else 'FAIL'} {name}: {detail}")


def finish():
    passed = sum(results)
    failed = len(results) - passed
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed or not results else 0)


def db(value):
    return 20.0 * np.log10(np.abs(value))


def degrees(value):
    return float(np.degrees(np.angle(value)))


def at(frequencies, values, frequency):
    index = int(np.argmin(np.abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > 1.0:
        raise ValueError(f"{frequency:g} Hz is not an AC sample")
    return values[index]


def generate(config, output):
    command = [sys.executable, str(CHANNEL / "make_channel.py"), str(config), str(output)]
    return subprocess.run(command, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

def pulse_mismatch(simulated, expected):
    window = int(round(RMS_WINDOW / ladder_bench.SAMPLE))
    peak_error = float(np.max(simulated)) / float(np.max(expected)) - 1.0
    difference = simulated[:window] - expected[:window]
    rms = float(np.sqrt(np.mean(difference ** 2))) / float(np.max(np.abs(expected)))
    return peak_error, rms


def pulse_matches(simulated, expected):
    peak_error, rms = pulse_mismatch(simulated, expected)
    return abs(peak_error) <= PEAK_TOLERANCE and rms <= RMS_BOUND


def doubled_loss(channel):
    lossier = copy.copy(channel)
    lossier.r_dc *= 2.0
    lossier.skin *= 2.0
    lossier.tan_delta *= 2.0
    return lossier


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def generator_checks(build):
    missing = generate(build / "no_such_file.toml", build / "missing.sp")
    check("generator, missing RLGC file", missing.returncode != 0 and "cannot read" in
          missing.stderr, f"exit {missing.returncode}, {missing.stderr.strip()}")

    for case in sorted(CASES.glob("*.toml")):
        result = generate(case, build / f"{case.stem}.sp")
        check(f"generator, {case.stem}", result.returncode != 0
              and not (build / f"{case.stem}.sp").exists(),
              f"exit {result.returncode}, {result.stderr.strip()}")


def small_signal_checks(channel, ladder):
    f = ladder["f"]
    analytic = rlgc.s_parameters(channel, [CHECK_FREQUENCY])
    analytic_loss = rlgc.differential(analytic, rlgc.VICTIM_FAR, rlgc.VICTIM_NEAR)[0]
    analytic_fext = rlgc.differential(analytic, rlgc.VICTIM_FAR, rlgc.AGGRESSOR_NEAR)[0]
    ladder_loss = at(f, ladder["sdd21"], CHECK_FREQUENCY)
    ladder_fext = at(f, ladder["fext"], CHECK_FREQUENCY)

    for source, value in (("analytic", analytic_loss), ("ngspice .ac", ladder_loss)):
        check(f"SDD21 at 5 GHz, {source}",
              abs(db(value) - LOSS_TARGET_DB) <= LOSS_TOLERANCE_DB,
              f"{db(value):.2f} dB, limit {LOSS_TARGET_DB:g} +/- {LOSS_TOLERANCE_DB:g} dB")

    check("FEXT at 5 GHz, ngspice .ac",
          abs(db(ladder_fext) - FEXT_TARGET_DB) <= FEXT_TOLERANCE_DB,
          f"{db(ladder_fext):.2f} dB (analytic {db(analytic_fext):.2f} dB), "
          f"limit {FEXT_TARGET_DB:g} +/- {FEXT_TOLERANCE_DB:g} dB")

    for name, simulated, expected in (("SDD21", ladder_loss, analytic_loss),
                                      ("FEXT", ladder_fext, analytic_fext)):
        shift = degrees(simulated / expected)
        check(f"{name} phase at 5 GHz, ngspice against analytic",
              abs(shift) <= PHASE_TOLERANCE_DEG,
              f"{shift:+.1f} deg, limit +/- {PHASE_TOLERANCE_DEG:g} deg")

    bare = rlgc.s_parameters(channel, [CHECK_FREQUENCY], victim_near=0.0)
    expected = rlgc.differential(bare, rlgc.VICTIM_NEAR, rlgc.VICTIM_NEAR)[0]
    swapped = rlgc.differential(bare, rlgc.VICTIM_FAR, rlgc.VICTIM_FAR)[0]
    simulated = at(f, ladder["sdd11_bare"], CHECK_FREQUENCY)
    check("SDD11 at 5 GHz without the near-end pad (far-end capacitance placement)",
          abs(db(simulated) - db(expected)) <= REFLECTION_TOLERANCE_DB
          and abs(db(swapped) - db(expected)) > 2 * REFLECTION_TOLERANCE_DB,
          f"{db(simulated):.2f} dB, analytic {db(expected):.2f} dB, "
          f"{db(swapped):.2f} dB if in and out were swapped")

    far_to_far = at(f, ladder["far_to_far"], CHECK_FREQUENCY)
    check("control: aggressor driven at its far end misses the FEXT limit",
          abs(db(far_to_far) - FEXT_TARGET_DB) > FEXT_TOLERANCE_DB,
          f"{db(far_to_far):.2f} dB")


def pulse_checks(channel, grid, simulated, elapsed):
    count = 1 << 16
    expected = ladder_bench.analytic_pulse(channel, count)[:len(grid)]
    peak_error, rms = pulse_mismatch(simulated, expected)
    peaks = float(np.max(simulated)) * 1e3, float(np.max(expected)) * 1e3
    check("pulse peak, ngspice against analytic", abs(peak_error) <= PEAK_TOLERANCE,
          "%.2f mV against %.2f mV, " % peaks
          + f"{peak_error * 100:+.2f} %, limit +/- {PEAK_TOLERANCE * 100:g} %")
    check(f"pulse waveform RMS error, 0 to {RMS_WINDOW * 1e9:g} ns", rms <= RMS_BOUND,
          f"{rms * 100:.3f} % of peak, limit {RMS_BOUND * 100:g} % "
          f"(ngspice, {ladder_bench.PULSE_STOP * 1e9:g} ns transient, {elapsed:.1f} s)")

    # the comparison must reject a ladder with twice the loss or the wrong sign
    doubled = ladder_bench.analytic_pulse(doubled_loss(channel), count)[:len(grid)]
    for name, trace, reference in (("doubled loss", simulated, doubled),
                                   ("inverted pulse", -simulated, expected)):
        errors = tuple(100 * x for x in pulse_mismatch(trace, reference))
        check(f"control: {name} fails the pulse comparison",
              not pulse_matches(trace, reference), "peak %+.1f %%, RMS %.2f %%" % errors)


def main():
    if len(sys.argv) != 2:
        print("usage: test_channel.py BUILD_DIR", file=sys.stderr)
        sys.exit(2)
    build = pathlib.Path(sys.argv[1]).resolve() / "channel" / "test"
    build.mkdir(parents=True, exist_ok=True)
    netlist = build / "channel.sp"

    generator_checks(build)

    result = generate(CHANNEL / "channel.toml", netlist)
    check("generator, channel.toml", result.returncode == 0 and netlist.exists(),
          f"exit {result.returncode} {result.stderr.strip()}")
    if result.returncode != 0:
        finish()
    lines = netlist.read_text().splitlines()
    elements = [line.split() for line in lines if line and line[0].isalpha()]
    transmission = [fields for fields in elements if fields[0][0].lower() in "opy"]
    nodes = {name for fields in elements if fields[0][0].lower() in "rclx"
             for name in fields[1:3]}
    inductors = sum(1 for fields in elements if fields[0][0].lower() == "l")
    check("netlist is marked as generated and holds no LTRA, TXL or CPL element",
          "generated by channel/make_channel.py" in lines[1]
          and not transmission,
          f"{len(elements)} elements, {len(nodes)} nodes, {inductors} inductors")

    channel = rlgc.load(CHANNEL / "channel.toml")
    try:
        ladder = ladder_bench.run_ac(channel, netlist, build)
        small_signal_checks(channel, ladder)
        grid, simulated, elapsed = ladder_bench.run_pulse(channel, netlist, build)
        pulse_checks(channel, grid, simulated, elapsed)
    except (ladder_bench.BenchError, OSError, ValueError) as error:
        check("ngspice runs", False, str(error))
    finish()


if __name__ == "__main__":
    main()
