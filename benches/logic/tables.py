#!/usr/bin/env python3
# ==============================================================================
# tables.py : calibration table set from the calibration block benches
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
BLOCKS = ROOT / "benches" / "blocks"
TABLES = ROOT / "build" / "cpp" / "lane_tables"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

# Rows of the duty tables, closer around the typical 50 % crossing near code
# 30. Each sensor run starts balanced, as duty_sensor_tb's do, and the
# sensor settles with about 14 ns, so each runs 100 ns and is read over its
# last 5 ns, where duty_sensor_tb runs 30 ns.
DUTY_CODES = [0, 16, 24, 28, 30, 32, 36, 48, 63]
SENSOR_STOP_S = 100e-9
SENSOR_READ_S = 5e-9

# Full-scale code steps for the settling runs, each from a settled start
TERM_STEP_S = 20e-9
TERM_STOP_S = 60e-9
DCC_STEP_S = 120e-9
DCC_STOP_S = 250e-9


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VCC"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


# ------------------------------------------------------------------------------
# Decks taken from the block benches
# ------------------------------------------------------------------------------

def split_deck(name):
    lines = (BLOCKS / f"{name}.sp").read_text().splitlines()
    text = "\n".join(lines[1:]) + "\n"
    control = re.search(r"^\.control\s*$.*?^\.endc\s*$", text, re.S | re.M)
    if not control:
        raise BenchError(f"{name}.sp has no control block")
    circuit = text[:control.start()]
    if re.search(r"^\.end\s*$", circuit, re.M):
        raise BenchError(f"{name}.sp ends before its control block")
    return lines[0], circuit, control.group(0)


def substitute(text, pattern, replacement, name, count=1):
    result, found = re.subn(pattern, replacement, text, flags=re.M)
    if found != count:
        raise BenchError(f"{name}.sp: expected {count} lines matching {pattern!r}, found {found}")
    return result


def write_deck(env, folder, run, title, circuit, control):
    lines = [
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        circuit.rstrip(),
        "",
        control.rstrip(),
        "",
        ".end",
        "",
    ]
    (folder / f"{run}.sp").write_text("\n".join(lines))


def control_block(*commands):
    head = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    return "\n".join([".control", *head, *commands, ".endc"])


def decks(env, folder):
    # Replica at every code, DC, as term_replica_tb runs it
    title, circuit, control = split_deck("term_replica_tb")
    write_deck(env, folder, "replica", title, circuit, control)

    # Replica after a full-scale code step, 0 to 15
    step = (f"vcode  code 0 pwl(0 0 {TERM_STEP_S:.4g} 0 {TERM_STEP_S + 20e-12:.5g} 15)")
    stepped = substitute(circuit, r"^vcode\s+code\s+0\s+0\s*$", step, "term_replica_tb")
    write_deck(env, folder, "replica_settle", title, stepped,
               control_block("save v(rep) v(rext)", f"tran 2p {TERM_STOP_S:.4g}",
                             "wrdata replica_settle.dat v(rep) v(rext)"))

    # Sensors at the table's codes, as duty_sensor_tb runs its three
    title, circuit, control = split_deck("duty_sensor_tb")
    codes = " ".join(str(code) for code in DUTY_CODES)
    listed = substitute(control, r"^foreach code [0-9 ]+$", f"foreach code {codes}",
                        "duty_sensor_tb")
    listed = substitute(listed, r"^(\s*)tran 5p 30n 24n\s*$",
                        rf"\1tran 5p {SENSOR_STOP_S:.4g} {SENSOR_STOP_S - SENSOR_READ_S - 1e-9:.4g}",
                        "duty_sensor_tb")
    write_deck(env, folder, "sensor", title, circuit, listed)

    # Sensors after a full-scale code step, 0 to 63, every bit rising at once
    stepped = circuit
    for bit in range(6):
        source = (f"vc{bit}    b{bit}_s 0 pwl(0 0 {DCC_STEP_S:.4g} 0 "
                  f"{DCC_STEP_S + 50e-12:.5g} {{vdd}})")
        stepped = substitute(stepped, rf"^vc{bit}\s+b{bit}_s\s+0\s+\{{vdd\*c{bit}\}}\s*$", source,
                             "duty_sensor_tb")
    write_deck(env, folder, "sensor_settle", title, stepped,
               control_block("save v(si_p) v(si_n) v(sq_p) v(sq_n)",
                             f"tran 5p {DCC_STOP_S:.4g}",
                             "wrdata sensor_settle.dat v(si_p) v(si_n) v(sq_p) v(sq_n)"))

    # Comparator trips, as comparator_tb runs them
    title, circuit, control = split_deck("comparator_tb")
    write_deck(env, folder, "comparator", title, circuit, control)


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    text += [f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(text) + "\n")


