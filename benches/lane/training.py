# ==============================================================================
# training.py : calibration tables, the logic on the model, and model inputs
# ==============================================================================

import os
import tomllib

from runner import run_decks, tool
from settings import (BUILD, CHANNEL, CLOCK_PERIOD, ROOT, TAPS, TAP_DELAY_UI, UI, BenchError)
from sources import aggressor_pwl, prbs7, pwl_text, tap_weights
from stage import (HEAD, LINE, SHORT, SPACING_AFTER, SPACING_BITS, bench_clocks, data_time,
                   held_data, output_deck)

TABLES = BUILD / "cpp" / "calibration_tables"
TRAIN = BUILD / "cpp" / "lane_train"
FIGURES = BUILD / "cpp" / "lane_figures"
MODEL = BUILD / "cpp" / "lane_model"

# ------------------------------------------------------------------------------
# Duty table
# ------------------------------------------------------------------------------

# DCC codes of the duty table, both pairs stepped together inside one run,
# each held straight and then swapped. level_up takes about 0.7 ns to turn
# the swap, and a step of bit 5 leaves the duty 0.05 % off for about 1.8 ns
# at the cold corner, so each state is held for 2.4 ns (2.2 ns swapped) and
# measured over its last WINDOW, a whole number of clock periods, and the
# codes at and above 32 are reached from above, so that bit 5 does not move
# next to them (note "Duty sensor: limited copy and rounding offset").
DUTY_CODES = (0, 16, 63, 48, 32)
DUTY_START = 0.1e-9
STRAIGHT_HOLD = 2.4e-9
SWAPPED_HOLD = 2.2e-9
WINDOW = 2 * CLOCK_PERIOD
SWITCH_EDGE = 50e-12

# Limiter outputs of each sensor, the filter's input, in the order of the
# outputs they feed. The filter carries no DC current, so
# their average over whole clock periods is the settled comparator input.
LIMITED = {"i": ("v(xcal.xduty_i.xsen.l_p)", "v(xcal.xduty_i.xsen.l_n)"),
           "q": ("v(xcal.xduty_q.xsen.l_p)", "v(xcal.xduty_q.xsen.l_n)")}

# The calibration decks hold the taps at the centre-and-edge preset, as the
# register block loads it before the logic has run, and the trim at the
# middle code, which does not move the tap edges.
CALIBRATION_TRIM = 7

# Comparator preamp gates, after every swap switch, in the loops of the
# calibration decks
GATES = {"term": ("v(xterm.xcmp.a)", "v(xterm.xcmp.b)"),
         "dcc_i": ("v(xduty_i.xcmp.a)", "v(xduty_i.xcmp.b)"),
         "dcc_q": ("v(xduty_q.xcmp.a)", "v(xduty_q.xcmp.b)")}

# ------------------------------------------------------------------------------
# Comparator trips
# ------------------------------------------------------------------------------

# Each input is ramped from -8 to +8 mV and back in 0.5 mV steps, one a
# strobe, around the level its loop holds it at. The trip is taken midway
# between strobes, so it is known to 0.25 mV. The strobe is high for one
# word clock, as the logic holds it, because level_up cannot pull the three
# comparators' clock down within a 1.6 ns low phase at the slow corner, and
# each step comes 2 ns after a rising strobe, so that the inputs settle
# through their sources before the next one.
STROBE_PERIOD = 12.8e-9
STROBE_HIGH = 6.35e-9
STROBE_DELAY = 0.2e-9
RAMP_STEP = 0.5e-3
RAMP_SPAN = 8e-3
RAMP_START = STROBE_DELAY + 3 * STROBE_PERIOD + 2e-9


def ramp_points(level):
    steps = int(round(2 * RAMP_SPAN / RAMP_STEP))
    points = [(0.0, level - RAMP_SPAN)]
    t = RAMP_START
    for k in range(2 * steps + 1):
        value = level - RAMP_SPAN + RAMP_STEP * (k if k <= steps else 2 * steps - k)
        points += [(t - 50e-12, points[-1][1]), (t + 50e-12, value)]
        t += STROBE_PERIOD
    points.append((t + STROBE_PERIOD, points[-1][1]))
    return points, t


