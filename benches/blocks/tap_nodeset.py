#!/usr/bin/env python3
# ==============================================================================
# tap_nodeset.py : stored operating points of a tap bench
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BLOCKS = ROOT / "benches" / "blocks"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# ---- stored points ------------------------------------------------------------
# Each bench has two: its first state (codes 15) and the state of its code-1
# runs, which at cold_high finds no operating point from the first one. A
# state is the list of source values altered before the op.
TAPS = ["m1", "mh", "0", "ph", "p1"]


def codes(values):
    # Bits that are high already sit at vdd in the bench.
    return [f"alter vb{tap}_{bit} dc = 0"
            for tap, code in zip(TAPS, values) for bit in range(4) if not (code >> bit) & 1]


POINTS = {
    "tap_cell_tb": [
        ("tap_cell_nodeset.sp", "codes 15, positive signs, data at time zero", []),
        ("tap_cell_nodeset_low.sp", "codes 10, 1, 1, 1, 1, positive signs, data at time zero",
         codes([10, 1, 1, 1, 1])),
    ],
    "tap_dac_tb": [
        ("tap_dac_nodeset.sp", "codes 15, data at time zero", []),
        ("tap_dac_nodeset_low.sp", "codes 1, both streams high",
         ["alter vden dc = 0"] + codes([1] * 5)),
    ],
    "tap_array_tb": [
        ("tap_array_nodeset.sp", "codes 15, positive signs, trim code 9, data at time zero", []),
    ],
    "tap_pad_tb": [
        ("tap_pad_nodeset.sp", "codes 15, trim code 0, I and Q high, data high", []),
    ],
    "predriver_settle_tb": [
        ("predriver_settle_nodeset.sp", "codes 15, positive signs, data at time zero", []),
    ],
}
STORED = {name for points in POINTS.values() for name, _, _ in points}

# tap_dac_tb finds no plain operating point even at the cold corner, so a
# first point of its own is seeded by the tap cell bench's, and so is the
# predriver bench's, which shares most of its nets. The array bench is
# seeded by the pad bench, which holds the same tap_array instance.
FALLBACK = {"tap_dac_tb": "tap_cell_nodeset.sp", "predriver_settle_tb": "tap_cell_nodeset.sp",
            "tap_array_tb": "tap_pad_nodeset.sp"}


