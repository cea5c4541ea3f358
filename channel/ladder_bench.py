# ==============================================================================
# ladder_bench.py : ngspice testbenches of the generated channel ladder
# ==============================================================================

import os
import pathlib
import shutil
import subprocess
import time

import numpy as np

import rlgc

REFERENCE = 50.0
AC_START = 50e6
AC_STOP = 20e9
AC_POINTS = 400                  # 50 MHz steps, so 5 GHz is a sample
PULSE_START = 100e-12
PULSE_EDGE = 20e-12              # 0-100 % linear edge
PULSE_WIDTH = 100e-12            # one UI between 50 % points
PULSE_SWING = 0.5                # open-circuit volts on each line, 1 V differential
PULSE_STOP = 40e-9
PULSE_MAX_STEP = 4e-12           # the lane's own transient limit
SAMPLE = 1e-12


class BenchError(Exception):
    pass


def pdk_capacitor_library():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"


def header(title, netlist):
    library = pdk_capacitor_library()
    if not library.exists():
        raise BenchError(f"PDK capacitor library not found at {library}")
    return [title, f".lib {library} cap_typ", f".include {netlist}", ""]


def run(folder, deck_name, text):
    """Runs one batch ngspice job in folder and returns its CPU-bound wall time."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    started = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - started
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}, see {log}")
    return elapsed


# ------------------------------------------------------------------------------
# Small-signal bench
# ------------------------------------------------------------------------------

def _instance(tag, drive, near_cap):
    """One channel copy with every line end at 50 ohm, one differential port driven.

    drive names the driven port (victim_near, aggressor_near or aggressor_far). The
    driven pair gets 1 V on p and 1 V at 180 degrees on n behind 50 ohm, so every
    far-end differential voltage reads directly as an SDD entry.
    """
    ends = {
        "victim_near": ("in_p", "in_n"),
        "victim_far": ("out_p", "out_n"),
        "aggressor_near": ("agg_in_p", "agg_in_n"),
        "aggressor_far": ("agg_out_p", "agg_out_n"),
    }
    ports = ["in_p", "in_n", "out_p", "out_n", "agg_in_p", "agg_in_n", "agg_out_p", "agg_out_n"]
    lines = [f"* ---- {tag}: {drive.replace('_', ' ')} driven ----"]
    for name, pins in ends.items():
        for pin, phase in zip(pins, (0, 180)):
            net = f"{tag}_{pin}"
            if name == drive:
                lines.append(f"v_{tag}_{pin} {net}_src 0 dc 0 ac 1 {phase}")
                lines.append(f"r_{tag}_{pin} {net}_src {net} {REFERENCE:g}")
            else:
                lines.append(f"r_{tag}_{pin} {net} 0 {REFERENCE:g}")
    if near_cap > 0.0:
        for pin in ends["victim_near"]:
            lines.append(f"c_{tag}_{pin} {tag}_{pin} 0 {near_cap:g}")
    lines.append(f"x_{tag} {' '.join(f'{tag}_{pin}' for pin in ports)} 0 channel")
    return lines + [""]


def _difference(tag, pins):
    return f"v({tag}_{pins[0]})-v({tag}_{pins[1]})"


def _control(analysis, output, vectors):
    return [
        ".control",
        analysis,
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"wrdata {output} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]


def ac_deck(channel, netlist, output):
    text = header("* channel ladder, small-signal S-parameters", netlist)
    text += _instance("fwd", "victim_near", channel.victim_near)
    text += _instance("agg", "aggressor_near", channel.victim_near)
    text += _instance("bare", "victim_near", 0.0)
    text += _instance("back", "aggressor_far", channel.victim_near)
    vectors = [
        _difference("fwd", ("out_p", "out_n")),
        _difference("agg", ("out_p", "out_n")),
        _difference("bare", ("in_p", "in_n")),
        _difference("back", ("out_p", "out_n")),
    ]
    text += _control(f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}", output, vectors)
    return "\n".join(text) + "\n"


def run_ac(channel, netlist, folder):
    """Ladder SDD21, FEXT, SDD11 with no near-end pad, and far-end aggressor coupling."""
    run(folder, "ac.sp", ac_deck(channel, netlist, "ac.dat"))
    table = np.loadtxt(folder / "ac.dat", skiprows=1)
    if table.ndim != 2 or table.shape[1] != 9:
        raise BenchError(f"unexpected columns in {folder / 'ac.dat'}")
    f = table[:, 0]
    columns = table[:, 1::2] + 1j * table[:, 2::2]
    return {
        "f": f,
        "sdd21": columns[:, 0],
        "fext": columns[:, 1],
        "sdd11_bare": columns[:, 2] - 1.0,
        "far_to_far": columns[:, 3],
    }


# ------------------------------------------------------------------------------
# Pulse bench
# ------------------------------------------------------------------------------

def pulse_corners():
    rise_end = PULSE_START + PULSE_EDGE
    fall_start = PULSE_START + PULSE_WIDTH
    return [(0.0, 0.0), (PULSE_START, 0.0), (rise_end, 1.0),
            (fall_start, 1.0), (fall_start + PULSE_EDGE, 0.0)]


def pulse_source(count):
    """Open-circuit differential source on a SAMPLE grid, in V."""
    times, levels = zip(*pulse_corners())
    grid = np.arange(count) * SAMPLE
    return 2.0 * PULSE_SWING * np.interp(grid, times, levels, right=0.0)


def pulse_deck(channel, netlist, output):
    text = header("* channel ladder, differential pulse response", netlist)
    for pin, sign in (("in_p", 1.0), ("in_n", -1.0)):
        points = " ".join(f"{t:.4e} {sign * PULSE_SWING * level:g}"
                          for t, level in pulse_corners())
        text += [
            f"v_{pin} {pin}_src 0 pwl({points})",
            f"r_{pin} {pin}_src {pin} {REFERENCE:g}",
            f"c_{pin} {pin} 0 {channel.victim_near:g}",
        ]
    text += [f"r_{pin} {pin} 0 {REFERENCE:g}"
             for pin in ("out_p", "out_n", "agg_in_p", "agg_in_n", "agg_out_p", "agg_out_n")]
    text += [
        "x_channel in_p in_n out_p out_n agg_in_p agg_in_n agg_out_p agg_out_n 0 channel",
        "",
        ".options method=gear reltol=1e-3",
    ]
    text += _control(f"tran {SAMPLE:g} {PULSE_STOP:g} 0 {PULSE_MAX_STEP:g}", output,
                     ["v(out_p)-v(out_n)"])
    return "\n".join(text) + "\n"


def run_pulse(channel, netlist, folder):
    """Far-end differential pulse on the SAMPLE grid, and the ngspice run time."""
    elapsed = run(folder, "pulse.sp", pulse_deck(channel, netlist, "pulse.dat"))
    table = np.loadtxt(folder / "pulse.dat", skiprows=1)
    grid = np.arange(int(round(PULSE_STOP / SAMPLE)) + 1) * SAMPLE
    return grid, np.interp(grid, table[:, 0], table[:, 1]), elapsed


def analytic_pulse(channel, count):
    """The same pulse through the analytic line, on the SAMPLE grid."""
    return rlgc.pulse_response(channel, pulse_source(count), SAMPLE)