def triangle():
    steps = int(round(2 * RAMP_SPAN / RAMP_STEP))
    begin = RAMP_START + STROBE_PERIOD / 2 - 0.2e-9
    return begin, begin + steps * STROBE_PERIOD, begin + 2 * steps * STROBE_PERIOD + 1e-12


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def small_deck(env, title, body, control, options=".options method=gear reltol=1e-4 klu"):
    includes = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                f".include {ROOT / 'spice' / 'calibration.sp'}"]
    supplies = ["v_vcc vcc 0 {vcc}", "v_vdd vdd 0 {vdd}", "i_ref vcc iref 100u",
                "r_ref vcc iref 1meg", "xbias iref vbn 0 bias",
                "xw_vbn vbn 0 cparasitic c=200f"]
    return "\n".join([f"* {title}, {env['SIGNOFF_CORNER']} corner"] + includes + [""] +
                     supplies + [""] + body + ["", options, ".control"] + control +
                     [".endc", ".end"]) + "\n"


def static_clock_lines(vcc, differential):
    """ki and kq held at the clock buffers' levels through their 50 ohm."""
    high, low = vcc - 1.0, vcc - 1.2
    lines = []
    for pair in ("ki", "kq"):
        top, bottom = (high, low) if differential >= 0 else (low, high)
        lines += [f"v_{pair}_p {pair}_p_src 0 {top:.4f}", f"r_{pair}_p {pair}_p_src {pair}_p 50",
                  f"v_{pair}_n {pair}_n_src 0 {bottom:.4f}", f"r_{pair}_n {pair}_n_src {pair}_n 50"]
    return lines


def code_bit_sources(vdd):
    # The trim code from v(code), bit by bit, through 200 ohm into level_up
    lines = ["v_code code 0 0"]
    for b in range(4):
        low, high = 2 ** b, 2 ** (b + 1)
        lines.append(f"b_t{b} t{b}_s 0 v = {vdd:g} * (floor((v(code) + 0.1) / {low}) - "
                     f"2 * floor((v(code) + 0.1) / {high}))")
        lines.append(f"r_t{b} t{b}_s t{b} 200")
        lines.append(f"xlu_t{b} t{b} trim{b} trim{b}_b vdd vcc 0 level_up")
    return lines


def strobe_and_swap(swap="v_swp swp_src 0 0"):
    """The logic's strobe, held low, and swap into their level shifters."""
    return ["v_stb stb_src 0 0", "r_stb stb_src cmp_strobe 1k", swap, "r_swp swp_src cmp_swap 1k",
            "xls_stb cmp_strobe stb stb_b vdd vcc 0 level_up",
            "xls_swp cmp_swap swp swp_b vdd vcc 0 level_up",
            "xw_stb stb 0 cparasitic c=20f", "xw_swp swp 0 cparasitic c=20f",
            "xw_swp_b swp_b 0 cparasitic c=20f"]


TERM_LOOP = ["r_rext vcc rext 500",
             "xterm trim0 trim1 trim2 trim3 rext swp swp_b stb term_cmp vbn vdd vcc 0 term_loop",
             "c_term_cmp term_cmp 0 5f"]

DUTY_LOOPS = ["xduty_i ki_p ki_n swp swp_b stb dcc_cmp_i vbn vdd vcc 0 duty_loop",
              "xduty_q kq_p kq_n swp swp_b stb dcc_cmp_q vbn vdd vcc 0 duty_loop",
              "c_dcc_cmp_i dcc_cmp_i 0 5f", "c_dcc_cmp_q dcc_cmp_q 0 5f"]


