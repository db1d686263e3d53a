# Start-up figures from the startup deck

import os
import sys
from pathlib import Path

import numpy as np

from whittlestep import measure, waves

LINES = (0, 15, 16, 63, 64, 126)
VECTORS = ("vtank", "vout", "idd", "ven", "vth0") + tuple(f"th{index}" for index in LINES[1:])
FINE = 64
FINAL_NS = 10.0
FREQUENCY_NS = 6.0
EARLY_NS = 10.0
IDLE_START_NS = 1.0
IDLE_GAP_NS = 0.1
IDLE_MIN_NS = 2.0


def figures(record, vdd):
    """Return the start-up figures of one startup record."""
    time = record["time"]
    enable = measure.crossings(time, record["ven"], 0.5 * vdd, "rise")
    if enable.size != 1:
        raise ValueError(f"expected one enable edge, found {enable.size}")
    enable = float(enable[0])
    final_start = time[-1] - FINAL_NS * 1e-9

    # Supply current with en low, taken from the transient before the edge,
    # because a failed operating point silently becomes a transient one
    idle_start = time[0] + IDLE_START_NS * 1e-9
    idle_stop = enable - IDLE_GAP_NS * 1e-9
    if idle_stop - idle_start < IDLE_MIN_NS * 1e-9:
        raise ValueError(f"only {(idle_stop - idle_start) * 1e9:.2f} ns with en low before the edge")
    idle = measure.time_mean(time, record["idd"], idle_start, idle_stop)

    # Refuse a final window that still moves or does not hold fine 64
    lines = {index: record["vth0" if index == 0 else f"th{index}"] for index in LINES}
    measure.check_lines(time, lines, FINE, vdd, final_start, time[-1])
    tank_swing = measure.settled_swing(time, record["vtank"], final_start, time[-1], "tank")
    swing = measure.settled_swing(time, record["vout"], final_start, time[-1])

    # Read the frequency without the drift bound, because the tank noise moves
    # the frequency of a 3 ns half by tens of kHz. It judges no row.
    frequency = measure.frequency(time, record["vtank"], time[-1] - FREQUENCY_NS * 1e-9, time[-1])

    # Settling of the tank and of the divider input, the later one counts
    settle_tank = measure.settle_time(time, record["vtank"], enable, 0.9, final_start)
    settle_out = measure.settle_time(time, record["vout"], enable, 0.9, final_start)
    settle = measure.later_settle_time(settle_tank, settle_out)

    # Tank amplitude 10 ns after enable, the seed of start-up
    swings, centres = measure.cycle_peak_to_peak(time, record["vtank"], enable, time[-1])
    early = swings[np.searchsorted(centres, enable + EARLY_NS * 1e-9) - 1]

    # First thermometer line after enable
    first_line = measure.crossings(time, record["vth0"], 0.5 * vdd, "rise")
    first_line = first_line[first_line > enable]
    if first_line.size == 0:
        raise ValueError("no thermometer line rose after enable")

    idd = measure.time_mean(time, record["idd"], final_start, time[-1])
    return {
        "settle_ns": settle * 1e9,
        "settle_tank_ns": settle_tank * 1e9,
        "settle_out_ns": settle_out * 1e9,
        "swing_vpp": swing,
        "tank_vpp": tank_swing,
        "tank_vpp_10ns": float(early),
        "idd_ma": idd * 1e3,
        "idle_ua": idle * 1e6,
        "freq_ghz": frequency * 1e-9,
        "first_line_ns": float(first_line[0] - enable) * 1e9,
    }


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"startup: reading {folder / 'startup.txt'} at vdd {vdd} V", file=sys.stderr)
    record = waves.read_wrdata(folder / "startup.txt", VECTORS)
    for name, value in figures(record, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
