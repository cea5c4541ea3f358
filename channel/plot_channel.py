#!/usr/bin/env python3
# ==============================================================================
# plot_channel.py : generates doc/img/channel_loss.png (SDD21 and FEXT)
# ==============================================================================

import argparse
import pathlib
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import ladder_bench
import rlgc

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    sys.exit("plot_channel: matplotlib is missing (python3 -m pip install matplotlib)")

DEFAULT_OUTPUT = HERE.parent / "doc" / "img" / "channel_loss.png"


def main():
    parser = argparse.ArgumentParser(description="Plot the channel's SDD21 and FEXT.")
    parser.add_argument("config", type=pathlib.Path, nargs="?", default=HERE / "channel.toml")
    parser.add_argument("output", type=pathlib.Path, nargs="?", default=DEFAULT_OUTPUT)
    parser.add_argument("--build", type=pathlib.Path, default=HERE.parent / "build")
    arguments = parser.parse_args()

    folder = arguments.build.resolve() / "channel" / "plot"
    netlist = folder / "channel.sp"
    config = arguments.config
    generated = subprocess.run([sys.executable, str(HERE / "make_channel.py"), str(config),
                                str(netlist)])
    if generated.returncode != 0:
        return 1
    channel = rlgc.load(config)
    try:
        ladder = ladder_bench.run_ac(channel, netlist, folder)
    except ladder_bench.BenchError as error:
        print(f"plot_channel: {error}", file=sys.stderr)
        return 1

    # analytic curves on a finer grid
    f = np.linspace(10e6, 20e9, 800)
    analytic = {"sdd21": rlgc.sdd21(channel, f), "fext": rlgc.fext(channel, f)}

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for key, label, colour in (("sdd21", "SDD21", "tab:blue"), ("fext", "FEXT", "tab:red")):
        axes.plot(ladder["f"] / 1e9, 20 * np.log10(np.abs(ladder[key])), color=colour,
                  label=f"{label}, ngspice .ac of the ladder")
        axes.plot(f / 1e9, 20 * np.log10(np.abs(analytic[key])), color=colour,
                  linestyle="--", label=f"{label}, analytic line")
    axes.plot([5], [-15], "ko", markersize=4)
    axes.plot([5], [-26], "ko", markersize=4)
    axes.set_xlim(0, 20)
    axes.set_ylim(-60, 0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Magnitude (dB)")
    axes.set_title("Channel, 100 ohm differential reference, 200 fF per line at each end")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, metadata={"Software": "channel/plot_channel.py"})
    print(f"plot_channel: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
