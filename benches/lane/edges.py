# ==============================================================================
# edges.py : main tap edges of the drawn block alone
# ==============================================================================

import pathlib
import tomllib

from runner import Progress, figures, run_decks
from settings import (CLOCK_PERIOD, CLOCK_START, FIGURES, PRBS, ROOT, UI, BenchError,
                      require_extracted)
from sources import clock_sources, environment, prbs7, pwl_text, spiceinit
from stage import first_setting

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

EDGES_BITS = 96                  # 9.6 ns of line data
EDGES_STOP = CLOCK_START + EDGES_BITS * UI
EDGES_AFTER = 3.6e-9             # self-heating and the chains settled
EDGES_STEP = 4e-12
DATA_EDGE = 20e-12
BENCH_DUTY = 0.5
STREAM_SEEDS = {"e": 0x7F, "o": 0x35}

# Pad edges are paired with the selecting clock crossing nearest to them less
# this delay (8 ps at typical on the schematic), and must lie within 25 ps
# of it.
NOMINAL_DELAY = 10e-12

# The other taps' pre-drivers on the copies, with the route estimates of
# tap_array, and the units of each
COPY_LOADS = {"m2": ("m1", 10), "m1": ("mh", 10), "p1": ("ph", 20), "p2": ("p1", 10)}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def stream_sources(vcc):
    # Each stream changes in the middle of its first latch's opaque half:
    # E at the I rising crossings, O at the falling ones.
    lines = []
    for stream, offset in (("e", 0.0), ("o", CLOCK_PERIOD / 2)):
        bits = prbs7(EDGES_BITS // 2 + 2, STREAM_SEEDS[stream])
        level = bits[0]
        points = [(0.0, level)]
        for k, bit in enumerate(bits[1:], 1):
            if bit != level:
                t = CLOCK_START + offset + k * CLOCK_PERIOD
                points += [(t - DATA_EDGE / 2, level), (t + DATA_EDGE / 2, bit)]
                level = bit
        points.append((1e-6, level))
        for side, inverted in (("p", False), ("n", True)):
            wave = [(t, vcc - 0.3 * (v if inverted else 1 - v)) for t, v in points]
            lines += [f"b_{stream}_{side} {stream}_src_{side} 0 v = pwl(time, {pwl_text(wave)})",
                      f"r_{stream}_{side} {stream}_src_{side} {stream}_{side} 100",
                      f"xw_{stream}_{side} {stream}_{side} 0 cparasitic c=30f"]
    return lines


def edges_deck(env, folder):
    corner = env["SIGNOFF_CORNER"]
    vcc, vdd = float(env["SIGNOFF_VCC"]), float(env["SIGNOFF_VDD"])
    codes = tomllib.loads((ROOT / "benches" / "lane" / "codes.toml").read_text())
    try:
        trim = codes["corner"][corner]["termination"]
    except KeyError as error:
        raise BenchError(f"codes.toml has no termination code for the {corner} corner") from error

    spice = ROOT / "spice"
    lines = [f"* tap_edge main tap edges, {corner} corner",
             f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {spice / name}.sp" for name in ("bias", "tap_predriver", "tap_dac",
                                                          "termination", "pad")]

    # Supplies and bias
    lines += ["", f"v_vcc vcc 0 {vcc}", f"v_vdd vdd 0 {vdd}", "i_ref vcc iref 100u",
              "r_ref vcc iref 1meg", "xbias iref vbn 0 bias", "xw_vbn vbn 0 cparasitic c=200f",
              f"v_sign sign_src 0 {vcc}", "r_sign sign_src sign 1k",
              "v_sign_b sign_b_src 0 0", "r_sign_b sign_b_src sign_b 1k", ""]

    # Bench clocks at 50% through 50 ohm, streams through 100 ohm. Each clock
    # side is taken one Vbe down by a follower of the kit's HBT at the clock
    # buffer's 3 mA, so its levels follow the corner as the buffer's do.
    for line in clock_sources(vcc, EDGES_STOP + CLOCK_PERIOD, start_mid=True, duty=BENCH_DUTY):
        if line.startswith("r_"):
            name, source, port = line.split()[:3]
            lines += [f"xq_{port} vcc {source} {port}_low 0 npn13G2 Nx=3",
                      f"i_{port} {port}_low 0 3m",
                      f"{name} {port}_low {port} 50"]
        else:
            lines.append(line)
    lines += stream_sources(vcc)

    # The drawn block
    copies = " ".join(f"{column}{k}_p {column}{k}_n" for column in "eo" for k in ("m2", "m1", "p1", "p2"))
    lines += ["", "xedge e_p e_n o_p o_n cki_p cki_n ckq_p ckq_n",
              f"+ {copies}", "+ sign sign_b pad_p pad_n tail vbn vcc 0 tap_edge", ""]

    # Copies loaded by the other taps' pre-drivers
    for column in "eo":
        for copy, (tap, units) in COPY_LOADS.items():
            net = f"{column}{copy}"
            lines += [f"xp_{net} {net}_p {net}_n y_{net}_p y_{net}_n sign sign_b vbn vcc 0 "
                      f"tap_predriver units={units}",
                      f"xw_{net}_p {net}_p 0 cparasitic c=28f",
                      f"xw_{net}_n {net}_n 0 cparasitic c=28f"]

    # Tail from the DAC at full scale
    lines += ["", "xdac tail vdd vdd vdd vdd vbn vdd 0 tap_dac fs=100",
              "xw_tail tail 0 cparasitic c=2f", ""]

    # Pads, termination at the corner's code, the pad bus and the line
    for bit in range(4):
        level = vcc if (trim >> bit) & 1 else 0
        lines += [f"v_t{bit} t{bit}_src 0 {level}", f"r_t{bit} t{bit}_src t{bit} 1k"]
    lines += ["xterm pad_p pad_n t0 t1 t2 t3 vcc 0 termination",
              "xpad_p pad_p vcc 0 pad", "xpad_n pad_n vcc 0 pad",
              "xw_pad_p pad_p 0 cparasitic c=30f", "xw_pad_n pad_n 0 cparasitic c=30f",
              "r_line pad_p pad_n 100", ""]

    saved = ("v(cki_p) v(cki_n) v(pad_p) v(pad_n) v(xedge.yep) v(xedge.yen) "
             "v(xedge.yop) v(xedge.yon)")
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"save {saved}",
               f"tran 1p {EDGES_STOP:.4e} 0 {EDGES_STEP:.0e}", f"wrdata edges.dat {saved}",
               "rusage all"]
    options = f".options method=gear reltol=1e-4 klu {first_setting(env)}"
    (folder / "edges.sp").write_text("\n".join(lines + [options, ".control"] + control +
                                               [".endc", ".end"]) + "\n")
    return "edges"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def edge_figures(folder):
    data = str(folder / "edges.dat")
    common = ["--file", data, "--edges", "ck=v(cki_p),v(cki_n)", "--after", f"{EDGES_AFTER}"]
    found = figures(["columns"] + common +
                    ["--edges", "pad=v(pad_p),v(pad_n)", "--even", "ck+", "--odd", "ck-",
                     "--pad", "pad", "--nominal", f"{NOMINAL_DELAY}", "--name", "column"])
    for column, name, edge in (("e", "even", "+"), ("o", "odd", "-")):
        found.update(figures(["lead"] + common +
                             ["--edges", f"y{column}=v(xedge.y{column}p),v(xedge.y{column}n)",
                              "--lead", f"y{column}@ck{edge}", "--period", f"{CLOCK_PERIOD}",
                              "--name", f"column_lead_{name}"]))
    return found


def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    for needed in (FIGURES, PRBS):
        if not needed.exists():
            raise BenchError(f"{needed} is missing: run make all first")
    require_extracted(env["SIGNOFF_NETLIST"])
    spiceinit(folder)
    progress = Progress(folder)
    run_decks(folder, [[edges_deck(env, folder)]], None, progress)
    found = edge_figures(folder)
    for name in ("column_skew_ps", "column_even_ps", "column_odd_ps", "column_even_edges",
                 "column_odd_edges", "column_lead_even_min_ps", "column_lead_odd_min_ps"):
        print(f"{name} = {found[name]:.6g}")