def trim_deck(env, folder):
    """Termination and replica at every trim code, DC, with the swap low and
    high; a 1 mA step at one pad gives the termination's slope."""
    vcc, vdd = float(env["SIGNOFF_VCC"]), float(env["SIGNOFF_VDD"])
    body = code_bit_sources(vdd) + strobe_and_swap() + TERM_LOOP
    body += ["xtermination pad_p pad_n trim0 trim1 trim2 trim3 vcc 0 termination",
             "i_pad_p pad_p 0 dc 10m", "i_pad_n pad_n 0 dc 10m"]
    probes = f"v(pad_p) {GATES['term'][0]} {GATES['term'][1]}"
    control = HEAD + [
        "dc v_code 0 15 1", f"wrdata trim_straight.dat {probes}",
        f"alter v_swp dc={vdd:g}", "dc v_code 0 15 1", f"wrdata trim_swapped.dat {probes}",
        "alter v_swp dc=0", "alter i_pad_p dc=11m", "dc v_code 0 15 1",
        f"wrdata trim_step.dat {probes}", "rusage all"]
    (folder / "trim.sp").write_text(small_deck(env, "calibration trim table", body, control))


def stepped_code_lines(vdd, base, schedule):
    """Code sources whose DCC codes and swap follow a schedule of (start
    time, dcc code, swap), the other codes static at base."""
    lines = []
    level = f"{vdd:g}"
    for node, value in static_code_bits(base).items():
        if node.startswith(("dcci", "dccq")) or node == "cmp_swap":
            points = []
            previous = None
            for start, code, swap in schedule:
                bit = swap if node == "cmp_swap" else (code >> int(node[-1])) & 1
                volts = vdd * bit
                if previous is None:
                    points.append((0.0, volts))
                elif volts != previous:
                    points += [(start, previous), (start + SWITCH_EDGE, volts)]
                previous = volts
            points.append((points[-1][0] + 1e-6, previous))
            lines.append(f"b_{node} {node}_src 0 v = pwl(time, {pwl_text(points)})")
        else:
            lines.append(f"v_{node} {node}_src 0 {level if value else 0}")
        lines.append(f"r_{node} {node}_src {node} 1k")
    return lines


def static_code_bits(codes):
    from sources import code_bits
    return code_bits(codes)


def duty_schedule():
    """Start times of (code, swap) states, the measured windows and the
    stop time."""
    schedule, windows = [], []
    t = DUTY_START
    for code in DUTY_CODES:
        for swap, hold in ((0, STRAIGHT_HOLD), (1, SWAPPED_HOLD)):
            schedule.append((t if schedule else 0.0, code, swap))
            windows.append((code, swap, t + hold - WINDOW, t + hold))
            t += hold
    return schedule, windows, t


def duty_deck(env, folder, taps, trim):
    vcc, vdd = float(env["SIGNOFF_VCC"]), float(env["SIGNOFF_VDD"])
    schedule, windows, stop = duty_schedule()
    base = {"taps": list(taps), "trim": trim, "dcc_i": DUTY_CODES[0], "dcc_q": DUTY_CODES[0]}
    probes = ["v(ki_p)", "v(ki_n)", "v(kq_p)", "v(kq_n)"] + list(LIMITED["i"]) + list(LIMITED["q"])
    control = HEAD + [f"save {' '.join(probes)}", f"tran 1p {stop:.4e} 0 4p",
                      f"wrdata duty.dat {' '.join(probes)}", "rusage all"]
    (folder / "duty.sp").write_text(output_deck(
        env, "calibration duty table", bench_clocks(vcc, stop), held_data(vcc, True),
        stepped_code_lines(vdd, base, schedule), LINE, control))
    return windows, stop


