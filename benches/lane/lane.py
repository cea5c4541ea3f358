#!/usr/bin/env python3
# ==============================================================================
# lane.py : transistor lane bench, PRBS7 through pads and channel
# ==============================================================================

import os
import pathlib
import sys
import tomllib

import training
from report import finish_eye, probe_nodes, report
from runner import Progress, run_decks, tool
from settings import (BALANCED_CODE, CHANNEL, COMPARED_BITS, ENERGY_BITS, ENERGY_START,
                      FIGURES, GMIN_STEPPING_AT, LATENCY_ALLOWANCE_UI, MEASURE, OPPOINTS,
                      OPTRAN_STOP, PRBS, RESET_RELEASE, ROOT, SEEDED_FROM, STARTUP_BITS, TAPS,
                      TRAILING_BITS, UI,
                      VBN_DRIFT_LIMIT, VBN_DRIFT_WINDOW, BenchError, require_extracted,
                      tap_net)
from sources import (aggressor_pwl, clock_sources, environment, prbs7, prbs_words, pwl_text,
                     read_words, spiceinit, static_codes, tap_weights, word_source,
                     write_state_file)
from stage import spacing_decks

PARENTS = ["cmos_tree", "cml_serializer", "tap_array", "calibration", "lane_tx"]

# The victim sends PRBS7 from seed 0x7F, the aggressor from 0x35.
VICTIM_SEED = 0x7F
AGGRESSOR_SEED = 0x35


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def stored_codes(corner):
    """The codes at which the stored operating point of this corner was
    taken: the centre-and-edge preset, and per corner the trim and duty
    codes that block sweeps gave before the logic ran."""
    codes = tomllib.loads((ROOT / "benches" / "lane" / "codes.toml").read_text())
    try:
        own = codes["corner"][corner]
        preset = codes["presets"]["centre_and_edge"]
    except KeyError as error:
        raise BenchError(f"codes.toml has no {error} entry for the {corner} corner") from error
    return {"taps": [-m if s else m for s, m in (preset[tap] for tap in TAPS)],
            "trim": own["termination"], "dcc_i": own["dcc_i"], "dcc_q": own["dcc_q"]}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(env, codes, start, aggressor, stop, state_file, probes, outputs, nodeset):
    vdd = float(env["SIGNOFF_VDD"])
    vcc = float(env["SIGNOFF_VCC"])
    data = " ".join(f"d{i}" for i in range(32))
    taps = " ".join(f"tap_{t}_{b}" for t in TAPS for b in range(5))
    terms = " ".join(f"term{b}" for b in range(4))
    dcc = " ".join(f"dcc{p}{b}" for p in ("i", "q") for b in range(6))
    lines = [
        f"* lane, {env['SIGNOFF_CORNER']} corner",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
    ]
    lines += [f".include {ROOT / 'spice' / (p + '.sp')}" for p in PARENTS]
    lines += [f".include {CHANNEL}", ""]

    lines += [
        "* ---- supplies and reference ----",
        "v_vcc vcc 0 {vcc}",
        "v_vdd vdd 0 {vdd}",
        "i_ref vcc iref 100u",
        "r_ref vcc iref 1meg",
        "r_rext vcc rext 500",
        "v_rst rst_src 0 pwl(0 0 "
        f"{RESET_RELEASE:.3e} 0 {RESET_RELEASE + 100e-12:.3e} {{vdd}})",
        "r_rst rst_src rst_n 1k",
        "",
        "* ---- bench clocks ----",
    ]
    lines += clock_sources(vcc, stop)
    lines += ["", "* ---- codes, strobe and swap held low ----"]
    lines += static_codes("{vdd}", codes, start)
    lines += ["c_term_cmp term_cmp 0 5f", "c_dcc_cmp_i dcc_cmp_i 0 5f", "c_dcc_cmp_q dcc_cmp_q 0 5f"]
    lines += ["", "* ---- word source on the word clock ----"]
    lines += word_source(vdd, state_file)
    lines += [
        "",
        "* ---- transmitter ----",
        f"x_tx {data} rst_n clk_word cki_p cki_n ckq_p ckq_n pad_p pad_n",
        f"+ {taps}",
        f"+ {terms} {dcc}",
        "+ rext cmp_strobe cmp_swap term_cmp dcc_cmp_i dcc_cmp_q",
        "+ iref vdd vcc 0 lane_tx",
        "",
        "* ---- channel, aggressor and receiver ----",
        "x_channel pad_p pad_n rx_p rx_n agg_p agg_n agg_far_p agg_far_n 0 channel",
        f"b_agg_p agg_src_p 0 v = pwl(time, {pwl_text(aggressor[0])})",
        f"b_agg_n agg_src_n 0 v = pwl(time, {pwl_text(aggressor[1])})",
        "r_agg_p agg_src_p agg_p 50",
        "r_agg_n agg_src_n agg_n 50",
        "r_agg_far agg_far_p agg_far_n 100",
        "r_rx rx_p rx_n 100",
        "",
        "* ---- analysis ----",
    ]
    stepping = env["SIGNOFF_CORNER"] in GMIN_STEPPING_AT
    options = ".options method=gear reltol=1e-3 rshunt=1e9 klu"
    lines += [options + " gmin=1e-9" if stepping else options]
    lines.append(f".include {nodeset}")
    lines += [
        ".control",
        f"save {' '.join(probes + ['v(x_tx.vbn)', 'v(iref)'])}" if outputs else "save all",
    ]
    if stepping:
        lines += ["* Newton, then gmin stepping down to 1e-9"]
        method = "1 1 0"
    elif outputs:
        lines += ["* Newton from the stored point of this corner, which is its solution"]
        method = "1 0 0"
    else:
        lines += ["* The pseudo-transient holds every source; plain Newton, gmin and source",
                  "* stepping fail on the whole lane from another corner's point."]
        method = "0 0 0"
    lines += [f"optran {method} 1n {OPTRAN_STOP:.3e} 0"]
    if outputs:
        lines += [
            "* An XSPICE device forces trtol to 1; xtrtol restores the default.",
            "set xtrtol=7",
            f"tran 1p {stop:.4e} 0 4p",
            "rusage all",
        ]
        if stop >= VBN_DRIFT_WINDOW:
            lines += bias_drift_check()
        lines += [
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=7",
            f"wrdata {outputs} {' '.join(probes)}",
        ]
    else:
        lines += ["op", "set filetype=ascii", "write oppoint.raw all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_drift_check():
    # The tails mirror vbn, so a start where vbn has not settled is not the
    # lane's operating point; a settled start keeps its mean over the first
    # and the last nanosecond of the window within the limit. Only the lane
    # run is long enough to hold the window; the energy run starts from the
    # same point.
    first = (0.0, 1e-9)
    last = (VBN_DRIFT_WINDOW - 1e-9, VBN_DRIFT_WINDOW)
    return [
        f"meas tran vbn_first avg v(x_tx.vbn) from={first[0]:.3e} to={first[1]:.3e}",
        f"meas tran vbn_last avg v(x_tx.vbn) from={last[0]:.3e} to={last[1]:.3e}",
        "let vbn_drift = 1000 * abs(vbn_last - vbn_first)",
        'echo "vbn_start_v = $&vbn_first"',
        'echo "vbn_drift_mv = $&vbn_drift"',
        f"if vbn_drift > {1e3 * VBN_DRIFT_LIMIT:g}",
        f'  echo "lane bench: vbn drifts more than {1e3 * VBN_DRIFT_LIMIT:g} mV over the first '
        f'{1e9 * VBN_DRIFT_WINDOW:g} ns"',
        "  quit 3",
        "end",
    ]


# Nodes left out of a stored point. Each nodeset costs ngspice a search over
# every node of the lane in each Newton iteration that holds the nodesets,
# about 4 s an iteration with all 7,032 nodes. The channel is linear, and the
# temperature rise (t) and substrate (s1) nets of the kit's npn13G2 and the
# thermal net (dt) of its resistors follow from the others. The filter goes
# by the last name alone, so the few project nets of those names (x_tx.s1)
# are left out too and are solved from the rest. Without them gmin stepping
# at slow took 116 CPU s instead of 1,912 (note "Lane: no operating point at
# slow with the new boundary").
SKIPPED_NETS = ("t", "s1", "dt")
SKIPPED_PREFIX = "x_channel."


def nodesets(raw_path):
    # Node voltages of an ascii operating-point rawfile as .nodeset lines.
    # Device-internal nodes (with '#') can't take a nodeset and are skipped.
    lines = raw_path.read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise BenchError(f"{raw_path} is not an operating-point rawfile") from error
    names = [lines[names_at + k].split() for k in range(count)]
    values = [lines[values_at + k].split()[-1] for k in range(count)]
    out = []
    for (_, name, kind), value in zip(names, values):
        if kind != "voltage" or "#" in name:
            continue
        number = float(value)
        if number != number:
            raise BenchError(f"{raw_path}: {name} is not a number")
        net = name[2:-1] if name.startswith("v(") else name
        if net.startswith(SKIPPED_PREFIX) or net.rsplit(".", 1)[-1] in SKIPPED_NETS:
            continue
        out.append(f".nodeset {name}={number:.6g}")
    if not out:
        raise BenchError(f"{raw_path} holds no node voltage")
    return out


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def lane_probes():
    probes = ["v(rx_p)", "v(rx_n)", "v(pad_p)", "v(pad_n)", "v(clk_word)"]
    probes += [f"v(x_tx.{n}_{s})" for n in ("ki", "kq") for s in "pn"]
    probes += [p for p in probe_nodes() if p not in probes]
    for tap in TAPS:
        short = "0" if tap == "zero" else tap
        probes.append(f"v(x_tx.{tap_net(short, 'tail')})")
        for column in "eo":
            probes += [f"v(x_tx.{tap_net(short, f'y{column}{s}')})" for s in "pn"]
    return probes


def stored_point(env):
    corner = env["SIGNOFF_CORNER"]
    nodeset = OPPOINTS / f"{SEEDED_FROM.get(corner, corner)}.nodeset"
    if not nodeset.exists():
        raise BenchError(f"no stored operating point at the {env['SIGNOFF_CORNER']} corner "
                         f"({nodeset.name}); make oppoint writes one where it finds the point")
    return nodeset


def model_half(env, folder, progress):
    """Calibration tables, the logic on them, and the model's inputs from a
    spacing run at the codes it found."""
    tables, signs, values, codes, presets = training.calibrate(env, folder, progress)
    if not values["ready"]:
        raise BenchError(f"the logic flagged a calibration loop at this corner (trim "
                         f"{codes['trim']}, duty {codes['dcc_i']} and {codes['dcc_q']}), so the "
                         "lane has no trained codes to run")
    taps = presets["centre_and_edge"]
    codes = dict(codes, taps=taps)
    names = spacing_decks(env, folder, "cae", "lane model half, spacing run", taps, codes)
    run_decks(folder, [names[0::2], names[1::2]], None, progress)
    inputs = training.model_inputs(env, folder, "cae", taps, codes)
    return values, signs, codes, tables, inputs


def lane_run(env, folder, codes, progress):
    corner = env["SIGNOFF_CORNER"]
    sent = prbs7(127 * 32, seed=VICTIM_SEED)
    (folder / "sent.txt").write_text(" ".join(map(str, sent)) + "\n")
    state_file = folder / "words.in"
    write_state_file(state_file, read_words(folder / "words.txt"))
    vcc = float(env["SIGNOFF_VCC"])
    nodeset = stored_point(env)
    start = stored_codes(corner)

    try:
        allowance = LATENCY_ALLOWANCE_UI[corner] * UI
    except KeyError as error:
        raise BenchError(f"no latency allowance for the {corner} corner") from error
    stop = {"lane": RESET_RELEASE + allowance + (STARTUP_BITS + COMPARED_BITS + TRAILING_BITS) * UI}
    aggressor = aggressor_pwl(prbs7(127, seed=AGGRESSOR_SEED), tap_weights(codes["taps"]), vcc,
                              stop["lane"])
    (folder / "lane.sp").write_text(
        deck(env, codes, start, aggressor, stop["lane"], state_file, lane_probes(), "lane.dat",
             nodeset))
    names = ["lane"]

    # Every tap at full scale and both duty DACs at the balanced code, so
    # uncorrected, at the corner where the energy row is judged. It starts
    # at the stored point's codes too, because Newton from that point at
    # other codes gave NaN.
    if corner == "typical":
        stop["energy"] = ENERGY_START + ENERGY_BITS * UI + 0.2e-9
        probes = ["i(v_vcc)", "i(v_vdd)"] + [f"v(x_tx.{n}_{s})" for n in ("ki", "kq")
                                             for s in "pn"]
        full = dict(codes, taps=[15] * len(TAPS), dcc_i=BALANCED_CODE, dcc_q=BALANCED_CODE)
        (folder / "energy.sp").write_text(
            deck(env, full, start, aggressor, stop["energy"], state_file, probes, "energy.dat",
                 nodeset))
        names.append("energy")
    run_decks(folder, [[name] for name in names], stop, progress)
    checked = [line for line in (folder / "lane.log").read_text(errors="replace").splitlines()
               if line.startswith(("vbn_start_v = ", "vbn_drift_mv = "))]
    if len(checked) != 2:
        raise BenchError("the lane run printed no vbn drift check")
    print("\n".join(checked))
    return allowance


def operating_point(env, folder):
    # The lane's operating point at this corner, as .nodeset lines for make
    # oppoint to store. The first Newton solve starts from the seed that make
    # gives, because the whole lane can fail it from zero.
    seed = pathlib.Path(os.environ.get("OPPOINT_SEED", OPPOINTS / "typical.nodeset"))
    if not seed.exists():
        raise BenchError(f"seed point {seed} is missing")
    state_file = folder / "words.in"
    write_state_file(state_file, prbs_words(VICTIM_SEED))
    codes = stored_codes(env["SIGNOFF_CORNER"])
    quiet = ([(0.0, 0.0), (1e-9, 0.0)], [(0.0, 0.0), (1e-9, 0.0)])
    (folder / "oppoint.sp").write_text(
        deck(env, codes, None, quiet, 1e-9, state_file, [], None, seed))
    run_decks(folder, [["oppoint"]])
    lines = nodesets(folder / "oppoint.raw")
    header = [f"* {env['SIGNOFF_CORNER']}.nodeset : lane operating point at this corner",
              "* Generated by make oppoint (benches/lane/lane.py oppoint); do not edit.",
              f"* Seeded from {seed.name}."]
    (folder / "oppoint.nodeset").write_text("\n".join(header + lines) + "\n")
    print(f"nodes = {len(lines)}")


def model_agreement(folder, lane_figures, inputs, codes, termination):
    """The model's eye on the lane's bits, slicer rule and aggressor
    alignment, against the transistors'."""
    (folder / "lane.figures").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in lane_figures.items()))
    window = ["--startup", STARTUP_BITS, "--bits", COMPARED_BITS, "--seed", VICTIM_SEED]
    training.model(inputs, codes["taps"], codes, termination, folder / "model_quiet.figures",
                   aggressors=0, extra=window)
    offset = tool(training.MODEL_INPUTS, ["offset", "--lane", folder / "lane.figures",
                                          "--model", folder / "model_quiet.figures",
                                          "--start", f"{RESET_RELEASE:.4e}", "--ui", f"{UI:g}",
                                          "--out", "-"])["aggressor_offset_ui"]
    found = training.model(inputs, codes["taps"], codes, termination,
                           folder / "model_lane.figures", aggressors=1, offset=offset,
                           extra=window + ["--eye-csv", folder / "model_eye.csv"])
    agreement = tool(training.MODEL_INPUTS, ["agreement", "--lane", folder / "lane.figures",
                                             "--model", folder / "model_lane.figures",
                                             "--out", "-"])
    agreement["model_aggressor_offset_ui"] = offset
    agreement["model_bit_errors"] = found["bit_errors"]
    return agreement


