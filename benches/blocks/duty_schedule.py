#!/usr/bin/env python3
# ==============================================================================
# duty_schedule.py : DCC code and swap schedules of the duty benches
# ==============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BLOCKS = ROOT / "benches" / "blocks"

EDGE_NS = 0.05
BITS = 6

# ---- schedules ------------------------------------------------------------------
# A segment is (code, swap, length in ns). Each code is held straight and then
# swapped, so the filters hover near their balanced state and the limiter
# average stands for the settled sensor (note "Duty sensor: limited copy and
# rounding offset", section 4). The first code alternates for 28 ns while the
# HBTs reach their temperatures. The codes then rise in small steps to 31,
# jump to 63 and fall back to 32, so that bit 5 never toggles next to the
# landing codes: its DAC branch takes over 2 ns to settle at the cold corner.
STRAIGHT_NS = 2.4
SWAPPED_NS = 2.2
SETTLE_PAIRS = 6
SWEEP_CODES = [0, 8, 16] + list(range(23, 32)) + [63, 56, 48, 40] + list(range(38, 31, -1))
COARSE_CODES = [0, 16, 63, 48, 32]
STEP_NS = 120.0


def interleaved(codes):
    segments = [(codes[0], swap, length) for _ in range(SETTLE_PAIRS)
                for swap, length in ((0, STRAIGHT_NS), (1, SWAPPED_NS))]
    for code in codes[1:]:
        segments += [(code, 0, STRAIGHT_NS), (code, 1, SWAPPED_NS)]
    return segments


SCHEDULES = {
    "duty_sensor_sweep": (
        "DCC code sweep of duty_sensor_tb",
        interleaved(SWEEP_CODES)),
    "duty_settle_sweep": (
        "coarse sweep and full-scale steps of duty_settle_tb",
        interleaved(COARSE_CODES)
        + [(0, 0, STEP_NS), (63, 0, STEP_NS), (63, 1, STEP_NS)]),
}


# ---- writers ----------------------------------------------------------------------
def bit(code, index):
    return (code >> index) & 1


def waveform(levels, lengths):
    # Level k holds from the start of segment k, reached after one edge.
    points = [(0.0, levels[0])]
    start = 0.0
    for k in range(1, len(levels)):
        start += lengths[k - 1]
        if levels[k] != levels[k - 1]:
            points += [(start, levels[k - 1]), (start + EDGE_NS, levels[k])]
    pairs = [f"{time:.3f}n {'{vdd}' if level else '0'}" for time, level in points]
    rows = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def write(name, about, segments):
    codes = [code for code, _, _ in segments]
    swaps = [swap for _, swap, _ in segments]
    lengths = [length for _, _, length in segments]
    banner = [
        "* " + "=" * 78,
        f"* {name}.sp : {about}",
        "* " + "=" * 78,
        "",
        "* Generated, do not edit. Written by benches/blocks/duty_schedule.py, which",
        f"* also writes the segment table {name}.txt.",
        "",
    ]
    lines = list(banner)
    for index in range(BITS):
        lines.append(f"vcode{index} code{index}_s 0 " + waveform([bit(c, index) for c in codes], lengths))
    lines.append("vswap swap_s 0 " + waveform(swaps, lengths))
    (BLOCKS / f"{name}.sp").write_text("\n".join(lines) + "\n")

    table = [
        "# " + "=" * 78,
        f"# {name}.txt : segments of {about}",
        "# " + "=" * 78,
        "# Generated, do not edit. Written by benches/blocks/duty_schedule.py.",
        "segment code swap begin_ns end_ns",
    ]
    start = 0.0
    for index, (code, swap, length) in enumerate(segments):
        table.append(f"{index} {code} {swap} {start:.3f} {start + length:.3f}")
        start += length
    (BLOCKS / f"{name}.txt").write_text("\n".join(table) + "\n")
    return start


def main():
    for name, (about, segments) in SCHEDULES.items():
        end = write(name, about, segments)
        print(f"{name}: {len(segments)} segments, {end:.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
