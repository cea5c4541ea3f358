#!/usr/bin/env python3
# ==============================================================================
# plot_eye.py : far-end eye PNG from lane_measure's folded traces
# ==============================================================================

import csv
import sys

COLUMNS = ["bit", "sent", "offset_ui", "value_v"]


def read_traces(source):
    try:
        stream = open(source, newline="")
    except OSError as error:
        sys.exit(f"plot_eye: no eye from the lane run: {source}: {error.strerror}")

    traces = {}
    with stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != COLUMNS:
            sys.exit(f"plot_eye: {source}: header is not {','.join(COLUMNS)}")
        for row in reader:
            try:
                key = int(row["bit"])
                offset, value = float(row["offset_ui"]), 1e3 * float(row["value_v"])
            except (TypeError, ValueError):
                sys.exit(f"plot_eye: {source}:{reader.line_num}: garbled row")
            traces.setdefault(key, ([], []))
            traces[key][0].append(offset)
            traces[key][1].append(value)
    if not traces:
        sys.exit(f"plot_eye: no traces in {source}")
    return traces


def main(source, target, title="far-end eye"):
    traces = read_traces(source)
    if target == "--check":
        print(f"{len(traces)} traces in {source}")
        return

    # matplotlib is loaded only once there is an eye to plot
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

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
        sys.exit("usage: plot_eye.py EYE_CSV PNG|--check [TITLE]")
    main(*sys.argv[1:])
