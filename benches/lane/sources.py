# ==============================================================================
# sources.py : bench sources shared by the lane and blocks benches
# ==============================================================================

import os
import subprocess

from settings import (CLOCK_DUTY, CLOCK_EDGE, CLOCK_PERIOD, CLOCK_START, CODE_SWITCH, PRBS,
                      TAP_DELAY_UI, TAP_FULL_SCALE_MA, TAPS, TERMINATION, UI, BenchError)

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VCC"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = ["set num_threads=1", "set ngbehavior=hsa"]
    text += [f"osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(text) + "\n")


# ------------------------------------------------------------------------------
# Data: PRBS7 words, ser_data[0] sent first
# ------------------------------------------------------------------------------

def prbs7(count, seed):
    out = subprocess.run([str(PRBS), str(seed), str(count)], capture_output=True, text=True)
    if out.returncode != 0:
        raise BenchError("prbs_bits failed: " + out.stderr.strip())
    bits = [int(c) for c in out.stdout.split()]
    if len(bits) != count or any(b not in (0, 1) for b in bits):
        raise BenchError("prbs_bits gave a garbled sequence")
    return bits


def read_words(path):
    """Words as lane_train records them: 32 characters a line, ser_data[0]
    first."""
    words = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if len(text) != 32 or set(text) - {"0", "1"}:
            raise BenchError(f"{path}:{number}: not a 32-bit word")
        words.append([int(c) for c in text])
    if len(words) != 127:
        raise BenchError(f"{path} holds {len(words)} words, not the 127 of a PRBS7 period")
    return words


def write_state_file(path, words):
    # One state per 32-bit word, looping. PRBS7 and 32 are coprime, so 127
    # words make a whole number of periods.
    with open(path, "w") as stream:
        stream.write("* ser_data words, written by the lane bench\n")
        for index, word in enumerate(words):
            levels = " ".join(f"{b}s" for b in word)
            following = (index + 1) % len(words)
            for held in ("0", "1"):
                stream.write(f"{index} {levels} {held} -> {following}\n")


def prbs_words(seed):
    bits = prbs7(127 * 32, seed)
    return [bits[32 * w: 32 * w + 32] for w in range(127)]


# ------------------------------------------------------------------------------
# Aggressor: same taps and swing, another PRBS7 phase
# ------------------------------------------------------------------------------

def tap_weights(taps):
    """Signed tap currents in A from signed magnitudes in the order of TAPS."""
    return {tap: TAP_FULL_SCALE_MA[tap] * 1e-3 * value / 15.0 for tap, value in zip(TAPS, taps)}


def aggressor_pwl(bits, weights, vcc, stop, offset=0.0):
    # Thevenin view of a current-mode driver with 50 ohm to vcc on each side
    def level(t):
        current_p = current_n = 0.0
        for tap, weight in weights.items():
            k = int((t - offset - TAP_DELAY_UI[tap] * UI) // UI)
            symbol = 1 if bits[k % len(bits)] else -1
            if symbol * weight > 0:
                current_n += abs(weight)
            else:
                current_p += abs(weight)
        return vcc - TERMINATION * current_p, vcc - TERMINATION * current_n

    edge = 25e-12
    previous = level(0.0)
    points_p, points_n = [(0.0, previous[0])], [(0.0, previous[1])]
    t = 0.0
    while t < stop:
        t += UI / 2
        value = level(t + 1e-15)
        if value != previous:
            for points, old, new in ((points_p, previous[0], value[0]),
                                     (points_n, previous[1], value[1])):
                points.append((t - edge / 2, old))
                points.append((t + edge / 2, new))
            previous = value
    points_p.append((t + UI, points_p[-1][1]))
    points_n.append((t + UI, points_n[-1][1]))
    return points_p, points_n


def pwl_text(points):
    return ", ".join(f"{t:.4e}, {v:.5f}" for t, v in points)


# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

def clock_points(delay, high, low, stop, inverted=False, start_mid=False, duty=CLOCK_DUTY):
    # Corners of one pair side at its crossing duty (45% unless given), from
    # the first crossing at delay. A start at mid level puts both sides at the crossing for the
    # operating point.
    points = [(0.0, (high + low) / 2 if start_mid else (high if inverted else low))]
    period = 0
    while True:
        start = delay + period * CLOCK_PERIOD - CLOCK_EDGE / 2
        if start_mid and period == 0:
            # the first edge leaves the crossing level
            points.append((start, points[0][1]))
            points.append((start + CLOCK_EDGE, low if inverted else high))
            fall = start + duty * CLOCK_PERIOD
            points += [(fall, low if inverted else high), (fall + CLOCK_EDGE, high if inverted else low)]
            period += 1
            continue
        if start > stop:
            # pwl(time) carries its last slope on, so the source ends flat
            points.append((start, points[-1][1]))
            return points
        fall = start + duty * CLOCK_PERIOD
        for corner, level in ((start, low), (start + CLOCK_EDGE, high),
                              (fall, high), (fall + CLOCK_EDGE, low)):
            points.append((corner, (high + low - level) if inverted else level))
        period += 1


def clock_sources(vcc, stop, start_mid=False, duty=CLOCK_DUTY):
    # Behavioural sources with pwl(time) set no breakpoints, unlike pulse
    # sources, whose every corner cuts the time step to a tenth.
    lines = []
    for name, delay in (("i", CLOCK_START), ("q", CLOCK_START + CLOCK_PERIOD / 4)):
        for side, inverted in (("p", False), ("n", True)):
            points = clock_points(delay, vcc - 0.1, vcc - 0.3, stop, inverted, start_mid, duty)
            lines.append(f"b_ck{name}_{side} ck{name}_{side}_src 0 v = pwl(time, "
                         f"{pwl_text(points)})")
            lines.append(f"r_ck{name}_{side} ck{name}_{side}_src ck{name}_{side} 50")
    return lines


# ------------------------------------------------------------------------------
# Static codes
# ------------------------------------------------------------------------------

def code_bits(codes):
    """Bit levels of a code set: taps as signed magnitudes in the order of
    TAPS, trim and both duty codes, and the comparator strobe and swap."""
    bits = {}
    for tap, value in zip(TAPS, codes["taps"]):
        magnitude = abs(value)
        for b in range(4):
            bits[f"tap_{tap}_{b}"] = (magnitude >> b) & 1
        bits[f"tap_{tap}_4"] = 1 if value < 0 else 0
    for b in range(4):
        bits[f"term{b}"] = (codes["trim"] >> b) & 1
    for phase in ("i", "q"):
        for b in range(6):
            bits[f"dcc{phase}{b}"] = (codes[f"dcc_{phase}"] >> b) & 1
    bits["cmp_strobe"] = codes.get("strobe", 0)
    bits["cmp_swap"] = codes.get("swap", 0)
    return bits


def static_codes(level, codes, start=None):
    # Each code bit from its own source through 1 kohm. A bit that differs
    # in start moves to its value at CODE_SWITCH, during reset, so that a run
    # can start from a stored point taken at other codes.
    final = code_bits(codes)
    first = code_bits(start) if start else final
    lines = []
    for node, value in final.items():
        if first[node] == value:
            lines.append(f"v_{node} {node}_src 0 {level if value else 0}")
        else:
            before, after = (level if first[node] else 0), (level if value else 0)
            lines.append(f"v_{node} {node}_src 0 pwl(0 {before} {CODE_SWITCH:.3e} {before} "
                         f"{CODE_SWITCH + 100e-12:.3e} {after})")
        lines.append(f"r_{node} {node}_src {node} 1k")
    return lines


# ------------------------------------------------------------------------------
# Words on the lane's own word clock
# ------------------------------------------------------------------------------

def word_source(vdd, state_file):
    # Words on the lane's own word clock, bridged to vdd levels through 200 ohm
    bridged = " ".join(f"w{i}" for i in range(32))
    lines = [
        "a_clk [clk_word] [word_clock] to_digital",
        "a_zero [zero_level] [word_reset] to_digital",
        "v_zero zero_level 0 0",
        f"a_words [word_reset] word_clock word_reset [{bridged}] words",
        f".model words d_state(clk_delay=250p reset_delay=250p state_file=\"{state_file}\" "
        "reset_state=0)",
        f".model to_digital adc_bridge(in_low={0.4 * vdd:.3f} in_high={0.6 * vdd:.3f} "
        "rise_delay=1p fall_delay=1p)",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd:.3f} t_rise=60p t_fall=60p)",
        f"a_bridge [{bridged}] [{' '.join(f'a{i}' for i in range(32))}] to_analog",
    ]
    return lines + [f"r_d{i} a{i} d{i} 200" for i in range(32)]
