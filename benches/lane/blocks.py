#!/usr/bin/env python3
# ==============================================================================
# blocks.py : short block simulations of the lane at one corner
# ==============================================================================

import os
import pathlib
import re
import resource
import string
import subprocess
import time
import tomllib

import lane
from report import FIRST_LATCHES, HANDOVERS, MUX_INPUTS, EdgeLists, probe_nodes
from settings import (BALANCED_CODE, CHANNEL, CLOCK_PERIOD, CLOCK_START, FIGURES, OPPOINTS, ROOT,
                      TAP_FULL_SCALE_MA, TAPS, UI, BenchError)

DECKS = ROOT / "benches" / "lane" / "decks"

# With taps at code 0 the operating point at the fast and cold corners can
# run into NaN in the npn13G2 self-heating, and which gmin gets through
# changes from deck to deck. A deck that fails is run again with the next
# set; every shunt here carries under 1 nA a volt against the microamperes
# measured.
CONVERGENCE = ["rshunt=1e9 gmin=1e-9", "rshunt=1e9 gmin=1e-10", "rshunt=1e9",
               "rshunt=1e7 gmin=1e-9"]

# Largest de-emphasis whose settled level keeps the main tap's sign: every
# other tap at full scale against the main tap sums to its 10 mA, so the
# -1 UI tap is brought down to code 5. That leaves 0.67 mA, above the 0.58 mA
# that a 3 % error of every DAC could take away.
DEEMPHASIS = (-5, -15, 15, -15, -15)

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
# column.
SPACING_BITS = [0] * 2 + [1] * 3 + [0] * 2
SPACING_STOP = 1.05e-9
SPACING_AFTER = 0.35e-9
SPACING_STEP = 4e-12

# The run of eight ones is measured; the zeros after it give E and the far
# end a second edge, from which their delay is taken.
DEEMPHASIS_BITS = [0] * 2 + [1] * 8 + [0] * 2
FAR_END_ALLOWANCE = 0.95e-9      # E to the far end, 0.80 ns at typical
MID_CODE_TAPS = ("mh", "zero")

# Boundary run: the lane from its bench clocks and PRBS7 words to the pads,
# without the channel. The words are the lane's own, because the stored lane
# point holds the tree's state for them, and from that point the Newton solve
# failed at the cold corner with other words. As the tree starts, the streams
# all change together 0.7 ns (typical) to 1.35 ns (cold) after the reset is
# released, off the grid of the CMOS clock, so the handovers are taken from
# 1.7 ns after it. At cold the smallest capture setup came from the last bit
# of the first word, 7.6 ns after the release.
BOUNDARY_RESET = 0.5e-9
BOUNDARY_AFTER = 2.2e-9
BOUNDARY_STOP = 9e-9
BOUNDARY_WORDS = 0x7F

# Nodes of the stored lane operating point that are not in the boundary deck
ABSENT_NODES = ("agg_", "rx_", "x_channel.")


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def corner_codes(corner):
    """Presets as signed magnitudes, and the corner's duty and trim codes."""
    codes = tomllib.loads((ROOT / "benches" / "lane" / "codes.toml").read_text())
    presets = {}
    for name, taps in codes["presets"].items():
        presets[name] = tuple(-taps[tap][1] if taps[tap][0] else taps[tap][1] for tap in TAPS)
    termination, dcc = lane.corner_codes(codes, corner)
    return presets, dcc, termination


def sign_magnitude(value):
    return (1 if value < 0 else 0), abs(value)


def magnitude_volts(vdd, magnitude):
    return {b: vdd if (magnitude >> b) & 1 else 0.0 for b in range(4)}


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def pwl_source(name, node, points):
    return f"b_{name} {node} 0 v = pwl(time, {lane.pwl_text(points)})"


def bench_clocks(vcc, stop):
    # pwl(time) carries its last slope on, and the lane's clocks end on a
    # falling edge up to a period before their stop time, so they are made
    # to run a period past the end of the run.
    return lane.clock_sources(vcc, stop + CLOCK_PERIOD)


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


def code_sources(vdd, taps, termination, dcc):
    return lane.static_codes(f"{vdd:g}", taps, termination, dcc)


