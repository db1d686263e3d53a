# Coarse range figures from the coarse deck

import os
import sys
from pathlib import Path

from whittlestep import measure, waves

LINES = (0, 15, 16, 63, 64, 126)
VECTORS = ("vtank", "vout") + tuple(f"th{index}" for index in LINES)

# Windows in ns: coarse 0 fine 0 before the code step, coarse 63 fine 127 after
TOP_WINDOW = (14.0, 17.0)
BOTTOM_WINDOW = (27.0, 30.0)




def window(record, start, stop, fine, vdd):
    """Return frequency and divider swing of one settled window at the given fine code."""
    time = record["time"]
    measure.check_lines(time, {index: record[f"th{index}"] for index in LINES}, fine, vdd, start, stop)
    frequency, _ = measure.settled_window(time, record["vtank"], start, stop, "tank")
    swing = measure.settled_swing(time, record["vout"], start, stop)
    return frequency, swing


def figures(record, vdd):
    """Return the frequency and divider swing at both ends of the coarse range."""
    results = {}
    for name, (start, stop), fine in (("top", TOP_WINDOW, 0), ("bottom", BOTTOM_WINDOW, 127)):
        frequency, swing = window(record, start * 1e-9, stop * 1e-9, fine, vdd)
        results[name] = (frequency, swing)
    if not results["top"][0] > results["bottom"][0]:
        raise ValueError(f"coarse 0 fine 0 reads {results['top'][0] / 1e9:.4f} GHz, not above "
                         f"coarse 63 fine 127 at {results['bottom'][0] / 1e9:.4f} GHz")
    return {
        "fmax_ghz": results["top"][0] * 1e-9,
        "fmin_ghz": results["bottom"][0] * 1e-9,
        "swing_top_vpp": results["top"][1],
        "swing_bottom_vpp": results["bottom"][1],
    }


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"coarse: reading {folder / 'coarse.txt'} at vdd {vdd} V", file=sys.stderr)
    results = figures(waves.read_wrdata(folder / "coarse.txt", VECTORS), vdd)
    print(f"fmax_ghz = {results['fmax_ghz']:.6g}")
    print(f"fmin_ghz = {results['fmin_ghz']:.6g}")

    # Judge the divider swing at both extremes
    print(f"swing_vpp = {results['swing_top_vpp']:.6g}")
    print(f"swing_vpp = {results['swing_bottom_vpp']:.6g}")


if __name__ == "__main__":
    main(sys.argv)
