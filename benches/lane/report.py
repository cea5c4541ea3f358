#!/usr/bin/env python3
# ==============================================================================
# report.py : lane figures from the transient waveforms
# ==============================================================================

import os
import re
import subprocess
import sys

from settings import (BenchError, CLOCK_PERIOD, COMPARED_BITS, ENERGY_BITS, ENERGY_START,
                      FIGURES, LATENCY_WINDOW, MEASURE, RESET_RELEASE, STARTUP_BITS, TAPS, UI, tap_net)

# ------------------------------------------------------------------------------
# CML-to-CML handovers
# ------------------------------------------------------------------------------

# Group, data pair, capture clock pair (positive node first) and capturing
# edge. Each group prints GROUP_setup_ps and GROUP_hold_ps. The flip-flop
# masters capture the CMOS streams on the falling edge of mck. The 2.5 GHz
# retimers close on the 2.5 GHz q phase: those of r0 and r2 on its falling
# edge, those of r1 and r3 on its rising edge.
STREAMS = [(f"x_tx.l{k}_p", f"x_tx.l{k}_n") for k in range(8)]
HANDOVERS = [("capture", stream, ("x_tx.mck_p", "x_tx.mck_n"), "falling") for stream in STREAMS]
HANDOVERS += [
    ("retime", ("x_tx.r0_p", "x_tx.r0_n"), ("x_tx.d1q_p", "x_tx.d1q_n"), "falling"),
    ("retime", ("x_tx.r2_p", "x_tx.r2_n"), ("x_tx.d1q_p", "x_tx.d1q_n"), "falling"),
    ("retime", ("x_tx.r1_p", "x_tx.r1_n"), ("x_tx.d1q_n", "x_tx.d1q_p"), "falling"),
    ("retime", ("x_tx.r3_p", "x_tx.r3_n"), ("x_tx.d1q_n", "x_tx.d1q_p"), "falling"),
]

# Streams that must change only while their stage ignores them: the 4:2
# inputs while the other input is selected, and E and O while their first
# chain latch is opaque. Each stream is given with the clock pair that is
# low while it may change.
MUX_INPUTS = [
    (("x_tx.xser.ea_p", "x_tx.xser.ea_n"), ("x_tx.d1i_p", "x_tx.d1i_n")),
    (("x_tx.xser.eb_p", "x_tx.xser.eb_n"), ("x_tx.d1i_n", "x_tx.d1i_p")),
    (("x_tx.xser.oa_p", "x_tx.xser.oa_n"), ("x_tx.d1q_n", "x_tx.d1q_p")),
    (("x_tx.xser.ob_p", "x_tx.xser.ob_n"), ("x_tx.d1q_p", "x_tx.d1q_n")),
]
FIRST_LATCHES = [
    (("x_tx.e_p", "x_tx.e_n"), ("x_tx.kq_p", "x_tx.kq_n")),
    (("x_tx.o_p", "x_tx.o_n"), ("x_tx.kq_n", "x_tx.kq_p")),
]


def probe_nodes():
    pairs = [pair for _, data, clock, _ in HANDOVERS for pair in (data, clock)]
    pairs += [pair for stream, clock in MUX_INPUTS + FIRST_LATCHES for pair in (stream, clock)]
    return sorted({f"v({node})" for pair in pairs for node in pair})


# ------------------------------------------------------------------------------
# Clocks and taps
# ------------------------------------------------------------------------------

CLOCKS = {
    "i": ("x_tx.ki_p", "x_tx.ki_n"),
    "ib": ("x_tx.ki_n", "x_tx.ki_p"),
    "q": ("x_tx.kq_p", "x_tx.kq_n"),
    "qb": ("x_tx.kq_n", "x_tx.kq_p"),
}

# Column e of a tap is selected on the rising edge of its clock, column o on
# the falling edge.
TAP_CLOCK = {"m1": "ib", "mh": "qb", "zero": "i", "ph": "q", "p1": "ib"}

EDGE = {"rising": "+", "falling": "-", "both": ""}


def tap_node(tap, name):
    return f"x_tx.{tap_net('0' if tap == 'zero' else tap, name)}"


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

class EdgeLists:
    """Node pairs named as edge lists of one lane_figures call."""

    def __init__(self):
        self.pairs = {}

    def __call__(self, pair, edge="both"):
        label = re.sub(r"\W", "_", pair[0])
        if self.pairs.setdefault(label, pair) != pair:
            raise BenchError(f"node pairs {self.pairs[label]} and {pair} share a label")
        return label + EDGE[edge]

    def arguments(self):
        return [item for label, (positive, negative) in self.pairs.items()
                for item in ("--edges", f"{label}=v({positive}),v({negative})")]