def set_taps(vdd, taps):
    lines = []
    for tap, value in zip(TAPS, taps):
        sign, magnitude = sign_magnitude(value)
        for b, volts in magnitude_volts(vdd, magnitude).items():
            lines.append(f"alter v_tap_{tap}_{b} dc={volts}")
        lines.append(f"alter v_tap_{tap}_4 dc={vdd if sign else 0}")
    return lines


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def output_deck(env, title, clocks, data, codes, load, control, channel=False):
    template = string.Template((DECKS / "output_stage.sp").read_text())
    return template.substitute(
        title=f"{title}, {env['SIGNOFF_CORNER']} corner",
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT,
        extra_includes=f".include {CHANNEL}" if channel else "",
        clocks="\n".join(clocks), data="\n".join(data), codes="\n".join(codes),
        load="\n".join(load), control="\n".join(control), convergence=CONVERGENCE[0])


def timing_probes():
    probes = ["v(ki_p)", "v(ki_n)", "v(kq_p)", "v(kq_n)", "v(vcc)", "v(pad_p)", "v(pad_n)"]
    for tap in TAPS:
        s = SHORT[tap]
        probes.append(f"v(xtaps.tail_{s})")
        probes += [f"v(xtaps.xc_{s}.{node})" for node in ("even", "odd")]
        for column in "eo":
            probes += [f"v(xtaps.y{column}{side}_{s})" for side in "pn"]
            probes += [f"v(xtaps.xp{column}_{s}.{node})"
                       for node in ("a_p", "a_n", "c_p", "c_n", "tail_s", "tail_x")]
    return probes


def hbt_pairs():
    # Collector and emitter of every HBT in the pre-drivers and tap cells.
    pairs = []
    for tap in TAPS:
        s = SHORT[tap]
        cell = f"xtaps.xc_{s}"
        pairs += [(f"{cell}.xqce", f"v({cell}.even)", f"v(xtaps.tail_{s})"),
                  (f"{cell}.xqco", f"v({cell}.odd)", f"v(xtaps.tail_{s})"),
                  (f"{cell}.xqep", "v(pad_n)", f"v({cell}.even)"),
                  (f"{cell}.xqen", "v(pad_p)", f"v({cell}.even)"),
                  (f"{cell}.xqop", "v(pad_n)", f"v({cell}.odd)"),
                  (f"{cell}.xqon", "v(pad_p)", f"v({cell}.odd)")]
        for column in "eo":
            pre = f"xtaps.xp{column}_{s}"
            y = f"v(xtaps.y{column}%s_{s})"
            pairs += [(f"{pre}.xqfp", "v(vcc)", f"v({pre}.a_p)"),
                      (f"{pre}.xqfn", "v(vcc)", f"v({pre}.a_n)"),
                      (f"{pre}.xqs1", f"v({pre}.c_n)", f"v({pre}.tail_s)"),
                      (f"{pre}.xqs2", f"v({pre}.c_p)", f"v({pre}.tail_s)"),
                      (f"{pre}.xqx1", f"v({pre}.c_p)", f"v({pre}.tail_x)"),
                      (f"{pre}.xqx2", f"v({pre}.c_n)", f"v({pre}.tail_x)"),
                      (f"{pre}.xqcp", y % "p", f"v({pre}.c_p)"),
                      (f"{pre}.xqcn", y % "n", f"v({pre}.c_n)")]
    return pairs


def tran_runs(vdd, preset_runs, stop, flips=TAPS):
    """Control lines for spacing runs: each preset at its own signs, then with
    the sign of one tap flipped at a time."""
    lines = [f"save {' '.join(timing_probes())}"]
    for label, taps in preset_runs:
        lines += set_taps(vdd, taps)
        lines += [f"tran 1p {stop:.4e} 0 {SPACING_STEP:.0e}",
                  f"let vd_{label}_base = v(pad_p) - v(pad_n)",
                  f"wrdata {label}_base.dat vd_{label}_base {' '.join(timing_probes())}",
                  "destroy all"]
        for tap, value in zip(TAPS, taps):
            if value == 0 or tap not in flips:
                continue
            flipped = [(-v if t == tap else v) for t, v in zip(TAPS, taps)]
            lines += set_taps(vdd, flipped)
            lines += [f"tran 1p {stop:.4e} 0 {SPACING_STEP:.0e}",
                      f"let vd_{label}_{tap} = v(pad_p) - v(pad_n)",
                      f"wrdata {label}_{tap}.dat vd_{label}_{tap}",
                      "destroy all"]
    return lines


