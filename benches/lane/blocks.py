#!/usr/bin/env python3
# ==============================================================================
# blocks.py : block simulations and the model of the lane at one corner
# ==============================================================================

import os
import pathlib
import re
import resource

import training
from runner import Progress, figures, run_decks, tool
from settings import (BALANCED_CODE, CHANNEL, CLOCK_PERIOD, FIGURES, ROOT, TAP_FULL_SCALE_MA,
                      TAPS, UI, BenchError, require_extracted, tap_cell, tap_net)
from sources import environment, spiceinit, static_codes
from stage import (CHANNEL_LOAD, FIRST_SETTING, HEAD, LINE, SELECT, SHORT, SPACING_AFTER, SPACING_BITS,
                   bench_clocks, crossing_clocks, data_sources, data_time, held_data, hbt_pairs,
                   output_deck, set_taps, spacing_decks)

# Largest de-emphasis whose settled level keeps the main tap's sign: every
# other tap at full scale against the main tap sums to its 10 mA, so the
# -1 UI tap is brought down to code 5. That leaves 0.67 mA, above the 0.58 mA
# that a 3 % error of every DAC could take away.
DEEMPHASIS = (-5, -15, 15, -15, -15)

# The run of eight ones is measured; the zeros after it give E and the far
# end a second edge, from which their delay is taken.
DEEMPHASIS_BITS = [0] * 2 + [1] * 8 + [0] * 2
FAR_END_ALLOWANCE = 0.95e-9      # E to the far end, 0.80 ns at typical
MID_CODE_TAPS = ("mh", "zero")

# Worst static state for the return loss: every tap at full scale with one
# sign, so the whole 20 mA flows through one pad, in both data states.
FULL_SCALE = (15, 15, 15, 15, 15)
PAD_FIGURES = ROOT / "build" / "cpp" / "pad_figures"

# The spacing at the balanced duty code is taken before the loops run, at
# the middle trim code, which does not move the tap edges.
MID_TRIM = training.CALIBRATION_TRIM

PRESET_LABELS = {"centre_and_edge": "cae", "edge_first": "ef"}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Copies of the chain latches, every one at the same state, as a long run of
# equal bits leaves them. Latches held by a static clock can keep either
# state in an operating point, and nodesets at the copies' levels made the
# first one fail, so each held state is solved from the one before and every
# copy's level is read back and checked.
COPIES = [f"{column}{k}" for column in "eo" for k in ("m2", "m1", "0", "p1", "p2")]
COPY_SWING = 0.2


def copy_net(copy):
    return f"xtaps.xedge.{copy}" if copy in ("e0", "o0") else f"xtaps.{copy}"


def check_copies(log_path, level):
    """Every copy at the streams' state in every held clock state, read from
    the printed copy_NAME values of a pad deck's log."""
    values = {}
    for line in log_path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*copy_(\w+)\s*=\s*(\S+)", line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    sign = 1 if level else -1
    for copy in COPIES:
        found = values.get(copy, [])
        if len(found) != len(CLOCK_STATES):
            raise BenchError(f"{log_path.name}: {len(found)} levels of copy {copy}, "
                             f"{len(CLOCK_STATES)} expected")
        if any(not sign * value > COPY_SWING for value in found):
            raise BenchError(f"{log_path.name}: copy {copy} is not held at the streams' state "
                             f"({', '.join(f'{v:.3f}' for v in found)} V)")

# Clock states of the return-loss runs: the bench inputs held high, low and
# at their crossing. Held high or low the columns' junctions give the largest
# pad node (note "tap array: pad node in the worst static state").
CLOCK_STATES = (("high", 0.1, 0.3), ("low", 0.3, 0.1), ("cross", 0.2, 0.2))


# The pad deck's operating points at slow failed with gmin 1e-9 and 1e-10,
# and converged without gmin.
PAD_SETTING = {"slow": "rshunt=1e9"}