def main(mode):
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    for needed in (MEASURE, FIGURES, PRBS, CHANNEL, training.TABLES, training.TRAIN,
                   training.MODEL, training.MODEL_INPUTS):
        if not needed.exists():
            raise BenchError(f"{needed} is missing: run make all first")
    require_extracted(env["SIGNOFF_NETLIST"])
    spiceinit(folder)
    if mode == "oppoint":
        operating_point(env, folder)
        return

    progress = Progress(folder)
    values, signs, codes, tables, inputs = model_half(env, folder, progress)
    progress.note(f"codes found: trim {codes['trim']}, duty {codes['dcc_i']} and "
                  f"{codes['dcc_q']}, bring-up {values['bringup_word_clocks']:.0f} word clocks")
    allowance = lane_run(env, folder, codes, progress)
    lane_figures = report(folder, float(env["SIGNOFF_VCC"]), float(env["SIGNOFF_VDD"]), allowance,
                          energy=env["SIGNOFF_CORNER"] == "typical")
    found = model_agreement(folder, lane_figures, inputs, codes, tables / "ohms.txt")
    for name in ("term_code", "dcc_code_i", "dcc_code_q", "bringup_word_clocks"):
        found[name] = values[name]
    found.update(signs)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    finish_eye(folder)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["blocks"]:
            import blocks
            blocks.main()
        elif sys.argv[1:] == ["edges"]:
            import edges
            edges.main()
        elif sys.argv[1:] in (["lane"], ["oppoint"]):
            main(sys.argv[1])
        else:
            raise BenchError("usage: lane.py lane|blocks|edges|oppoint")
    except BenchError as error:
        print(f"lane bench: {error}", file=sys.stderr)
        sys.exit(1)
