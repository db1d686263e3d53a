# Coarse range figures from the coarse deck

import os
import sys
from pathlib import Path

from whittlestep import measure, waves

# Windows in ns: coarse 0 fine 0 before the code step, coarse 63 fine 127 after
TOP_WINDOW = (11.0, 16.0)
BOTTOM_WINDOW = (30.0, 36.0)


def figures(record):
    """Return the frequency and swing of both windows of one coarse record."""
    time = record["time"]
    results = {}
    for name, (start, stop) in (("fmax_ghz", TOP_WINDOW), ("fmin_ghz", BOTTOM_WINDOW)):
        start, stop = start * 1e-9, stop * 1e-9
        results[name] = measure.frequency(time, record["vtank"], start, stop) * 1e-9
        results[name.replace("_ghz", "_swing_vpp")] = measure.swing_pp(time, record["vout"], start, stop)
    return results


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"coarse: reading {folder / 'coarse.txt'}", file=sys.stderr)
    results = figures(waves.read_wrdata(folder / "coarse.txt", ("vtank", "vout")))
    print(f"fmax_ghz = {results['fmax_ghz']:.6g}")
    print(f"fmin_ghz = {results['fmin_ghz']:.6g}")

    # Judge the divider swing at both extremes
    print(f"swing_vpp = {results['fmax_swing_vpp']:.6g}")
    print(f"swing_vpp = {results['fmin_swing_vpp']:.6g}")


if __name__ == "__main__":
    main(sys.argv)
