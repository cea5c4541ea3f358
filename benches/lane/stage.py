# ==============================================================================
# stage.py : output-stage decks of the lane benches
# ==============================================================================

import os
import string

from settings import (CHANNEL, CLOCK_PERIOD, CLOCK_START, ROOT, TAPS, UI, predriver_device,
                      predriver_node, tap_cell, tap_net)
from sources import clock_sources, pwl_text, static_codes

DECKS = ROOT / "benches" / "lane" / "decks"

SHORT = {"m1": "m1", "mh": "mh", "zero": "0", "ph": "ph", "p1": "p1"}

# Selecting clock of each tap and the edge of it that selects the even
# column; the odd column is selected on the other edge.
SELECT = {"m1": ("i", "-"), "mh": ("q", "-"), "zero": ("i", "+"), "ph": ("q", "+"),
          "p1": ("i", "-")}

# E changes 22 ps after each bench I crossing and O 100 ps later: mid-way
# through the opaque half of their first chain latch, the clock buffer
# taking about 27 ps.
DATA_OFFSET = 22e-12
DATA_EDGE = 20e-12

# Spacing runs: three ones between zeros give one transition carried by each
# column. They load the pads with 100 ohm rather than the channel, whose
# operating point took 72 of the 89 CPU s of one run at typical, against 8 s
# with the resistor (note "Model pulses from the spacing runs").
SPACING_BITS = [0] * 2 + [1] * 3 + [0] * 2
SPACING_STOP = 1.05e-9
SPACING_AFTER = 0.35e-9
SPACING_STEP = 4e-12

# Output-stage decks fail their first operating point with some settings,
# and which one gets through depends on the corner; each deck starts with
# the setting that converged there in the blocks bench (note "Blocks bench:
# convergence settings by corner"), and falls back on the others.
FIRST_SETTING = {"typical": "rshunt=1e9 gmin=1e-10", "slow": "rshunt=1e9 gmin=1e-9",
                 "fast": "rshunt=1e9 gmin=1e-10", "cold": "rshunt=1e9 gmin=1e-10"}
SAMPLE_SETTING = "rshunt=1e9"


def first_setting(env):
    """Mismatch samples at typical failed gmin=1e-10 in most of their
    spacing runs, and converged without gmin."""
    if os.environ.get("SIGNOFF_SEED"):
        return SAMPLE_SETTING
    return FIRST_SETTING.get(env["SIGNOFF_CORNER"], FIRST_SETTING["typical"])


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def pwl_source(name, node, points):
    return f"b_{name} {node} 0 v = pwl(time, {pwl_text(points)})"


def bench_clocks(vcc, stop):
    # pwl(time) carries its last slope on, and the clocks end on a falling
    # edge up to a period before their stop time, so they run a period past
    # the end of the run. They start at their crossing, so every HBT's
    # operating point is near the temperature it runs at: its self-heating
    # settles over 5 to 7 ns (note "Duty sensor: limited copy and rounding
    # offset").
    return clock_sources(vcc, stop + CLOCK_PERIOD, start_mid=True)


def crossing_clocks(vcc):
    lines = []
    for name in ("i", "q"):
        for side in ("p", "n"):
            lines.append(f"v_ck{name}_{side} ck{name}_{side}_src 0 {vcc - 0.2:.4f}")
            lines.append(f"r_ck{name}_{side} ck{name}_{side}_src ck{name}_{side} 50")
    return lines


def data_time(bit):
    return CLOCK_START + DATA_OFFSET + bit * UI


def data_sources(vcc, bits):
    # Even line bits go to E and odd ones to O, each held for two UI.
    lines = []
    for column, first in (("e", 0), ("o", 1)):
        level = bits[first]
        points = [(0.0, level)]
        for bit in range(first, len(bits), 2):
            if bits[bit] != level:
                t = data_time(bit)
                points += [(t - DATA_EDGE / 2, level), (t + DATA_EDGE / 2, bits[bit])]
                level = bits[bit]
        # pwl(time) carries its last slope on, so the level is held to the end
        points.append((1e-6, level))
        for side, inverted in (("p", False), ("n", True)):
            wave = [(t, vcc - 0.3 * (v if inverted else 1 - v)) for t, v in points]
            lines.append(pwl_source(f"{column}_{side}", f"{column}_src_{side}", wave))
    return lines


def held_data(vcc, high):
    top, bottom = (vcc, vcc - 0.3) if high else (vcc - 0.3, vcc)
    return [f"v_e_p e_src_p 0 {top}", f"v_e_n e_src_n 0 {bottom}",
            f"v_o_p o_src_p 0 {top}", f"v_o_n o_src_n 0 {bottom}"]


def set_taps(vdd, taps):
    lines = []
    for tap, value in zip(TAPS, taps):
        magnitude = abs(value)
        for b in range(4):
            lines.append(f"alter v_tap_{tap}_{b} dc={vdd if (magnitude >> b) & 1 else 0.0}")
        lines.append(f"alter v_tap_{tap}_4 dc={vdd if value < 0 else 0}")
    return lines


# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

LINE = ["r_line pad_p pad_n 100"]