# ------------------------------------------------------------------------------
# Runs, one ngspice at a time
# ------------------------------------------------------------------------------

def simulate(folder, run, outputs):
    print(f"tables: simulating {run}", file=sys.stderr, flush=True)
    with open(folder / f"{run}.log", "wb") as log:
        status = subprocess.run(["ngspice", "-b", f"{run}.sp"], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"ngspice {run}.sp exited {status}, see {run}.log")
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise BenchError(f"{run}.sp wrote no {output}")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


# The comparator's own bench script reads its trips from the record.
def comparator_trips(env, folder):
    with open(BLOCKS / "calibration.toml", "rb") as stream:
        config = tomllib.load(stream)
    posts = [bench["post"] for bench in config["bench"] if bench["name"] == "comparator_tb"]
    if len(posts) != 1:
        raise BenchError("calibration.toml holds no single comparator_tb script")
    run = subprocess.run(["sh", "-c", posts[0]], cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(folder)})
    if run.returncode != 0:
        raise BenchError("comparator_tb script failed: " + run.stderr.strip())
    found = figures(run.stdout)
    for name in ("cmp_rep_mv", "cmp_dcc_mv"):
        if name not in found:
            raise BenchError(f"comparator_tb script printed no {name}")
    return found["cmp_rep_mv"], found["cmp_dcc_mv"]


# ------------------------------------------------------------------------------
# Table set
# ------------------------------------------------------------------------------

# The lane's top must wire each sensor's n output to its comparator's plus
# input, so that the comparator reads 1 at short duty (architecture, section
# 7). duty_sensor_tb wires p to plus, which reads 1 at long duty, so the
# tables take the pair as the lane must wire it. The replica is wired as in
# term_replica_tb, replica node to plus.
def write_tables(folder, term_trip, dcc_trip):
    out = folder / "tables"
    out.mkdir(exist_ok=True)
    arguments = [
        str(TABLES), "--out", str(out),
        "--replica", str(folder / "replica.dat"),
        "--replica-step", str(folder / "replica_step.dat"),
        "--step-current", "1e-3", "--term-plus", "v(rep)", "--term-minus", "v(rext)",
        "--pad", "v(nterm)",
        "--replica-settle", str(folder / "replica_settle.dat"),
        "--term-step-time", f"{TERM_STEP_S:.6g}",
        "--last", f"{SENSOR_READ_S:.6g}",
        "--i-clock", "v(ki_p),v(ki_n)", "--i-plus", "v(si_n)", "--i-minus", "v(si_p)",
        "--q-clock", "v(kq_p),v(kq_n)", "--q-plus", "v(sq_n)", "--q-minus", "v(sq_p)",
        "--sensor-settle", str(folder / "sensor_settle.dat"),
        "--dcc-step-time", f"{DCC_STEP_S:.6g}", "--average", "200e-12",
        "--term-trip-mv", term_trip, "--dcc-trip-mv", dcc_trip,
        "--note", (f"generated by benches/logic/tables.py from the calibration block benches, "
                   f"schematic, {os.environ['SIGNOFF_CORNER']} corner, no mismatch"),
    ]
    for code in DUTY_CODES:
        arguments += ["--sensor", f"{code}={folder / f'sensor_code_{code}'}"]
    run = subprocess.run(arguments, capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    if run.returncode != 0:
        raise BenchError("lane_tables failed: " + run.stderr.strip())


def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    decks(env, folder)

    simulate(folder, "replica", ["replica.dat", "replica_step.dat"])
    simulate(folder, "replica_settle", ["replica_settle.dat"])
    simulate(folder, "comparator", ["comparator.dat"])
    simulate(folder, "sensor_settle", ["sensor_settle.dat"])
    simulate(folder, "sensor", [f"sensor_code_{code}" for code in DUTY_CODES])

    term_trip, dcc_trip = comparator_trips(env, folder)
    write_tables(folder, term_trip, dcc_trip)
    print(f"tables: written to {folder / 'tables'}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        sys.exit(1)
