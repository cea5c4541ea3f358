#!/usr/bin/env python3
# ==============================================================================
# choose_preset.py : tap preset from the analytic channel's pulse response
# ==============================================================================

import argparse
import itertools
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rlgc  # noqa: E402

UI = 100e-12
STEP = 1e-12
COUNT = 16384
SAMPLES_PER_UI = int(round(UI / STEP))
TERMINATION = 50.0
FULL_SCALE = {-2: 1e-3, -1: 1e-3, 0: 10e-3, 1: 6e-3, 2: 2e-3}   # A, by half-UI delay
NAMES = {-2: "m1", -1: "mh", 0: "zero", 1: "ph", 2: "p1"}


def half_ui_pulse(edge=20e-12):
    t = np.arange(COUNT) * STEP
    start = 2e-9
    rise = np.clip((t - start) / edge + 0.5, 0.0, 1.0)
    fall = np.clip((t - start - UI / 2) / edge + 0.5, 0.0, 1.0)
    return rise - fall


def tap_units(transfer):
    # One code step of each tap for a one-UI symbol: two half-UI cells at the tap's delay.
    pulse = np.fft.irfft(np.fft.rfft(half_ui_pulse()) * transfer / 2.0, COUNT)
    units = {}
    for delay, full_scale in FULL_SCALE.items():
        shift = delay * SAMPLES_PER_UI // 2
        cells = np.roll(pulse, shift) + np.roll(pulse, shift + SAMPLES_PER_UI // 2)
        units[delay] = TERMINATION * full_scale / 15.0 * cells
    return units


def peak_distortion(codes, victim, aggressor):
    through = sum(code * victim[d] for d, code in codes.items())
    crosstalk = sum(code * aggressor[d] for d, code in codes.items())
    peak = int(np.argmax(np.abs(through)))
    heights = []
    for offset in range(-SAMPLES_PER_UI, SAMPLES_PER_UI):
        index = peak + offset
        cursors = through[index + np.arange(-5, 40) * SAMPLES_PER_UI]
        isi = np.sum(np.abs(cursors)) - abs(through[index])
        xt = np.sum(np.abs(crosstalk[index + np.arange(-40, 40) * SAMPLES_PER_UI]))
        heights.append(2.0 * (through[index] - isi - xt))
    heights = np.array(heights)
    return heights.max(), np.count_nonzero(heights > 0) / SAMPLES_PER_UI


def best_codes(victim, aggressor, ranges, shape):
    best = None
    for magnitudes in itertools.product(*ranges):
        for sign in (-1, 1):
            codes = shape(sign, *magnitudes)
            height, width = peak_distortion(codes, victim, aggressor)
            if best is None or height > best[0]:
                best = (height, width, codes)
    return best


# Main tap at full scale in every preset. Centre-first uses the whole-UI taps
# alone, edge-first the half-UI taps alone, centre-and-edge all five, with the
# precursor half-UI tap positive and the post taps negative.
PRESETS = {
    "none": ([], lambda sign: {-2: 0, -1: 0, 0: 15, 1: 0, 2: 0}),
    "centre_first": ([range(0, 16), range(0, 16)],
                     lambda sign, m1, p1: {-2: sign * m1, -1: 0, 0: 15, 1: 0, 2: -p1}),
    "centre_and_edge": ([range(0, 10), range(9, 16), range(6, 16), range(8, 16)],
                        lambda sign, m1, mh, ph, p1: {-2: sign * m1, -1: mh, 0: 15, 1: -ph,
                                                      2: -p1}),
    "edge_first": ([range(0, 16), range(0, 16)],
                   lambda sign, mh, ph: {-2: 0, -1: sign * mh, 0: 15, 1: -ph, 2: 0}),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config", help="channel RLGC file")
    args = parser.parse_args()

    channel = rlgc.load(args.config)
    f = np.fft.rfftfreq(COUNT, STEP)
    f[0] = f[1] * 1e-3
    through, crosstalk = rlgc.sdd21(channel, f), rlgc.fext(channel, f)
    through[0], crosstalk[0] = through[0].real, crosstalk[0].real
    victim, aggressor = tap_units(through), tap_units(crosstalk)

    for preset, (ranges, shape) in PRESETS.items():
        height, width, codes = best_codes(victim, aggressor, ranges, shape)
        print(f"[presets.{preset}]")
        for delay in sorted(codes):
            print(f"{NAMES[delay]:5s} = [{int(codes[delay] < 0)}, {abs(codes[delay]):2d}]")
        print(f"# peak-distortion eye {1e3 * height:.1f} mV, {width:.2f} UI")
        print()


if __name__ == "__main__":
    main()