def write_decks(env, folder, presets, dcc, termination):
    vcc, vdd = float(env["SIGNOFF_VCC"]), float(env["SIGNOFF_VDD"])
    preset = presets["centre_and_edge"]
    head = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    line = ["r_line pad_p pad_n 100"]

    # Spacing at the corner's duty codes
    for label, name in (("cae", "centre_and_edge"), ("ef", "edge_first")):
        control = head + tran_runs(vdd, [(label, presets[name])], SPACING_STOP) + ["rusage all"]
        (folder / f"spacing_{label}.sp").write_text(output_deck(
            env, f"blocks spacing, {name.replace('_', '-')} preset",
            bench_clocks(vcc, SPACING_STOP), data_sources(vcc, SPACING_BITS),
            code_sources(vdd, presets[name], termination, dcc), line, control))

    # Return loss in each static data state, and in state one the ghost
    # current with every tap at code 0. The bench clocks are held at their
    # crossing level, so every chain latch passes the data state; at a clock
    # level a latch holding could keep either state in the operating point.
    port = ["r_port_p pad_p port_p 50", "r_port_n pad_n port_n 50",
            "v_port_p port_p port_c dc 0 ac 0.5", "v_port_n port_n port_c dc 0 ac -0.5"]
    for state, high in (("one", True), ("zero", False)):
        top, bottom = (vcc, vcc - 0.3) if high else (vcc - 0.3, vcc)
        data = [f"v_e_p e_src_p 0 {top}", f"v_e_n e_src_n 0 {bottom}",
                f"v_o_p o_src_p 0 {top}", f"v_o_n o_src_n 0 {bottom}"]
        control = head + ["ac dec 40 10meg 5g",
                          "let s11 = 2 * (v(pad_p) - v(pad_n)) - 1",
                          "let rl = -db(s11)",
                          f"meas ac return_loss_{state} min rl from=10meg to=5g",
                          f"echo return_loss_db_{state} = $&return_loss_{state}"]
        if high:
            control += set_taps(vdd, (0, 0, 0, 0, 0))
            control += ["op"]
            for tap in TAPS:
                cell = f"q.xtaps.xc_{SHORT[tap]}"
                for device in ("xqep", "xqen", "xqop", "xqon"):
                    control.append(f"print @{cell}.{device}.qnpn13g2[ic]")
        control += ["rusage all"]
        (folder / f"pad_{state}.sp").write_text(output_deck(
            env, f"blocks pad, data state {state}", crossing_clocks(vcc), data,
            code_sources(vdd, preset, termination, dcc), port, control))

    # De-emphasis through the channel, then spacing at the mid duty code
    stop = data_time(len(DEEMPHASIS_BITS) - 2) + FAR_END_ALLOWANCE
    control = head + ["save v(rx_p) v(rx_n) v(e_p) v(e_n)"]
    control += set_taps(vdd, DEEMPHASIS)
    control += [f"tran 1p {stop:.4e} 0 4p",
                "wrdata deemphasis.dat v(rx_p) v(rx_n) v(e_p) v(e_n)", "destroy all",
                "rusage all"]
    receiver = ["x_channel pad_p pad_n rx_p rx_n agg_p agg_n agg_far_p agg_far_n 0 channel",
                "r_agg_p agg_p 0 50", "r_agg_n agg_n 0 50", "r_agg_far agg_far_p agg_far_n 100",
                "r_rx rx_p rx_n 100"]
    (folder / "deemphasis.sp").write_text(output_deck(
        env, "blocks de-emphasis", bench_clocks(vcc, stop), data_sources(vcc, DEEMPHASIS_BITS),
        code_sources(vdd, DEEMPHASIS, termination, dcc), receiver, control, channel=True))

    mid = {"i": BALANCED_CODE, "q": BALANCED_CODE}
    # Every adjacent pair shows both the long and the short gap of an
    # uncorrected clock, so one pair of the edge-first preset serves.
    control = head + tran_runs(vdd, [("mid", presets["edge_first"])], SPACING_STOP,
                               MID_CODE_TAPS)
    control += ["rusage all"]
    (folder / "mid.sp").write_text(output_deck(
        env, "blocks spacing at the mid duty code", bench_clocks(vcc, SPACING_STOP),
        data_sources(vcc, SPACING_BITS), code_sources(vdd, preset, termination, mid),
        line, control))


