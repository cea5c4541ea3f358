#!/usr/bin/env python3
# ==============================================================================
# test_merge_fingers.py : parallel MOS fingers merged into one device
# ==============================================================================

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import merge  # noqa: E402

failures = 0


def check(name, condition, detail=""):
    global failures
    print(("PASS " if condition else "FAIL ") + name + (f" ({detail})" if detail and not condition else ""))
    failures += 0 if condition else 1


def fields(line):
    parts = line.split()
    return parts[:6], dict(item.split("=", 1) for item in parts[6:])


# ---- two fingers sharing a drain, written with drain and source swapped ----
lines = [
    "* tap, extracted",
    ".subckt tap d g s",
    "X0 d g s s sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2u w=5u l=0.5u pre_layout=0",
    "X1 s g d s sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=5u l=0.5u pre_layout=0",
    "X2 d g s s sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2u w=4u l=0.5u pre_layout=0",
    "X3 x g s s sg13_hv_nmos ad=0.2p pd=1u as=0.4p ps=2u w=5u l=0.45u pre_layout=0",
    "Cw0 d s 1e-15",
    ".ends tap",
]
out = merge(lines)
devices = [line for line in out if line.startswith("X")]
check("three devices left of four", len(devices) == 3, str(devices))
nets, params = fields(devices[0])
check("merged device keeps the first name and its nets", nets[:5] == ["X0", "d", "g", "s", "s"], str(nets))
check("two fingers as m=2", params.get("m") == "2", str(params))
check("drain area averaged on the drain net", abs(float(params["ad"]) - 0.2e-12) < 1e-18, params["ad"])
check("source perimeter averaged on the source net", abs(float(params["ps"]) - 2e-6) < 1e-12, params["ps"])
check("other width kept apart", fields(devices[1])[1]["w"] == "4u")
check("hv device kept", fields(devices[2])[0][5] == "sg13_hv_nmos")
check("capacitor and lines kept in order", out[0] == "* tap, extracted" and out[-2] == "Cw0 d s 1e-15")

# ---- a device that already has m is refused ----
script = ROOT / "layout" / "merge_fingers.py"
work = pathlib.Path(sys.argv[1])
work.mkdir(parents=True, exist_ok=True)
(work / "in.spice").write_text("X0 d g s s sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.5u m=2\n")
result = subprocess.run([sys.executable, str(script), str(work / "in.spice"), str(work / "out.spice")],
                        capture_output=True, text=True)
check("a device with m fails", result.returncode != 0)

print(f"{failures} failed")
sys.exit(1 if failures else 0)