def pad_deck(env, folder, codes, state, level):
    """Return loss of the tap array in the worst static state: every tap at
    full scale with one sign, so 20 mA flow through one pad, in one data
    state (one deck a state) and each held clock state, at the trim and duty
    codes found. In the deck of state one, a last operating point with every
    tap at code 0 and the clocks at their crossing gives the ghost current of
    the deselected columns."""
    vcc, vdd = float(env["SIGNOFF_VCC"]), float(env["SIGNOFF_VDD"])
    code = dict(codes, taps=list(FULL_SCALE))
    lines = [f"* blocks pad node, worst static state, {env['SIGNOFF_CORNER']} corner",
             f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'spice' / 'tap_array.sp'}", "",
             "v_vcc vcc 0 {vcc}", "v_vdd vdd 0 {vdd}", "i_ref vcc iref 100u",
             "r_ref vcc iref 1meg", "xbias iref vbn 0 bias", "xw_vbn vbn 0 cparasitic c=200f", ""]

    # Held bench clocks into both buffers, with the lane's spine and loads
    for pair in ("i", "q"):
        for side in ("p", "n"):
            lines += [f"v_ck{pair}_{side} ck{pair}_{side}_src 0 {vcc - 0.2:.4f}",
                      f"r_ck{pair}_{side} ck{pair}_{side}_src ck{pair}_{side} 50"]
    lines += static_codes(f"{vdd:g}", code)
    for phase, short in (("i", "ci"), ("q", "cq")):
        bits = " ".join(f"d{short}{b}" for b in range(6))
        inverted = " ".join(f"d{short}{b}_b" for b in range(6))
        for b in range(6):
            lines.append(f"xls_{short}{b} dcc{phase}{b} d{short}{b} d{short}{b}_b vdd vcc 0 level_up")
        lines += [f"xbuf_{phase} ck{phase}_p ck{phase}_n k{phase}_p k{phase}_n {bits}",
                  f"+ {inverted} vbn vcc 0 clock_buffer"]
    lines += ["xdiv_5 ki_p ki_n d1i_p d1i_n d1q_p d1q_n vbn vcc 0 cml_div2",
              "xqdum_p vcc kq_p dum 0 npn13G2 Nx=2", "xqdum_n vcc kq_n dum 0 npn13G2 Nx=2",
              "xmdum dum vbn 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=3.4p ps=42.7u pd=21.4u"]
    lines += [f"xw_k{p}_{s} k{p}_{s} 0 cparasitic c=60f" for p in "iq" for s in "pn"]

    # Streams at one state into both chains, through the serializer's
    # 100 ohm and its route estimate
    lines += [f"v_dat dat 0 {level}", f"b_dp sd_p 0 v = {vcc - 0.3:.4f} + 0.3 * v(dat)",
              f"b_dn sd_n 0 v = {vcc:.4f} - 0.3 * v(dat)"]
    for stream in ("e", "o"):
        for side in ("p", "n"):
            lines += [f"r_{stream}_{side} sd_{side} {stream}_{side} 100",
                      f"xw_{stream}_{side} {stream}_{side} 0 cparasitic c=30f"]

    # Tap array as in lane_tx, and the port
    sign = " ".join(f"pos_{t} neg_{t}" for t in TAPS)
    for tap in TAPS:
        lines.append(f"xls_{tap} tap_{tap}_4 neg_{tap} pos_{tap} vdd vcc 0 level_up")
    for b in range(4):
        lines.append(f"xls_t{b} term{b} trim{b} trim{b}_b vdd vcc 0 level_up")
    magnitudes = " ".join(f"tap_{t}_{b}" for t in TAPS for b in range(4))
    lines += ["xtaps e_p e_n o_p o_n", "+ ki_p ki_n kq_p kq_n pad_p pad_n", f"+ {sign}",
              f"+ {magnitudes}", "+ trim0 trim1 trim2 trim3 vbn vdd vcc 0 tap_array",
              "r_port_p pad_p port_p 50", "r_port_n pad_n port_n 50",
              "v_port_p port_p port_c dc 0 ac 0.5", "v_port_n port_n port_c dc 0 ac -0.5", ""]

    control = HEAD[:]
    for name, high, low in CLOCK_STATES:
        for pair in ("i", "q"):
            control += [f"alter v_ck{pair}_p dc={vcc - high:.4f}",
                        f"alter v_ck{pair}_n dc={vcc - low:.4f}"]
        control += ["op"] + [f"let copy_{copy} = v({copy_net(copy)}_p) - v({copy_net(copy)}_n)"
                             for copy in COPIES]
        control += [f"echo copies with the clocks {name}",
                    "print " + " ".join(f"copy_{copy}" for copy in COPIES), "destroy all",
                    "ac lin 50 100meg 5g", f"wrdata pad_{name}_{state}.dat v(pad_p) v(pad_n)",
                    "destroy all"]
    if state == "one":
        control += set_taps(vdd, (0, 0, 0, 0, 0)) + ["op"]
        for tap in TAPS:
            cell = tap_cell(SHORT[tap])
            for device in ("xqep", "xqen", "xqop", "xqon"):
                control.append(f"print @q.{cell}.{device}.qnpn13g2[ic]")
    control += ["rusage all"]
    options = ".options method=gear reltol=1e-4 klu " + PAD_SETTING.get(
        env["SIGNOFF_CORNER"], FIRST_SETTING.get(env["SIGNOFF_CORNER"], FIRST_SETTING["typical"]))
    (folder / f"pad_{state}.sp").write_text("\n".join(lines + [options, ".control"] + control +
                                                      [".endc", ".end"]) + "\n")
    return f"pad_{state}"