# ------------------------------------------------------------------------------
# Boundary deck
# ------------------------------------------------------------------------------

def boundary_nodeset(folder, corner):
    """The lane's stored point of this corner, or of the typical corner where
    none is stored, less the nodes the boundary deck does not hold."""
    source = OPPOINTS / f"{corner}.nodeset"
    if not source.exists():
        source = OPPOINTS / "typical.nodeset"
    if not source.exists():
        raise BenchError(f"{source} is missing: run make oppoint")
    lines = []
    for line in source.read_text().splitlines():
        match = re.match(r"\.nodeset v\(([^)]+)\)=", line)
        if match and not match.group(1).startswith(ABSENT_NODES):
            lines.append(line)
    if not lines:
        raise BenchError(f"{source} holds no node voltage")
    path = folder / "boundary.nodeset"
    path.write_text("\n".join(lines) + "\n")
    return path, source.name


def write_boundary_deck(env, folder):
    vcc, vdd = float(env["SIGNOFF_VCC"]), float(env["SIGNOFF_VDD"])
    codes = tomllib.loads((ROOT / "benches" / "lane" / "codes.toml").read_text())
    state_file = folder / "words.in"
    lane.write_state_file(state_file, lane.prbs7(127 * 32, seed=BOUNDARY_WORDS))
    nodeset, start = boundary_nodeset(folder, env["SIGNOFF_CORNER"])

    taps = " ".join(f"tap_{t}_{b}" for t in TAPS for b in range(5))
    ports = (" ".join(f"d{i}" for i in range(32)) + " rst_n clk_word cki_p cki_n ckq_p ckq_n"
             f" pad_p pad_n {taps} " + " ".join(f"term{b}" for b in range(4)) + " " +
             " ".join(f"dcc{p}{b}" for p in "iq" for b in range(6)) + " iref vdd vcc 0")
    reset = [f"v_rst rst_src 0 pwl(0 0 {BOUNDARY_RESET:.3e} 0 {BOUNDARY_RESET + 100e-12:.3e} "
             "{vdd})", "r_rst rst_src rst_n 1k"]
    probes = " ".join(probe_nodes())
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"save {probes}",
               "* An XSPICE device forces trtol to 1; xtrtol restores the default.",
               "set xtrtol=7",
               f"tran 1p {BOUNDARY_STOP:.4e} 0 4p",
               f"wrdata boundary.dat {probes}",
               "rusage all"]
    template = string.Template((DECKS / "boundary.sp").read_text())
    (folder / "boundary.sp").write_text(template.substitute(
        title=f"blocks boundary, {env['SIGNOFF_CORNER']} corner",
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT,
        reset="\n".join(reset),
        clocks="\n".join(bench_clocks(vcc, BOUNDARY_STOP)),
        codes="\n".join(lane.code_sources(codes, env["SIGNOFF_CORNER"])),
        words="\n".join(lane.word_source(vdd, state_file)), ports=ports,
        convergence=CONVERGENCE[0], nodeset=nodeset, control="\n".join(control)))
    return start


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def failed(folder, name, process):
    log = (folder / (name + ".log")).read_text()
    return process.returncode != 0 or bool(
        re.search(r"^Error|simulation\(s\) aborted|Timestep too small", log, re.M))