# The channel with its aggressor pair held quiet and the bench receiver
CHANNEL_LOAD = ["x_channel pad_p pad_n rx_p rx_n agg_p agg_n agg_far_p agg_far_n 0 channel",
                "r_agg_p agg_p 0 50", "r_agg_n agg_n 0 50", "r_agg_far agg_far_p agg_far_n 100",
                "r_rx rx_p rx_n 100"]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def output_deck(env, title, clocks, data, codes, load, control):
    """The lane's output stage with its calibration blocks, from the deck
    template: codes is a code set for static_codes, or a list of lines."""
    template = string.Template((DECKS / "output_stage.sp").read_text())
    code_lines = codes if isinstance(codes, list) else static_codes(f"{float(env['SIGNOFF_VDD']):g}",
                                                                     codes)
    channel = any(line.startswith("x_channel") for line in load)
    return template.substitute(
        title=f"{title}, {env['SIGNOFF_CORNER']} corner",
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT,
        extra_includes=f".include {CHANNEL}" if channel else "",
        clocks="\n".join(clocks), data="\n".join(data), codes="\n".join(code_lines),
        load="\n".join(load), control="\n".join(control),
        convergence=first_setting(env))


def timing_probes():
    probes = ["v(ki_p)", "v(ki_n)", "v(kq_p)", "v(kq_n)", "v(vcc)", "v(pad_p)", "v(pad_n)"]
    for tap in TAPS:
        s = SHORT[tap]
        probes.append(f"v({tap_net(s, 'tail')})")
        probes += [f"v({tap_cell(s)}.{node})" for node in ("even", "odd")]
        for column in "eo":
            probes += [f"v({tap_net(s, f'y{column}{side}')})" for side in "pn"]
            probes += [f"v({predriver_node(s, column, node)})"
                       for node in ("a_p", "a_n", "c_p", "c_n", "tail_s", "tail_x")]
    return probes


def hbt_pairs():
    # Collector and emitter of every HBT in the pre-drivers and tap cells.
    pairs = []
    for tap in TAPS:
        s = SHORT[tap]
        cell = tap_cell(s)
        tail = f"v({tap_net(s, 'tail')})"
        pairs += [(f"{cell}.xqce", f"v({cell}.even)", tail),
                  (f"{cell}.xqco", f"v({cell}.odd)", tail),
                  (f"{cell}.xqep", "v(pad_n)", f"v({cell}.even)"),
                  (f"{cell}.xqen", "v(pad_p)", f"v({cell}.even)"),
                  (f"{cell}.xqop", "v(pad_n)", f"v({cell}.odd)"),
                  (f"{cell}.xqon", "v(pad_p)", f"v({cell}.odd)")]
        for column in "eo":
            def node(name):
                return f"v({predriver_node(s, column, name)})"

            def y(side):
                return f"v({tap_net(s, f'y{column}{side}')})"

            def device(name):
                return predriver_device(s, column, name)

            pairs += [(device("xqfp"), "v(vcc)", node("a_p")),
                      (device("xqfn"), "v(vcc)", node("a_n")),
                      (device("xqs1"), node("c_n"), node("tail_s")),
                      (device("xqs2"), node("c_p"), node("tail_s")),
                      (device("xqx1"), node("c_p"), node("tail_x")),
                      (device("xqx2"), node("c_n"), node("tail_x")),
                      (device("xqcp"), y("p"), node("c_p")),
                      (device("xqcn"), y("n"), node("c_n"))]
    return pairs


def spacing_runs(taps, flips=TAPS):
    """The runs of one spacing measurement: every tap at its own sign, then
    each flipped tap's sign reversed alone, as (label, taps) pairs."""
    runs = [("base", list(taps))]
    for tap, value in zip(TAPS, taps):
        if value != 0 and tap in flips:
            runs.append((tap, [(-v if t == tap else v) for t, v in zip(TAPS, taps)]))
    return runs


HEAD = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]


def spacing_decks(env, folder, label, title, taps, codes, flips=TAPS, load=LINE):
    """One deck a run, so a run whose operating point fails is tried again
    with the next setting alone. The base run keeps every timing probe, the
    flipped runs the pads."""
    vcc = float(env["SIGNOFF_VCC"])
    probes = " ".join(timing_probes())
    names = []
    for run, run_taps in spacing_runs(taps, flips):
        vector = f"vd_{label}_{run}"
        saved = probes if run == "base" else "v(pad_p) v(pad_n)"
        control = HEAD + [f"save {saved}",
                          f"tran 1p {SPACING_STOP:.4e} 0 {SPACING_STEP:.0e}",
                          f"let {vector} = v(pad_p) - v(pad_n)",
                          f"wrdata {label}_{run}.dat {vector} {saved}", "rusage all"]
        name = f"spacing_{label}_{run}"
        (folder / f"{name}.sp").write_text(output_deck(
            env, f"{title}, run {run}", bench_clocks(vcc, SPACING_STOP),
            data_sources(vcc, SPACING_BITS), dict(codes, taps=list(run_taps)), load, control))
        names.append(name)
    return names