def run(tool, arguments):
    result = subprocess.run([str(tool)] + [str(a) for a in arguments], capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise BenchError(f"{tool.name} failed: " + result.stderr.strip())
    return result.stdout


def figures(command, data, edges, *arguments):
    return run(FIGURES, [command, "--file", data] + edges.arguments() + list(arguments))


def transient_stop(deck):
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "tran":
            return words[2]
    raise BenchError(f"no tran line in {deck}")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(folder, vcc, vdd, allowance, energy=True):
    """Figures of the lane run, printed and returned. The eye is left as
    eye.part.csv, for finish_eye once every figure of the bench is in."""
    lane = folder / "lane.dat"
    partial = folder / "eye.part.csv"
    begin = f"{RESET_RELEASE + allowance / 2:.6e}"
    (folder / "eye.csv").unlink(missing_ok=True)
    for tool in (MEASURE, FIGURES):
        if not tool.exists():
            raise BenchError(f"{tool} is missing: run make all first")
    out = []

    # Bits and eye, then the energy where the run was made
    out.append(run(MEASURE, [
        "--file", lane, "--signal", "v(rx_p)", "--minus", "v(rx_n)",
        "--sent", folder / "sent.txt", "--ui", UI, "--start", f"{RESET_RELEASE:.4e}",
        "--startup", STARTUP_BITS, "--bits", COMPARED_BITS,
        "--min-latency", LATENCY_WINDOW[0], "--max-latency", LATENCY_WINDOW[1],
        "--eye-csv", partial]))
    sources = [(lane, begin, "clock_spacing")]
    if energy:
        data = folder / "energy.dat"
        out.append(run(MEASURE, [
            "--file", data, "--supply", f"i(v_vcc)={vcc}", "--supply", f"i(v_vdd)={vdd}",
            "--ui", UI, "--energy-start", f"{ENERGY_START:.4e}", "--energy-bits", ENERGY_BITS]))
        sources.append((data, f"{ENERGY_START:.6e}", "clock_spacing_balanced_code"))

    # Spacing of the clock crossings at the taps: I up, Q up, I down, Q down
    i, q = CLOCKS["i"], CLOCKS["q"]
    for source, after, name in sources:
        edges = EdgeLists()
        cycle = [(i, "rising", q, "rising"), (q, "rising", i, "falling"),
                 (i, "falling", q, "falling"), (q, "falling", i, "rising")]
        gaps = [item for first, first_edge, second, second_edge in cycle
                for item in ("--gap", f"{edges(first, first_edge)}:{edges(second, second_edge)}")]
        out.append(figures("spacing", source, edges, *gaps, "--nominal", CLOCK_PERIOD / 4,
                           "--after", after, "--name", name))

    edges = EdgeLists()
    out.append(figures("skew", lane, edges, "--gap", f"{edges(i, 'rising')}:{edges(q, 'rising')}",
                       "--period", CLOCK_PERIOD, "--after", begin, "--name", "i_to_q_skew"))

    # Handovers and first chain latches
    edges = EdgeLists()
    items = [item for group, data, clock, edge in HANDOVERS
             for item in ("--handover", f"{group}={edges(data)}@{edges(clock, edge)}")]
    out.append(figures("handover", lane, edges, *items, "--after", begin, "--name", "handover"))

    for streams, name in ((MUX_INPUTS, "mux42_margin"), (FIRST_LATCHES, "first_latch_margin")):
        edges = EdgeLists()
        items = [item for stream, clock in streams
                 for item in ("--latch", f"{edges(stream)}@{edges(clock, 'falling')},"
                                         f"{edges(clock, 'rising')}")]
        out.append(figures("margin", lane, edges, *items, "--after", begin, "--name", name))

    # DAC drains at the tap clock crossings, and data ahead of each selecting
    # edge, taken at the pre-driver output crossing
    edges = EdgeLists()
    drains, leads = [], []
    for tap in TAPS:
        clock = CLOCKS[TAP_CLOCK[tap]]
        drains += ["--at", f"v({tap_node(tap, 'tail')})@{edges(clock)}"]
        for column, select in (("e", "rising"), ("o", "falling")):
            pair = (tap_node(tap, f"y{column}p"), tap_node(tap, f"y{column}n"))
            leads += ["--lead", f"{edges(pair)}@{edges(clock, select)}"]
    out.append(figures("minimum", lane, edges, *drains, "--after", begin, "--name", "dac_drain"))
    out.append(figures("lead", lane, edges, *leads, "--period", CLOCK_PERIOD, "--after", begin,
                       "--name", "data_lead"))

    # Simulation cost of the lane run
    out.append(run(FIGURES, ["cpu", "--log", folder / "lane.log",
                             "--stop", transient_stop(folder / "lane.sp"), "--ui", UI]))

    text = "".join(out)
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise BenchError(f"a lane tool printed an unparsed line: {line}")
        found[name] = float(value)
    found["latency_allowance_ui"] = allowance / UI
    sys.stdout.write(text)
    print(f"latency_allowance_ui = {allowance / UI:g}")
    return found


def finish_eye(folder):
    # The eye is written last, so a plot never shows a run that failed.
    os.replace(folder / "eye.part.csv", folder / "eye.csv")