# The crossing duty at the codes found is read after the HBTs' self-heating
# has settled. A run from its operating point reads the duty 0.3 to 0.4 %
# high for its first nanoseconds and settles with a time constant of about
# 8 ns (note "Duty at the found codes: self-heating after the operating
# point"), so the spacing runs cannot give it.
LANDED_STOP = 20e-9
LANDED_WINDOW = 1e-9


def landed_deck(env, folder, codes, taps):
    """The output stage at the codes found, data held as during the search,
    run until the clock buffers' self-heating has settled."""
    vcc = float(env["SIGNOFF_VCC"])
    probes = "v(ki_p) v(ki_n) v(kq_p) v(kq_n)"
    control = HEAD + [f"save {probes}", f"tran 1p {LANDED_STOP:.4e} 0 4p",
                      f"wrdata landed.dat {probes}", "rusage all"]
    (folder / "landed.sp").write_text(output_deck(
        env, "blocks crossing duty at the codes found", bench_clocks(vcc, LANDED_STOP),
        held_data(vcc, True), dict(codes, taps=list(taps)), LINE, control))
    return "landed"


def deemphasis_deck(env, folder, codes):
    vcc, vdd = float(env["SIGNOFF_VCC"]), float(env["SIGNOFF_VDD"])
    stop = data_time(len(DEEMPHASIS_BITS) - 2) + FAR_END_ALLOWANCE
    control = HEAD + ["save v(rx_p) v(rx_n) v(e_p) v(e_n)"]
    control += set_taps(vdd, DEEMPHASIS)
    control += [f"tran 1p {stop:.4e} 0 4p",
                "wrdata deemphasis.dat v(rx_p) v(rx_n) v(e_p) v(e_n)", "destroy all",
                "rusage all"]
    (folder / "deemphasis.sp").write_text(output_deck(
        env, "blocks de-emphasis", bench_clocks(vcc, stop), data_sources(vcc, DEEMPHASIS_BITS),
        dict(codes, taps=list(DEEMPHASIS)), CHANNEL_LOAD, control))
    return "deemphasis"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst(name, pick, sources):
    """The lowest or highest of named figures in files, and the index of its
    source."""
    arguments = ["worst", "--pick", pick, "--name", name]
    for figure, path in sources:
        arguments += ["--figure", f"{figure}={path}"]
    values = figures(arguments)
    return {name: values[name]}, int(values[f"{name}_from"]) - 1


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
        at += ["--at", f"v({tap_net(SHORT[tap], 'tail')})@{clock}"]
    found.update(figures(["minimum", "--file", base] + clock_edges + window + at +
                         ["--name", "dac_drain"]))

    leads = []
    data_edges = []
    for tap in TAPS:
        s = SHORT[tap]
        clock, even = SELECT[tap]
        odd = "+" if even == "-" else "-"
        for column, edge in (("e", even), ("o", odd)):
            data_edges += ["--edges", f"y{column}_{s}=v({tap_net(s, f'y{column}p')}),"
                                      f"v({tap_net(s, f'y{column}n')})"]
            leads += ["--lead", f"y{column}_{s}@{clock}{edge}"]
    found.update(figures(["lead", "--file", base] + clock_edges + data_edges + window + leads +
                         ["--period", f"{CLOCK_PERIOD}", "--name", "data_lead"]))

    return found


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
    for state, level in (("one", 1), ("zero", 0)):
        check_copies(folder / f"pad_{state}.log", level)
    arguments = ["--name", "return_loss"]
    for name, _, _ in CLOCK_STATES:
        for state in ("one", "zero"):
            arguments += ["--run", f"{name}_{state}={folder / f'pad_{name}_{state}.dat'}"]
    values = tool(PAD_FIGURES, arguments)
    runs = [f"{name}_{state}" for name, _, _ in CLOCK_STATES for state in ("one", "zero")]
    found = {"return_loss_db": values["return_loss_return_loss_db"],
             "pad_node_ff": values["return_loss_pad_ff"]}
    log.append(f"worst return loss with the clocks {runs[int(values['return_loss_return_loss_worst']) - 1]}"
               f", largest pad node with {runs[int(values['return_loss_pad_worst']) - 1]}")

    arguments = ["ghost", "--log", folder / "pad_one.log", "--name", "ghost_current"]
    for tap in TAPS:
        cell = "@xedge" if SHORT[tap] == "0" else ""
        arguments += ["--tap", f"{SHORT[tap]}={TAP_FULL_SCALE_MA[tap] * 1e-3:g}{cell}"]
    ghost = figures(arguments)
    columns = [(tap, column) for tap in TAPS for column in "eo"]
    for tap, column in columns:
        stem = f"ghost_current_{SHORT[tap]}_{column}"
        log.append(f"ghost, tap {tap} column {column}: {ghost[stem + '_ua']:.1f} uA, "
                   f"{ghost[stem + '_pct']:.2f} %")
    found["ghost_current_pct"] = ghost["ghost_current_pct"]
    tap, column = columns[int(ghost["ghost_current_worst"]) - 1]
    log.append(f"largest ghost current: tap and column {tap} {column}")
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
    found = {}
    for index, tap in enumerate(TAPS):
        code, preset = min((abs(taps[index]), name) for name, taps in presets.items()
                           if taps[index] != 0 and name in PRESET_LABELS)
        taps, label = presets[preset], PRESET_LABELS[preset]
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


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    sample = os.environ.get("SIGNOFF_SEED")
    for needed in (FIGURES, CHANNEL, training.TABLES, training.TRAIN, training.MODEL,
                   training.MODEL_INPUTS):
        if not needed.exists():
            raise BenchError(f"{needed} is missing: run make all first")
    require_extracted(env["SIGNOFF_NETLIST"])
    spiceinit(folder)
    progress = Progress(folder)
    vcc = float(env["SIGNOFF_VCC"])
    log = []
    found = {}

    # Calibration tables, with the uncorrected spacing beside them, and the
    # logic on the model
    reset = training.reset_presets()
    more = []
    if not sample:
        more.append(spacing_decks(env, folder, "mid", "blocks spacing at the balanced duty code",
                                  reset["edge_first"], {"trim": MID_TRIM, "dcc_i": BALANCED_CODE,
                                                        "dcc_q": BALANCED_CODE}, MID_CODE_TAPS))
    tables, signs, values, codes, presets = training.calibrate(env, folder, progress, more)
    found.update(signs)
    found["bringup_word_clocks"] = values["bringup_word_clocks"]
    found["termination_error_pct"] = values["termination_error_pct"]
    for name in ("ready", "term_code", "dcc_code_i", "dcc_code_q", "term_timeout", "dcc_timeout"):
        found[name] = values[name]
    log.append(f"codes found: trim {codes['trim']}, duty i {codes['dcc_i']}, duty q "
               f"{codes['dcc_q']}, bring-up {values['bringup_word_clocks']:.0f} word clocks")
    if not values["ready"]:
        # A flagged loop leaves codes that no spacing or eye is judged at, so
        # the rows after calibration are left unmeasured and fail.
        log.append("a calibration loop raised its flag: the spacing and the model eye after "
                   "calibration are not measured")
        finish(folder, log, found)
        return

    # Transistors at the codes found
    names = []
    for name, label in PRESET_LABELS.items():
        names += spacing_decks(env, folder, label, f"blocks spacing, {name} preset",
                               presets[name], codes)
    groups = [names[0::3], names[1::3], names[2::3]]
    if not sample:
        groups[1].append(pad_deck(env, folder, codes, "one", 1))
        groups[2].append(pad_deck(env, folder, codes, "zero", 0))
        groups.append([deemphasis_deck(env, folder, codes)])
        groups.append([landed_deck(env, folder, codes, presets["centre_and_edge"])])
    run_decks(folder, groups, None, progress)

    _, gaps = spacing_figures(folder, "cae", presets["centre_and_edge"], "cae")
    _, more = spacing_figures(folder, "ef", presets["edge_first"], "ef")
    for end, pick in (("min", "lowest"), ("max", "highest")):
        found.update(worst(f"tap_spacing_{end}_ps", pick,
                           [(f"{stem}_{end}_ps", folder / f"{stem}.figures")
                            for stem in ("cae", "ef")])[0])
    log.append("spacing pairs, centre-and-edge " + " ".join(gaps) +
               ", edge-first " + " ".join(more))
    found.update(tap_figures(folder, "cae"))
    if sample:
        finish(folder, log, found)
        return

    found.update(tool(training.TABLES, ["crossing", "--file", folder / "landed.dat",
                                        "--pair", "i=v(ki_p),v(ki_n)",
                                        "--pair", "q=v(kq_p),v(kq_n)",
                                        "--after", f"{LANDED_STOP - LANDED_WINDOW:.4e}",
                                        "--out", "-"]))
    found.update(smallest_code_figures(folder, {n: presets[n] for n in PRESET_LABELS}))
    balanced, _ = spacing_figures(folder, "mid", reset["edge_first"],
                                  "tap_spacing_balanced_code", MID_CODE_TAPS)
    found.update(balanced)
    vce, device = vce_figure(folder, ["cae", "ef"])
    found.update(vce)
    log.append(f"largest Vce in {device}")
    found.update(pad_figures(folder, log))
    found.update(deemphasis_figure(folder))
    log.append("de-emphasis taps (-1, -0.5, 0, +0.5, +1 UI) " +
               " ".join(f"{value:+d}" for value in DEEMPHASIS))

    # The model's eye with two aggressors
    inputs = training.model_inputs(env, folder, "cae", presets["centre_and_edge"], codes)
    eye = training.model(inputs, presets["centre_and_edge"], codes, tables / "ohms.txt",
                         folder / "model_two.figures", aggressors=2)
    found["model_eye_height_two_aggressors_mv"] = eye["eye_height_mv"]
    found["model_eye_width_two_aggressors_ui"] = eye["eye_width_ui"]
    finish(folder, log, found)


def finish(folder, log, found):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_seconds"] = usage.ru_utime + usage.ru_stime
    (folder / "blocks.log").write_text("\n".join(log) + "\n")
    for text in log:
        print(f"* {text}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