def comparator_deck(env, folder, levels):
    """The three comparators of the loops, each input ramped about its level
    through the source its loop gives it."""
    vcc, vdd = float(env["SIGNOFF_VCC"]), float(env["SIGNOFF_VDD"])
    body = [f"v_stb stb_src 0 pulse(0 {vdd:g} {STROBE_DELAY:.3e} 50p 50p {STROBE_HIGH:.3e} "
            f"{STROBE_PERIOD:.3e})",
            "r_stb stb_src stb 1k", "xls_stb stb clk clk_b vdd vcc 0 level_up",
            "xw_clk clk 0 cparasitic c=20f"]
    stop = 0.0
    for name, (source_ohms, cap) in (("term", (500, None)), ("dcc_i", (10e3, 0.1e-12)),
                                     ("dcc_q", (10e3, 0.1e-12))):
        points, end = ramp_points(levels[name])
        stop = max(stop, end)
        body += [f"b_{name}_p {name}_ps 0 v = pwl(time, {pwl_text(points)})",
                 f"r_{name}_p {name}_ps {name}_p {source_ohms}",
                 f"v_{name}_n {name}_ns 0 {levels[name]:.5f}",
                 f"r_{name}_n {name}_ns {name}_n {source_ohms}"]
        if cap:
            body += [f"xc_{name}_p {name}_p 0 cap_cmim w=7.8u l=7.8u",
                     f"xc_{name}_n {name}_n 0 cap_cmim w=7.8u l=7.8u"]
        body += [f"x_{name} {name}_p {name}_n 0 vcc clk out_{name} vbn vdd vcc 0 comparator",
                 f"c_out_{name} out_{name} 0 5f"]
    probes = ["v(clk)"] + [f"v(x_{n}.set) v(x_{n}.rst) v({n}_p) v({n}_n)"
                           for n in ("term", "dcc_i", "dcc_q")]
    control = HEAD + [f"save {' '.join(probes)}", f"tran 20p {stop:.4e} 0 100p",
                      f"wrdata comparators.dat {' '.join(probes)}", "rusage all"]
    (folder / "comparators.sp").write_text(small_deck(env, "calibration comparator trips", body,
                                                      control))


SETTLING_STEP = 5e-9

# Limiter outputs of each sensor in the settling deck, whose step against
# the comparator gates' gives the filter's sign
SETTLING_LIMITED = {"i": ("v(xduty_i.xsen.l_p)", "v(xduty_i.xsen.l_n)"),
                    "q": ("v(xduty_q.xsen.l_p)", "v(xduty_q.xsen.l_n)")}
SETTLING_STOP = 400e-9


def settling_decks(env, folder):
    """A full-scale trim step with the swap held, and a swap step with the
    clocks and codes held, so the replica node and both sensor filters each
    take a step of their own."""
    vcc, vdd = float(env["SIGNOFF_VCC"]), float(env["SIGNOFF_VDD"])
    edge = f"{SETTLING_STEP:.3e} 0 {SETTLING_STEP + 0.1e-9:.3e}"
    probes = {"settling_term": " ".join(GATES["term"]),
              "settling_duty": " ".join(GATES["dcc_i"] + GATES["dcc_q"] + SETTLING_LIMITED["i"] +
                                        SETTLING_LIMITED["q"])}
    control = HEAD + [f"tran 0.1n {SETTLING_STOP:.4e} 0 0.5n"]
    stepped = [f"v_code code 0 pwl(0 0 {edge} 15)"] + code_bit_sources(vdd)[1:]
    for name, body in (
            ("settling_term", stepped + strobe_and_swap() + TERM_LOOP),
            ("settling_duty", static_clock_lines(vcc, 1) +
             strobe_and_swap(f"v_swp swp_src 0 pwl(0 0 {edge} {vdd:g})") + DUTY_LOOPS)):
        (folder / f"{name}.sp").write_text(small_deck(
            env, f"calibration {name.replace('_', ' ')}", body,
            control + [f"wrdata {name}.dat {probes[name]}", "rusage all"]))


