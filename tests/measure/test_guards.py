#!/usr/bin/env python3
# ==============================================================================
# test_guards.py : bench guards on held copies and the extracted block
# ==============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lane"))

import blocks  # noqa: E402
from settings import BenchError, require_extracted  # noqa: E402

failures = 0


def check(name, condition):
    global failures
    print(("PASS " if condition else "FAIL ") + name)
    failures += 0 if condition else 1


def raises(name, action):
    try:
        action()
    except BenchError:
        check(name, True)
        return
    check(name, False)


def copies_log(values):
    lines = []
    for state in range(len(values)):
        lines.append(f"copies with the clocks {blocks.CLOCK_STATES[state][0]}")
        lines += [f"copy_{copy} = {value:.6e}" for copy, value in zip(blocks.COPIES, values[state])]
    return "\n".join(lines) + "\n"


def main():
    work = pathlib.Path(sys.argv[1])
    work.mkdir(parents=True, exist_ok=True)
    count = len(blocks.COPIES)

    # ---- copies held at the streams' state ----
    log = work / "pad_one.log"
    log.write_text(copies_log([[0.32] * count] * 3))
    blocks.check_copies(log, 1)
    check("every copy high in state one", True)
    raises("state zero read as one", lambda: blocks.check_copies(log, 0))

    low = [[-0.32] * count] * 3
    low[2] = list(low[2])
    low[2][3] = 0.31
    log.write_text(copies_log(low))
    raises("one copy held the other way", lambda: blocks.check_copies(log, 0))

    weak = [[0.32] * count] * 3
    weak[1] = [0.1] * count
    log.write_text(copies_log(weak))
    raises("copies under the swing", lambda: blocks.check_copies(log, 1))

    log.write_text(copies_log([[0.32] * count] * 2))
    raises("a clock state missing", lambda: blocks.check_copies(log, 1))

    # ---- extracted block ----
    cells = work / "cells.spice"
    cells.write_text("* cells\n.subckt tap_edge a b vss\nXQ1 a b vss vss npn13g2 nx=2\n"
                     "Cw0 a vss 1.2e-15\n.ends tap_edge\n")
    require_extracted(cells)
    check("extracted block with wiring", True)
    cells.write_text("* cells\n.subckt tap_edge a b vss\nxq1 a b vss vss npn13G2 Nx=2\n"
                     ".ends tap_edge\n.subckt other a\nCw0 a 0 1f\n.ends other\n")
    raises("schematic block, wiring only in another cell", lambda: require_extracted(cells))
    cells.write_text("* cells\n.subckt other a\n.ends other\n")
    raises("block missing", lambda: require_extracted(cells))

    print(f"{failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
