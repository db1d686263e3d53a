# Supply pushing figures from the pushing deck

import os
import sys
from pathlib import Path

from whittlestep import measure, waves

LINES = (0, 63, 126)
VECTORS = ("vtank", "vtankb") + tuple(f"th{index}" for index in LINES)

# Windows of benches/pushing.sp in s, supply step in V and fine change of A
FIRST_WINDOW = (6.5e-9, 8.5e-9)
SECOND_WINDOW = (11.5e-9, 13.5e-9)
SUPPLY_STEP = 0.02
FINE_CODES = 127

# Each oscillator still drifts after its kick, so its own window is held to
# the 1 MHz of a drive reading, and the difference of the two oscillators,
# which every figure uses, to the 0.3 MHz of a settled reading.
OWN_DRIFT_HZ = 1e6
DIFFERENCE_DRIFT_HZ = measure.FREQUENCY_DRIFT_HZ


def difference(record, start, stop, fine, vdd):
    """Return the frequencies of A and B in a window, refusing one whose difference still moves."""
    time = record["time"]
    measure.check_lines(time, {index: record[f"th{index}"] for index in LINES}, fine, vdd, start, stop)
    first, _ = measure.settled_window(time, record["vtank"], start, stop, "tank of A", OWN_DRIFT_HZ)
    second, _ = measure.settled_window(time, record["vtankb"], start, stop, "tank of B", OWN_DRIFT_HZ)
    drift = (measure.frequency_drift(time, record["vtank"], start, stop)
             - measure.frequency_drift(time, record["vtankb"], start, stop))
    if not abs(drift) <= DIFFERENCE_DRIFT_HZ:
        raise ValueError(f"the difference of A and B changes by {drift / 1e3:+.1f} kHz across "
                         f"[{start:.4g}, {stop:.4g}], more than {DIFFERENCE_DRIFT_HZ / 1e3:g} kHz")
    return first, second


def figures(record, vdd):
    """Return the pushing in MHz/V and fine LSB per mV, the fine LSB and the frequency at fine 0."""
    low_first, high_first = difference(record, *FIRST_WINDOW, 0, vdd)
    low_second, high_second = difference(record, *SECOND_WINDOW, FINE_CODES, vdd)

    # B holds fine 0 throughout, so A's change against B is the fine range
    fine_range = (low_first - high_first) - (low_second - high_second)
    if not fine_range > 0:
        raise ValueError(f"fine 0 to {FINE_CODES} raises the frequency by {-fine_range / 1e6:.3f} MHz")
    lsb_khz = fine_range / FINE_CODES / 1e3
    pushing = (high_first - low_first) / SUPPLY_STEP / 1e6
    return {
        "push_f_ghz": low_first / 1e9,
        "fine_lsb_khz": lsb_khz,
        "pushing_mhz_per_v": pushing,
        # 1 MHz/V is 1 kHz/mV
        "pushing_lsb_per_mv": pushing / lsb_khz,
    }


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"pushing: reading {folder / 'pushing.txt'} at vdd {vdd} V", file=sys.stderr)
    results = figures(waves.read_wrdata(folder / "pushing.txt", VECTORS), vdd)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ValueError as error:
        print(f"pushing: {error}", file=sys.stderr)
        sys.exit(1)