class NodesetError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise NodesetError("not run by signoff: missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


# ------------------------------------------------------------------------------
# Deck: the bench's circuit with one operating point in place of its control
# ------------------------------------------------------------------------------

def circuit(bench_deck):
    # The title line, the control block, .end and the stored points are
    # dropped, and relative includes are made absolute.
    lines = bench_deck.read_text().splitlines()[1:]
    out = []
    in_control = False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        elif word.startswith(".endc"):
            in_control = False
        elif in_control or word == ".end":
            continue
        elif word.startswith(".include"):
            path = line.split(None, 1)[1].strip().strip("\"'")
            if pathlib.Path(path).name in STORED:
                continue
            if not pathlib.Path(path).is_absolute():
                path = str(ROOT / path)
            out.append(f".include {path}")
        else:
            out.append(line)
    return out


def seed(bench, target, solved):
    # The stored point itself, else the first state just solved, else the
    # fallback, else none for a start from zero
    names = [BLOCKS / target] + solved
    if bench in FALLBACK:
        names.append(BLOCKS / FALLBACK[bench])
    return next((path for path in names if path.exists()), None)


def deck(env, bench, start, alters, name):
    lines = [f"* {bench} operating point, {env['SIGNOFF_CORNER']} corner",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += circuit(BLOCKS / f"{bench}.sp")
    if start:
        lines.append(f".include {start}")
    lines += [".control"] + alters
    lines += ["op", "set filetype=ascii", f"write {name}.raw all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    text += [f"osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(text) + "\n")


# ------------------------------------------------------------------------------
# Rawfile to .nodeset lines
# ------------------------------------------------------------------------------

def voltages(raw_path):
    # Device-internal nodes (with '#') take no nodeset and are skipped.
    # Values are keyed by net name.
    if not raw_path.exists():
        raise NodesetError(f"{raw_path.name} was not written: the operating point failed")
    lines = raw_path.read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [lines[names_at + k].split() for k in range(count)]
        values = [float(lines[values_at + k].split()[-1]) for k in range(count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise NodesetError(f"{raw_path} is not an operating-point rawfile") from error
    out = {}
    for (_, name, kind), value in zip(names, values):
        if kind != "voltage" or "#" in name:
            continue
        if value != value or abs(value) > 1e3:
            raise NodesetError(f"{raw_path.name}: {name} = {value}")
        out[name[2:-1] if name.startswith("v(") else name] = value
    if not out:
        raise NodesetError(f"{raw_path.name} holds no node voltage")
    return out


# ------------------------------------------------------------------------------
# Nets that take a nodeset
# ------------------------------------------------------------------------------

# ngspice applies every nodeset in each Newton iteration of a solve's first
# phase and searches all nodes of the circuit for each, so a nodeset that
# does not help convergence costs time. Nets inside kit devices (t and s1 of
# npn13G2, dt of the resistors, the MIM series node) and nets held by a source
# are left out.

def logical_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def instance_model(words):
    # The subcircuit name is the last word before the parameters
    words = [word for word in words[1:] if "=" not in word]
    return words[-1].lower() if words else ""


def bare(text):
    # Inline comments dropped and expressions made single words
    return re.sub(r"\{[^}]*\}", "0", re.sub(r"\$.*", "", text))


def hierarchy(netlist_text, bench_text):
    # Instances of the project's own subcircuits, by cell, "" for the bench
    cells, cell = {"": {}}, None
    for line in logical_lines(bare(netlist_text)):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1].lower()
            cells[cell] = {}
        elif words[0].lower() == ".ends":
            cell = None
        elif cell and words[0][0].lower() == "x":
            cells[cell][words[0].lower()] = instance_model(words)
    held = set()
    for line in logical_lines(bare(bench_text)):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0].lower() == "x":
            cells[""][words[0].lower()] = instance_model(words)
        elif words[0][0].lower() in "vb" and len(words) > 2 and words[2] == "0":
            held.add(words[1].lower())
    return cells, held


def wanted(net, cells, held):
    if net in held:
        return False
    cell = ""
    for instance in net.split(".")[:-1]:
        cell = cells[cell].get(instance) if cell in cells else None
        if cell not in cells:
            return False
    return True


def nodesets(values, cells, held):
    lines = [f".nodeset v({net})={value:.6g}" for net, value in values.items()
             if wanted(net, cells, held)]
    if not lines:
        raise NodesetError("no net left to take a nodeset")
    return lines


def header(bench, corner, target, start, state):
    rule = "* " + "=" * 78
    generator = bench.replace("_tb", "_nodeset")
    folder = f"build/signoff/tap_nodeset.sim.{generator}/spec/{generator}/{corner}"
    return [
        rule,
        f"* {target} : {bench} operating point start values, {corner} corner",
        rule,
        "",
        "* Generated, do not edit. Written by benches/blocks/tap_nodeset.py with",
        f"*   signoff sim benches/blocks/tap_nodeset.toml {generator} --corner {corner}",
        f"*   cp {folder}/{generator}*.sp benches/blocks/",
        f"* State: {state}.",
        f"* Seeded from {start.name if start else 'zero'}. Delete the stored file first for a",
        "* start from the next seed.",
    ]


def simulate(folder, name):
    with open(folder / f"{name}.log", "wb") as log:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                             env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    if run.returncode != 0:
        raise NodesetError(f"ngspice exited {run.returncode}, see {name}.log")
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if re.search(r"^Error:", log_text, re.MULTILINE):
        raise NodesetError(f"the operating point failed, see {name}.log")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    if len(sys.argv) != 2 or sys.argv[1] not in POINTS:
        raise NodesetError("usage: tap_nodeset.py " + "|".join(POINTS))
    bench = sys.argv[1]
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    cells, held = hierarchy(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text(),
                            (BLOCKS / f"{bench}.sp").read_text())
    spiceinit(folder)

    solved = []
    for target, state, alters in POINTS[bench]:
        name = target[:-3]
        start = seed(bench, target, solved)
        (folder / f"op_{name}.sp").write_text(deck(env, bench, start, alters, name))
        simulate(folder, f"op_{name}")
        lines = nodesets(voltages(folder / f"{name}.raw"), cells, held)
        (folder / target).write_text("\n".join(header(bench, env["SIGNOFF_CORNER"], target,
                                                      start, state) + lines) + "\n")
        solved.append(folder / target)
        print(f"nodes_{name} = {len(lines)}")


if __name__ == "__main__":
    try:
        main()
    except NodesetError as error:
        print(f"tap_nodeset: {error}", file=sys.stderr)
        sys.exit(1)