def read_columns(path):
    """Columns of a single-scale wrdata file by vector name."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path.name} is not a single-scale wrdata file")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def measured_levels(folder):
    """Input levels of the comparators where their loops hold them: rext's
    node in the trim run, and each duty comparator's gates before the swap
    step of the settling run."""
    trim = read_columns(folder / "trim_straight.dat")
    duty = read_columns(folder / "settling_duty.dat")
    before = [k for k, t in enumerate(duty["time"]) if t < SETTLING_STEP]
    levels = {"term": sum(trim[GATES["term"][1]]) / len(trim[GATES["term"][1]])}
    for loop in ("dcc_i", "dcc_q"):
        a, b = GATES[loop]
        levels[loop] = sum(duty[a][k] + duty[b][k] for k in before) / (2 * len(before))
    return levels


def calibration_decks(env, folder, taps, trim):
    """The calibration decks in two groups. The comparator deck is written
    once the trim and settling runs have given the levels its inputs sit
    at."""
    trim_deck(env, folder)
    windows, stop = duty_deck(env, folder, taps, trim)
    settling_decks(env, folder)
    comparators = ("comparators", lambda: comparator_deck(env, folder, measured_levels(folder)))
    groups = [["duty"], ["trim", "settling_term", "settling_duty", comparators]]
    return windows, {"duty": stop}, groups


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def write_tables(folder, windows):
    """The plant's table set in folder/tables, with the signs each loop
    shows."""
    tables = folder / "tables"
    tables.mkdir(exist_ok=True)
    found = {}
    found.update(tool(TABLES, ["trim", "--straight", folder / "trim_straight.dat",
                               "--swapped", folder / "trim_swapped.dat",
                               "--step", folder / "trim_step.dat", "--pad", "v(pad_p)",
                               "--plus", GATES["term"][0], "--minus", GATES["term"][1],
                               "--step-current", "1e-3", "--out", tables / "trim.txt",
                               "--termination-out", tables / "ohms.txt"]))
    for pair in ("i", "q"):
        arguments = ["duty", "--file", folder / "duty.dat", "--clock-p", f"v(k{pair}_p)",
                     "--clock-n", f"v(k{pair}_n)", "--plus", LIMITED[pair][0],
                     "--minus", LIMITED[pair][1], "--name", f"dcc_{pair}",
                     "--path", ",".join([str(folder / "settling_duty.dat"), *SETTLING_LIMITED[pair],
                                         *GATES[f"dcc_{pair}"], f"{SETTLING_STEP:.4e}"]),
                     "--out", tables / f"duty_{pair}.txt"]
        for code, swap, begin, end in windows:
            arguments += ["--window", f"{code},{swap},{begin:.6e},{end:.6e}"]
        found.update(tool(TABLES, arguments))
    begin, peak, end = triangle()
    arguments = ["comparators", "--file", folder / "comparators.dat", "--clock", "v(clk)",
                 "--clock-threshold", "{:g}".format(0.5 * float(os.environ["SIGNOFF_VCC"])),
                 "--logic-threshold", "{:g}".format(0.5 * float(os.environ["SIGNOFF_VDD"])),
                 "--triangle", f"{begin:.6e},{peak:.6e},{end:.6e}", "--out",
                 tables / "comparators.txt"]
    for name in ("term", "dcc_i", "dcc_q"):
        arguments += ["--comparator",
                      f"{name}=v(x_{name}.set),v(x_{name}.rst),v({name}_p),v({name}_n)"]
    found.update(tool(TABLES, arguments))
    arguments = ["settling", "--out", tables / "settling.txt",
                 "--table", f"term={tables / 'trim.txt'}",
                 "--table", f"dcc_i={tables / 'duty_i.txt'}",
                 "--table", f"dcc_q={tables / 'duty_q.txt'}"]
    for name, (a, b) in GATES.items():
        record = folder / ("settling_term.dat" if name == "term" else "settling_duty.dat")
        arguments += ["--loop", f"{name}={record},{a},{b},{SETTLING_STEP:.4e}"]
    found.update(tool(TABLES, arguments))
    return tables, found


# ------------------------------------------------------------------------------
# Training: the Verilated logic on the tables
# ------------------------------------------------------------------------------

PRESET_NAMES = ("none", "centre_first", "centre_and_edge", "edge_first")


def reset_presets():
    """Tap codes of the register block's presets as the lane's code file
    lists them, used only before the logic has run."""
    codes = tomllib.loads((ROOT / "benches" / "lane" / "codes.toml").read_text())
    return {name: [-m if s else m for s, m in (taps[tap] for tap in TAPS)]
            for name, taps in codes["presets"].items()}


def calibrate(env, folder, progress, more=()):
    """The calibration decks, side by side with the groups in more, their
    tables, and the logic run on them: one routine for the blocks and the
    lane bench, so both find their codes from the same simulations."""
    windows, stops, groups = calibration_decks(env, folder, reset_presets()["centre_and_edge"],
                                               CALIBRATION_TRIM)
    run_decks(folder, groups + list(more), stops, progress)
    tables, signs = write_tables(folder, windows)
    values, codes, presets = train(folder, tables)
    return tables, signs, values, codes, presets


def train(folder, tables):
    """Codes the logic finds, its bring-up time, the taps of each preset, a
    trace and the first ser_data words after ready."""
    values = tool(TRAIN, ["--tables", tables, "--trace", folder / "training.csv",
                          "--words", folder / "words.txt"], folder / "training.figures")
    presets = {}
    for name in PRESET_NAMES:
        try:
            presets[name] = [int(values[f"preset_{name}_{tap}"]) for tap in TAPS]
        except KeyError as error:
            raise BenchError(f"lane_train printed no tap code {error}") from error
    codes = {"trim": int(values["term_code"]), "dcc_i": int(values["dcc_code_i"]),
             "dcc_q": int(values["dcc_code_q"])}
    return values, codes, presets


# ------------------------------------------------------------------------------
# Model inputs and the model
# ------------------------------------------------------------------------------

MODEL_INPUTS = BUILD / "cpp" / "model_inputs"

# Each tap's pulse comes from its three-UI pulse at the pads in a spacing
# run: its own pad voltages drive the channel alone, held after the run.
PULSE_STOP = 5.0e-9
PULSE_STEP = 1e-12

# The aggressor sends a lone one on its main tap at this time
AGGRESSOR_LAUNCH = 0.5e-9


def channel_deck(env, title, body, probes, stop):
    lines = [f"* {title}, {env['SIGNOFF_CORNER']} corner",
             f".include {env['SIGNOFF_HEADER']}", f".include {CHANNEL}", ""] + body + [
        "r_agg_far agg_far_p agg_far_n 100", "r_rx rx_p rx_n 100", "",
        ".options method=gear reltol=1e-4", ".control"] + HEAD + [
        f"save {probes}", f"tran {PULSE_STEP:.0e} {stop:.4e} 0 {2 * PULSE_STEP:.0e}",
        f"wrdata {title.split()[0]}.dat {probes}", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_decks(env, folder, label, taps):
    """One channel deck for every tap in use, driven by that tap's own pad
    voltages: half the base run less the run with its sign reversed."""
    names = []
    for tap, value in zip(TAPS, taps):
        if value == 0:
            continue
        name = f"pulse_{label}_{tap}"
        tool(MODEL_INPUTS, ["drive", "--base", folder / f"{label}_base.dat",
                            "--flipped", folder / f"{label}_{tap}.dat", "--pad-p", "v(pad_p)",
                            "--pad-n", "v(pad_n)", "--step", f"{PULSE_STEP:g}",
                            "--after", f"{SPACING_AFTER:g}", "--ui", f"{UI:g}",
                            "--bits", str(SPACING_BITS.count(1)), "--out", folder / f"{name}.inc"])
        body = [f".include {folder / (name + '.inc')}",
                "x_channel drive_p drive_n rx_p rx_n agg_p agg_n agg_far_p agg_far_n 0 channel",
                "r_agg_p agg_p 0 50", "r_agg_n agg_n 0 50"]
        (folder / f"{name}.sp").write_text(channel_deck(
            env, f"{name} channel run", body, "v(drive_p) v(drive_n) v(rx_p) v(rx_n)", PULSE_STOP))
        names.append(name)
    return names


def aggressor_deck(env, folder, taps):
    """The aggressor's lone one, with the victim's taps and swing, through
    the crosstalk path to the victim's far end."""
    vcc = float(env["SIGNOFF_VCC"])
    first = int(round(AGGRESSOR_LAUNCH / UI))
    bits = [0] * 64
    bits[first] = 1
    points_p, points_n = aggressor_pwl(bits, tap_weights(taps), vcc, PULSE_STOP)
    body = [f"b_agg_p agg_src_p 0 v = pwl(time, {pwl_text(points_p)})",
            f"b_agg_n agg_src_n 0 v = pwl(time, {pwl_text(points_n)})",
            "r_agg_p agg_src_p agg_p 50", "r_agg_n agg_src_n agg_n 50",
            "x_channel pad_p pad_n rx_p rx_n agg_p agg_n agg_far_p agg_far_n 0 channel",
            "r_pad_p pad_p 0 50", "r_pad_n pad_n 0 50"]
    (folder / "aggressor.sp").write_text(channel_deck(
        env, "aggressor channel run", body, "v(rx_p) v(rx_n)", PULSE_STOP))
    return "aggressor"