def run_ngspice(folder, groups):
    """Runs each group of decks in turn, the groups side by side, and a deck
    that fails again with the next convergence options."""
    def start(name, attempt):
        if attempt:
            deck = folder / (name + ".sp")
            deck.write_text(deck.read_text().replace(
                f"klu {CONVERGENCE[attempt - 1]}\n", f"klu {CONVERGENCE[attempt]}\n"))
        return subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder,
                                stdout=open(folder / (name + ".log"), "w"),
                                stderr=subprocess.STDOUT)

    running = {}
    for group in groups:
        queue = list(group)
        name = queue.pop(0)
        running[name] = (start(name, 0), 0, queue)
    while running:
        time.sleep(0.2)
        for name, (process, attempt, queue) in list(running.items()):
            if process.poll() is None:
                continue
            del running[name]
            if failed(folder, name, process):
                if attempt + 1 == len(CONVERGENCE):
                    raise BenchError(f"ngspice {name}.sp failed, see {name}.log")
                (folder / (name + ".log")).rename(folder / f"{name}.failed{attempt}.log")
                running[name] = (start(name, attempt + 1), attempt + 1, queue)
            elif queue:
                following = queue.pop(0)
                running[following] = (start(following, 0), 0, queue)


def figures(arguments, keep=None):
    """Figures of one lane_figures call, kept in a file when asked so that a
    later call can read them."""
    out = subprocess.run([str(FIGURES)] + [str(a) for a in arguments], capture_output=True,
                         text=True)
    if out.returncode != 0:
        raise BenchError("lane_figures failed: " + out.stderr.strip().splitlines()[0])
    if keep:
        keep.write_text(out.stdout)
    values = {}
    for text in out.stdout.splitlines():
        name, value = [part.strip() for part in text.split("=")]
        values[name] = float(value)
    return values


def spacing_figures(folder, label, taps, stem, flips=TAPS):
    """Each tap's own edge is where the base run crosses the run with that
    tap's sign flipped."""
    arguments = ["spacing", "--file", str(folder / f"{label}_base.dat")]
    on = [tap for tap, value in zip(TAPS, taps) if value != 0 and tap in flips]
    for tap in on:
        arguments += ["--file", str(folder / f"{label}_{tap}.dat"),
                      "--edges", f"{tap}=vd_{label}_base,vd_{label}_{tap}"]
    gaps = [f"{a}:{b}" for a, b in zip(TAPS, TAPS[1:]) if a in on and b in on]
    for gap in gaps:
        arguments += ["--gap", gap]
    arguments += ["--nominal", "50e-12", "--after", f"{SPACING_AFTER}", "--name", stem]
    return figures(arguments, folder / f"{stem}.figures"), gaps


def tap_figures(folder, label):
    base = str(folder / f"{label}_base.dat")
    found = {}
    clock_edges = ["--edges", "i=v(ki_p),v(ki_n)", "--edges", "q=v(kq_p),v(kq_n)"]
    window = ["--after", f"{SPACING_AFTER}"]
    found.update(figures(["skew", "--file", base] + clock_edges + window +
                         ["--gap", "i:q", "--period", f"{CLOCK_PERIOD}", "--name", "i_to_q_skew"]))

    at = []
    for tap in TAPS:
        clock, _ = SELECT[tap]
        at += ["--at", f"v(xtaps.tail_{SHORT[tap]})@{clock}"]
    found.update(figures(["minimum", "--file", base] + clock_edges + window + at +
                         ["--name", "dac_drain"]))

    leads = []
    data_edges = []
    for tap in TAPS:
        s = SHORT[tap]
        clock, even = SELECT[tap]
        odd = "+" if even == "-" else "-"
        for column, edge in (("e", even), ("o", odd)):
            data_edges += ["--edges", f"y{column}_{s}=v(xtaps.y{column}p_{s}),v(xtaps.y{column}n_{s})"]
            leads += ["--lead", f"y{column}_{s}@{clock}{edge}"]
    found.update(figures(["lead", "--file", base] + clock_edges + data_edges + window + leads +
                         ["--period", f"{CLOCK_PERIOD}", "--name", "data_lead"]))
    return found


def worst(name, pick, sources):
    """The lowest or highest of named figures in files, and the index of its
    source."""
    arguments = ["worst", "--pick", pick, "--name", name]
    for figure, path in sources:
        arguments += ["--figure", f"{figure}={path}"]
    values = figures(arguments)
    return {name: values[name]}, int(values[f"{name}_from"]) - 1


