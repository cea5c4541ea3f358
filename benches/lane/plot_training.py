#!/usr/bin/env python3
# ==============================================================================
# plot_training.py : training trace PNG from lane_train's trace
# ==============================================================================

import csv
import sys

COLUMNS = ["word_clock", "step", "term_code", "dcc_code_i", "dcc_code_q", "strobe", "swap"]
STEPS = {0: "reset", 1: "termination", 2: "duty I", 3: "duty Q", 4: "preset", 5: "running"}


def read_trace(source):
    try:
        stream = open(source, newline="")
    except OSError as error:
        sys.exit(f"plot_training: no training trace: {source}: {error.strerror}")
    rows = []
    with stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != COLUMNS:
            sys.exit(f"plot_training: {source}: header is not {','.join(COLUMNS)}")
        for row in reader:
            try:
                rows.append({name: int(row[name]) for name in COLUMNS})
            except (TypeError, ValueError):
                sys.exit(f"plot_training: {source}:{reader.line_num}: garbled row")
    if not rows:
        sys.exit(f"plot_training: {source}: no rows")
    return rows


def main(source, target, title="training trace"):
    rows = read_trace(source)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    clocks = [row["word_clock"] for row in rows]
    figure, (codes, steps) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    codes.step(clocks, [row["term_code"] for row in rows], where="post", label="trim code")
    codes.step(clocks, [row["dcc_code_i"] for row in rows], where="post", label="DCC code I")
    codes.step(clocks, [row["dcc_code_q"] for row in rows], where="post", label="DCC code Q")
    codes.set_ylabel("code")
    codes.set_title(title)
    codes.grid(True, linewidth=0.3)
    codes.legend(loc="best", fontsize=8)
    steps.step(clocks, [row["step"] for row in rows], where="post", color="tab:gray")
    steps.set_yticks(list(STEPS))
    steps.set_yticklabels(list(STEPS.values()), fontsize=7)
    steps.set_xlabel("word clocks from reset release")
    steps.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"training plot written to {target}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_training.py TRACE_CSV PNG [TITLE]")
    main(*sys.argv[1:])
