# ==============================================================================
# settings.py : timing and codes shared by the lane bench and its report
# ==============================================================================

import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
MEASURE = BUILD / "cpp" / "lane_measure"
PRBS = BUILD / "cpp" / "prbs_bits"
FIGURES = BUILD / "cpp" / "lane_figures"
CHANNEL = BUILD / "channel" / "channel.sp"
OPPOINTS = ROOT / "benches" / "lane" / "oppoint"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Timing of the bench
# ------------------------------------------------------------------------------

UI = 100e-12
CLOCK_PERIOD = 2 * UI
CLOCK_START = 100e-12            # first I rising crossing at the bench source
CLOCK_EDGE = 20e-12              # 0-100% edge of the bench clock
CLOCK_DUTY = 0.45                # crossing duty of I against Ib, Q against Qb
RESET_RELEASE = 1e-9             # five clock periods; the bias has settled at t = 0
OPTRAN_STOP = 1.5e-6             # pseudo-transient settling of vbn, measured at slow
# At 125 C the pseudo-transient gives NaN and Newton does not converge, even
# from the stored point; gmin stepping down to 1e-9 gets through. At slow
# that stepping fails from the slow point itself and converges from the
# typical one, as make oppoint finds it (note "Lane: slow operating point
# seeded from the typical point").
GMIN_STEPPING_AT = ("slow",)
SEEDED_FROM = {"slow": "typical"}
COMPARED_BITS = 256              # at least 254 compared bits

# The channel's pulse response stays above 0.5% of its peak for 31 UI after
# it, so the first 36 bits on the line still carry the reset level in their
# ISI and are not compared. After the last compared bit the run goes on for
# the slicer phase and one bit more.
STARTUP_BITS = 36
TRAILING_BITS = 2

# Reset release to the far end's first bit, as measured in the lane at each
# corner on the codes the logic finds (65, 59, 65 and 71 UI: typical, fast
# and cold in the CI run on commit f80c12d, slow on commit 6925d82) with 12 UI
# of margin, so a lane that slips by more leaves bits uncompared and fails.
LATENCY_ALLOWANCE_UI = {"typical": 77, "slow": 71, "fast": 77, "cold": 83}

# The bias must have settled at the start of the run: vbn moves less than
# this between the first and the last nanosecond of the window.
VBN_DRIFT_LIMIT = 1e-3
VBN_DRIFT_WINDOW = 20e-9
LATENCY_WINDOW = (20, 140)       # UI; narrower than the 127-bit PRBS7 period
ENERGY_START = 6e-9
CODE_SWITCH = 0.2e-9             # energy run codes leave the preset's, during reset
BALANCED_CODE = 12               # duty DAC adds no correction (clock_dac_tb)
ENERGY_BITS = 64
TAPS = ["m1", "mh", "zero", "ph", "p1"]
TAP_DELAY_UI = {"m1": -1.0, "mh": -0.5, "zero": 0.0, "ph": 0.5, "p1": 1.0}
TAP_FULL_SCALE_MA = {"m1": 1, "mh": 1, "zero": 10, "ph": 6, "p1": 2}
TERMINATION = 50.0


# ------------------------------------------------------------------------------
# Tap nets and devices below tap_array
# ------------------------------------------------------------------------------

# The main tap (short name 0) is drawn: its pre-drivers and column pair sit
# flat in the block tap_edge (instance xedge), whose nets and devices keep
# one name in the schematic and in the extracted netlist. Its DAC output
# tail_0 stays in tap_array.
DRAWN = "xtaps.xedge"


def tap_net(short, name):
    """A tap's net: tail, or a pre-driver output such as yep."""
    if short == "0" and name != "tail":
        return f"{DRAWN}.{name}"
    return f"xtaps.{name}_{short}"


def tap_cell(short):
    """The instance holding a tap's column pair (nodes even, odd; xqce ..)."""
    return DRAWN if short == "0" else f"xtaps.xc_{short}"


def predriver_node(short, column, node):
    return f"{DRAWN}.p{column}_{node}" if short == "0" else f"xtaps.xp{column}_{short}.{node}"


def predriver_device(short, column, device):
    return f"{DRAWN}.xp{column}_{device[1:]}" if short == "0" else f"xtaps.xp{column}_{short}.{device}"


def require_extracted(netlist, cell="tap_edge"):
    """Stop unless the cells file holds the drawn block as extracted, with
    its wiring capacitors, rather than its schematic."""
    text = pathlib.Path(netlist).read_text(errors="replace").splitlines()
    start = next((k for k, line in enumerate(text)
                  if line.lower().split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise BenchError(f"{netlist} holds no {cell}")
    body = []
    for line in text[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line)
    if not any(line[:2].lower() == "cw" for line in body):
        raise BenchError(f"{cell} in {netlist} is its schematic, not its extracted netlist: "
                         f"build the layout (make layout) and give the cell its layout key")