def vce_figure(folder, labels):
    pairs = hbt_pairs()
    devices = []
    for label in labels:
        arguments = ["difference", "--file", str(folder / f"{label}_base.dat")]
        for index, (_, collector, emitter) in enumerate(pairs):
            arguments += ["--pair", f"d{index}={collector},{emitter}"]
        values = figures(arguments + ["--after", f"{SPACING_AFTER}", "--name", "vce"],
                         folder / f"vce_{label}.figures")
        devices.append(pairs[int(values["vce_max_pair"]) - 1][0])
    found, index = worst("vce_max_v", "highest",
                         [("vce_max_v", folder / f"vce_{label}.figures") for label in labels])
    return found, devices[index]




def pad_figures(folder, log):
    found = {}
    for state in ("one", "zero"):
        name = f"return_loss_db_{state}"
        found.update(worst(name, "lowest", [(name, folder / f"pad_{state}.log")])[0])

    arguments = ["ghost", "--log", folder / "pad_one.log", "--name", "ghost_current"]
    for tap in TAPS:
        arguments += ["--tap", f"{SHORT[tap]}={TAP_FULL_SCALE_MA[tap] * 1e-3:g}"]
    ghost = figures(arguments)
    columns = [(tap, column) for tap in TAPS for column in "eo"]
    for tap, column in columns:
        stem = f"ghost_current_{SHORT[tap]}_{column}"
        log.append(f"ghost, tap {tap} column {column}: {ghost[stem + '_ua']:.1f} uA, "
                   f"{ghost[stem + '_pct']:.2f} %")
    found["ghost_current_pct"] = ghost["ghost_current_pct"]
    tap, column = columns[int(ghost["ghost_current_worst"]) - 1]
    log.append(f"largest ghost current: tap and column {tap} {column}")
    found.update(worst("return_loss_db", "lowest",
                       [(f"return_loss_db_{state}", folder / f"pad_{state}.log")
                        for state in ("one", "zero")])[0])
    return found


def deemphasis_figure(folder):
    """Largest far-end level in the UI after the crossing into the run over
    the sample at the run's last bit but one."""
    data = str(folder / "deemphasis.dat")

    # The settled far-end level at this setting is a few tens of mV, and at
    # the fast corner its ripple crossed zero twice; 10 mV of hysteresis
    # keeps one crossing per transition.
    latency = figures(["spacing", "--file", data, "--edges", "e=v(e_p),v(e_n)",
                       "--edges", "rx=v(rx_p),v(rx_n)", "--gap", "e:rx",
                       "--nominal", "0.8e-9", "--hysteresis", "0.01", "--name", "far_end"])
    delay = latency["far_end_min_ps"] * 1e-12
    runs = []
    bit = 0
    while bit < len(DEEMPHASIS_BITS):
        length = 1
        while bit + length < len(DEEMPHASIS_BITS) and \
                DEEMPHASIS_BITS[bit + length] == DEEMPHASIS_BITS[bit]:
            length += 1
        # The settled level is read one bit before the run ends, because the
        # -1 UI tap of the next transition moves the last bit.
        if bit > 0 and length >= 8:
            runs += ["--run", f"{data_time(bit) + delay:.5e},"
                              f"{data_time(bit + length - 2) + delay + UI / 2:.5e}"]
        bit += length
    found = figures(["deemphasis", "--file", data, "--signal", "v(rx_p)", "--minus", "v(rx_n)"]
                    + runs + ["--peak-window", f"{UI}", "--statistic", "worst",
                              "--name", "deemphasis_range"])
    found["far_end_delay_ps"] = latency["far_end_min_ps"]
    return found


def smallest_code_figures(folder, presets):
    """Each tap beside its neighbours, in the preset holding its smallest
    non-zero code."""
    labels = {"centre_and_edge": "cae", "edge_first": "ef"}
    found = {}
    for index, tap in enumerate(TAPS):
        code, preset = min((abs(taps[index]), name) for name, taps in presets.items()
                           if taps[index] != 0 and name in labels)
        taps, label = presets[preset], labels[preset]
        pairs = [pair for pair in zip(TAPS, TAPS[1:]) if tap in pair and
                 all(taps[TAPS.index(t)] != 0 for t in pair)]
        arguments = ["spacing", "--file", str(folder / f"{label}_base.dat")]
        for other in sorted({t for pair in pairs for t in pair}):
            arguments += ["--file", str(folder / f"{label}_{other}.dat"),
                          "--edges", f"{other}=vd_{label}_base,vd_{label}_{other}"]
        for first, second in pairs:
            arguments += ["--gap", f"{first}:{second}"]
        found.update(figures(arguments + ["--nominal", "50e-12", "--after", f"{SPACING_AFTER}",
                                          "--name", f"tap_spacing_{tap}_code{code}"]))
    return found


