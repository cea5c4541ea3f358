#!/usr/bin/env python3
# ==============================================================================
# plot_eye.py : far-end eye PNG from lane_measure's folded traces
# ==============================================================================

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target, title="far-end eye"):
    traces = {}
    with open(source, newline="") as stream:
        for row in csv.DictReader(stream):
            key = int(row["bit"])
            traces.setdefault(key, ([], []))
            traces[key][0].append(float(row["offset_ui"]))
            traces[key][1].append(1e3 * float(row["value_v"]))
    if not traces:
        sys.exit(f"plot_eye: no traces in {source}")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for offsets, values in traces.values():
        axes.plot(offsets, values, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"eye plot written to {target}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_eye.py EYE_CSV PNG [TITLE]")
    main(*sys.argv[1:])
