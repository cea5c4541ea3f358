#!/usr/bin/env python3
# ==============================================================================
# report.py : lane figures from the transient waveforms
# ==============================================================================

import subprocess
import sys

import numpy as np

from settings import (BenchError, CLOCK_PERIOD, COMPARED_BITS, ENERGY_BITS, ENERGY_START,
                      LATENCY_ALLOWANCE, LATENCY_WINDOW, MEASURE, RESET_RELEASE, STARTUP_BITS,
                      TAPS, UI)


# ------------------------------------------------------------------------------
# Figures from edge lists
# ------------------------------------------------------------------------------

def measure(arguments):
    result = subprocess.run([str(MEASURE)] + arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("lane_measure failed: " + result.stderr.strip())
    return result.stdout


def edges(data, positive, negative, folder, tag):
    table = folder / f"edges_{tag}.csv"
    measure(["--file", str(data), "--signal", positive, "--minus", negative, "--edges",
             "--edge-csv", str(table)])
    rising, falling = [], []
    for line in table.read_text().splitlines()[1:]:
        kind, time = line.split(",")
        (rising if kind == "rising" else falling).append(float(time))
    if not rising or not falling:
        raise BenchError(f"no edges on {positive} - {negative}")
    return np.array(rising), np.array(falling)


def after(times, begin):
    return times[times > begin]


def spacing(clock_i, clock_q, begin):
    # Adjacent tap spacing from the clock crossings: I up, Q up, I down, Q down.
    marks = sorted([(t, "i+") for t in after(clock_i[0], begin)]
                   + [(t, "q+") for t in after(clock_q[0], begin)]
                   + [(t, "i-") for t in after(clock_i[1], begin)]
                   + [(t, "q-") for t in after(clock_q[1], begin)])
    order = {"i+": "q+", "q+": "i-", "i-": "q-", "q-": "i+"}
    gaps = [b[0] - a[0] for a, b in zip(marks, marks[1:]) if order[a[1]] == b[1]]
    if len(gaps) < 8:
        raise BenchError("too few clock crossings for the tap spacing")
    return 1e12 * min(gaps), 1e12 * max(gaps)


def skew(clock_i, clock_q, begin):
    rising_i, rising_q = after(clock_i[0], begin), after(clock_q[0], begin)
    offsets = [q - rising_i[rising_i < q][-1] for q in rising_q if np.any(rising_i < q)]
    if not offsets:
        raise BenchError("no clock edges for the I-to-Q skew")
    return 1e12 * (np.mean(offsets) - CLOCK_PERIOD / 4)


def window(data_edges, capture, begin):
    # Shortest time from a data edge to the next capture edge, and from a capture
    # edge to the next data edge.
    setup, hold = [], []
    for t in after(data_edges, begin):
        later, earlier = capture[capture > t], capture[capture <= t]
        if len(later) and len(earlier):
            setup.append(later[0] - t)
            hold.append(t - earlier[-1])
    if not setup:
        raise BenchError("no retimer input edges inside the run")
    return 1e12 * min(setup), 1e12 * min(hold)


def opaque_margin(changes, closing, opening, begin):
    # A stream must change while its first chain latch is opaque (clock low),
    # so every copy down the chain moves on a clock edge. The margin is the
    # distance to the nearer end of that interval, negative when the change
    # falls while the latch is transparent.
    margins = []
    for t in after(changes, begin):
        closed, opened, next_open = closing[closing <= t], opening[opening <= t], opening[opening > t]
        next_close = closing[closing > t]
        if not len(closed) or not len(next_open) or not len(next_close):
            continue
        if len(opened) and opened[-1] > closed[-1]:
            margins.append(-min(t - opened[-1], next_close[0] - t))
        else:
            margins.append(min(t - closed[-1], next_open[0] - t))
    if not margins:
        raise BenchError("no stream edges at the first chain latches inside the run")
    return 1e12 * min(margins)


def table(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    values = np.loadtxt(path, skiprows=1)
    return {name: values[:, k] for k, name in enumerate(names)}


TAP_CLOCK = {"m1": ("i", 1), "mh": ("q", 1), "zero": ("i", 0), "ph": ("q", 0), "p1": ("i", 1)}


def report(folder, vcc, vdd):
    # Bits and eye at the far end
    figures = measure(
        ["--file", str(folder / "lane.dat"), "--signal", "v(rx_p)", "--minus", "v(rx_n)",
         "--sent", str(folder / "sent.txt"), "--ui", str(UI), "--start", f"{RESET_RELEASE:.4e}",
         "--startup", str(STARTUP_BITS), "--bits", str(COMPARED_BITS),
         "--min-latency", str(LATENCY_WINDOW[0]), "--max-latency", str(LATENCY_WINDOW[1]),
         "--eye-csv", str(folder / "eye.csv")])
    energy = measure(
        ["--file", str(folder / "energy.dat"), "--supply", f"i(v_vcc)={vcc}",
         "--supply", f"i(v_vdd)={vdd}", "--ui", str(UI), "--energy-start", f"{ENERGY_START:.4e}",
         "--energy-bits", str(ENERGY_BITS)])
    sys.stdout.write(figures)
    sys.stdout.write(energy)

    # Review figures from the same transient
    data = folder / "lane.dat"
    begin = RESET_RELEASE + LATENCY_ALLOWANCE / 2
    clock = {p: edges(data, f"v(x_tx.k{p}_p)", f"v(x_tx.k{p}_n)", folder, f"k{p}") for p in "iq"}
    lowest, highest = spacing(clock["i"], clock["q"], begin)
    print(f"tap_spacing_min_ps = {lowest:.2f}")
    print(f"tap_spacing_max_ps = {highest:.2f}")
    print(f"i_to_q_skew_ps = {skew(clock['i'], clock['q'], begin):.2f}")

    energy_data = folder / "energy.dat"
    mid = {p: edges(energy_data, f"v(x_tx.k{p}_p)", f"v(x_tx.k{p}_n)", folder, f"mid_k{p}")
           for p in "iq"}
    lowest, highest = spacing(mid["i"], mid["q"], ENERGY_START)
    print(f"tap_spacing_mid_code_min_ps = {lowest:.2f}")
    print(f"tap_spacing_mid_code_max_ps = {highest:.2f}")

    # Retimers capture on the falling edge of their clock: even on d1i, odd on
    # the inverted d1q.
    even_capture = edges(data, "v(x_tx.d1i_p)", "v(x_tx.d1i_n)", folder, "ce")[1]
    odd_capture = edges(data, "v(x_tx.d1q_p)", "v(x_tx.d1q_n)", folder, "co")[0]
    setups, holds = [], []
    for stream, capture in ((0, even_capture), (1, even_capture), (2, odd_capture),
                            (3, odd_capture)):
        rising, falling = edges(data, f"v(x_tx.r{stream}_p)", f"v(x_tx.r{stream}_n)", folder,
                                f"r{stream}")
        setup, hold = window(np.sort(np.concatenate([rising, falling])), capture, begin)
        setups.append(setup)
        holds.append(hold)
    print(f"retimer_setup_ps = {min(setups):.1f}")
    print(f"retimer_hold_ps = {min(holds):.1f}")

    # First chain latches: even on Q, odd on Qb
    q_rising, q_falling = clock["q"]
    stream_e = np.sort(np.concatenate(edges(data, "v(x_tx.e_p)", "v(x_tx.e_n)", folder, "e")))
    stream_o = np.sort(np.concatenate(edges(data, "v(x_tx.o_p)", "v(x_tx.o_n)", folder, "o")))
    margin = min(opaque_margin(stream_e, q_falling, q_rising, begin),
                 opaque_margin(stream_o, q_rising, q_falling, begin))
    print(f"first_latch_margin_ps = {margin:.1f}")

    # DAC drains at the tap clock crossings, and data ahead of each selecting edge
    waves = table(data)
    time = waves["time"]
    drains, leads = [], []
    for tap in TAPS:
        short = "0" if tap == "zero" else tap
        phase, inverted = TAP_CLOCK[tap]
        rising, falling = clock[phase]
        crossings = after(np.concatenate([rising, falling]), begin)
        if not len(crossings):
            raise BenchError(f"no clock crossings at tap {tap}")
        tail = waves[f"v(x_tx.xtaps.tail_{short})"]
        drains.append(np.min(np.interp(crossings, time, tail)))

        # The lead is taken from the pre-driver output crossing, not from its
        # settled level.
        for column, select in (("e", falling if inverted else rising),
                               ("o", rising if inverted else falling)):
            data_edges = np.sort(np.concatenate(edges(
                data, f"v(x_tx.xtaps.y{column}p_{short})", f"v(x_tx.xtaps.y{column}n_{short})",
                folder, f"y{column}_{short}")))
            ahead = [t - data_edges[data_edges < t][-1] for t in after(select, begin)
                     if np.any(data_edges < t)]
            if not ahead:
                raise BenchError(f"no data edges ahead of the selecting edges at tap {tap}")
            leads.append(min(ahead))
    print(f"dac_drain_min_v = {min(drains):.3f}")
    print(f"data_lead_min_ps = {1e12 * min(leads):.1f}")