def boundary_figures(folder):
    """Capture and retime setup and hold, 4:2 inputs and first chain latches,
    by the lane bench's own node lists."""
    data = folder / "boundary.dat"
    window = ["--after", f"{BOUNDARY_AFTER:.4e}"]
    edges = EdgeLists()
    items = [item for group, stream, clock, edge in HANDOVERS
             for item in ("--handover", f"{group}={edges(stream)}@{edges(clock, edge)}")]
    found = figures(["handover", "--file", data] + edges.arguments() + items + window +
                    ["--name", "handover"])
    for streams, name in ((MUX_INPUTS, "mux42_margin"), (FIRST_LATCHES, "first_latch_margin")):
        edges = EdgeLists()
        items = [item for stream, clock in streams
                 for item in ("--latch", f"{edges(stream)}@{edges(clock, 'falling')},"
                                         f"{edges(clock, 'rising')}")]
        found.update(figures(["margin", "--file", data] + edges.arguments() + items + window +
                             ["--name", name]))
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    env = lane.environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    for needed in (FIGURES, CHANNEL):
        if not needed.exists():
            raise BenchError(f"{needed} is missing: run make all first")
    presets, dcc, termination = corner_codes(env["SIGNOFF_CORNER"])
    lane.spiceinit(folder)
    write_decks(env, folder, presets, dcc, termination)
    start = write_boundary_deck(env, folder)

    # The mismatch rows judge spacing and termination after calibration,
    # and neither loop is built, so a mismatch sample has nothing to run.
    if os.environ.get("SIGNOFF_SEED"):
        raise BenchError("mismatch samples need the duty-cycle and termination loops, "
                         "which are not built")
    run_ngspice(folder, [["boundary", "mid"],
                         ["spacing_cae", "pad_one", "pad_zero", "spacing_ef", "deemphasis"]])

    log = [f"duty codes i {dcc['i']} and q {dcc['q']}, termination code {termination}"]
    found = {}
    _, gaps = spacing_figures(folder, "cae", presets["centre_and_edge"], "cae")
    _, more = spacing_figures(folder, "ef", presets["edge_first"], "ef")
    # At the fixed per-corner duty codes, not after the duty-cycle loop, so
    # the spacing rows are not fed from here.
    for end, pick in (("min", "lowest"), ("max", "highest")):
        found.update(worst(f"tap_spacing_fixed_code_{end}_ps", pick,
                           [(f"{stem}_{end}_ps", folder / f"{stem}.figures")
                            for stem in ("cae", "ef")])[0])
    log.append("spacing pairs, centre-and-edge " + " ".join(gaps) +
               ", edge-first " + " ".join(more))
    found.update(smallest_code_figures(folder, presets))
    balanced, _ = spacing_figures(folder, "mid", presets["edge_first"], "tap_spacing_balanced_code",
                                  MID_CODE_TAPS)
    found.update(balanced)
    found.update(tap_figures(folder, "cae"))
    vce, device = vce_figure(folder, ["cae", "ef"])
    found.update(vce)
    log.append(f"largest Vce in {device}")
    found.update(pad_figures(folder, log))
    found.update(deemphasis_figure(folder))
    log.append("de-emphasis taps (-1, -0.5, 0, +0.5, +1 UI) " +
               " ".join(f"{value:+d}" for value in DEEMPHASIS))
    found.update(boundary_figures(folder))
    log.append(f"boundary run from the stored lane point {start}, PRBS7 words from seed "
               f"0x{BOUNDARY_WORDS:02X}, handovers after {BOUNDARY_AFTER:g} s")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_seconds"] = usage.ru_utime + usage.ru_stime
    (folder / "blocks.log").write_text("\n".join(log) + "\n")
    for text in log:
        print(f"* {text}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