def model_inputs(env, folder, label, taps, codes):
    """Edge table, pulses and crosstalk of the spacing run at the found codes,
    for lane_model."""
    edges = folder / "edges.txt"
    arguments = ["edge-table", "--file", folder / f"{label}_base.dat"]
    for tap, value in zip(TAPS, taps):
        if value != 0:
            arguments += ["--file", folder / f"{label}_{tap}.dat",
                          "--edges", f"{tap}=vd_{label}_base,vd_{label}_{tap}"]
    arguments += ["--pattern", "".join(map(str, SPACING_BITS)), "--dcc-i", codes["dcc_i"],
                  "--dcc-q", codes["dcc_q"], "--after", f"{SPACING_AFTER}", "--output", edges]
    tool(FIGURES, arguments)

    names = pulse_decks(env, folder, label, taps) + [aggressor_deck(env, folder, taps)]
    run_decks(folder, [[name] for name in names])
    pulses = {}
    for tap, value in zip(TAPS, taps):
        if value == 0:
            continue
        name = f"pulse_{label}_{tap}"
        tool(MODEL_INPUTS, ["pulse", "--file", folder / f"{name}.dat", "--far-p", "v(rx_p)",
                            "--far-n", "v(rx_n)", "--drive-p", "v(drive_p)",
                            "--drive-n", "v(drive_n)", "--record", "step", "--ui", f"{UI:g}",
                            "--step", f"{PULSE_STEP:g}", "--out", folder / f"{tap}.pulse"])
        pulses[f"{tap}@{abs(value)}"] = folder / f"{tap}.pulse"
    tool(MODEL_INPUTS, ["pulse", "--file", folder / "aggressor.dat", "--far-p", "v(rx_p)",
                        "--far-n", "v(rx_n)", "--launch", f"{AGGRESSOR_LAUNCH:g}",
                        "--record", "pulse", "--bits", "1",
                        "--ui", f"{UI:g}", "--step", f"{PULSE_STEP:g}",
                        "--out", folder / "aggressor.pulse"])
    return {"edges": edges, "pulses": pulses, "aggressor": folder / "aggressor.pulse"}


def model(inputs, taps, codes, termination, stem, aggressors=1, offset=0.0, extra=()):
    arguments = []
    for key, path in inputs["pulses"].items():
        arguments += ["--pulse", f"{key}={path}"]
    arguments += ["--pulse-trim", codes["trim"], "--edges", inputs["edges"],
                  "--termination", termination,
                  "--dcc-i", codes["dcc_i"], "--dcc-q", codes["dcc_q"], "--trim", codes["trim"],
                  "--aggressors", aggressors]
    if aggressors:
        arguments += ["--aggressor", inputs["aggressor"], "--aggressor-offset", f"{offset:.6f}"]
    for tap, value in zip(TAPS, taps):
        arguments += ["--tap", f"{tap}={1 if value < 0 else 0},{abs(value)}"]
    return tool(MODEL, arguments + list(extra), stem)
