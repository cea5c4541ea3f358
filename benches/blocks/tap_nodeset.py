#!/usr/bin/env python3
# ==============================================================================
# tap_nodeset.py : stored operating point of a tap bench
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BLOCKS = ROOT / "benches" / "blocks"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
BENCHES = {"tap_cell_tb": "tap_cell_nodeset.sp", "tap_dac_tb": "tap_dac_nodeset.sp"}

# tap_dac_tb finds no plain operating point even at the cold corner, so a
# first point of its own is seeded by the tap cell bench's.
SEEDS = {"tap_cell_tb": ["tap_cell_nodeset.sp"],
         "tap_dac_tb": ["tap_dac_nodeset.sp", "tap_cell_nodeset.sp"]}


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
            if pathlib.Path(path).name in BENCHES.values():
                continue
            if not pathlib.Path(path).is_absolute():
                path = str(ROOT / path)
            out.append(f".include {path}")
        else:
            out.append(line)
    return out


def seed(bench):
    # The first stored point that exists, or none for a start from zero
    return next((BLOCKS / name for name in SEEDS[bench] if (BLOCKS / name).exists()), None)


def deck(env, bench, start):
    lines = [f"* {bench} operating point, {env['SIGNOFF_CORNER']} corner",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += circuit(BLOCKS / f"{bench}.sp")
    if start:
        lines.append(f".include {start}")
    lines += [".control", "op", "set filetype=ascii", "write oppoint.raw all", ".endc", ".end"]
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
        out[name] = value
    if not out:
        raise NodesetError(f"{raw_path.name} holds no node voltage")
    return out


def nodesets(values):
    return [f".nodeset {name}={value:.6g}" for name, value in values.items()]


def header(bench, corner, target, start):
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
        f"*   cp {folder}/{target} benches/blocks/",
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
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise NodesetError("usage: tap_nodeset.py " + "|".join(BENCHES))
    bench = sys.argv[1]
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    target = BENCHES[bench]

    start = seed(bench)
    (folder / "oppoint.sp").write_text(deck(env, bench, start))
    spiceinit(folder)
    simulate(folder, "oppoint")
    lines = nodesets(voltages(folder / "oppoint.raw"))
    (folder / target).write_text("\n".join(header(bench, env["SIGNOFF_CORNER"], target, start)
                                           + lines) + "\n")
    print(f"nodes = {len(lines)}")


if __name__ == "__main__":
    try:
        main()
    except NodesetError as error:
        print(f"tap_nodeset: {error}", file=sys.stderr)
        sys.exit(1)
