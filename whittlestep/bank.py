# Coarse bank settling figures

import math
import os
import sys
from pathlib import Path

import numpy as np

from whittlestep import measure, waves
from whittlestep.array import check_points, check_window_steps

# Timing of benches/bank.sp: period of 43 grid steps, code edge, and the read
# one reference period after it
STEP = 4e-12
PERIOD = 43 * STEP
EDGE = 3e-9
REFERENCE_PERIOD = 10e-9
WINDOW_PERIODS = 2

# A tenth of a 30 aF fine step, the least unit step that the frequency plan
# allows at any corner
BOUND = 3e-18

COPIES = ("rise", "rise_ref", "fall", "fall_ref", "zero", "full")
VECTORS = ("vd",) + tuple(f"i_{name}" for name in COPIES)
BITS = 6


def window(start):
    """Return the read window of WINDOW_PERIODS periods from start."""
    return start, start + WINDOW_PERIODS * PERIOD


def admittance(record, name, start, stop):
    """Return the differential admittance of one copy at the drive frequency over the window."""
    time = record["time"]
    voltage = measure.fundamental(time, record["vd"], 1 / PERIOD, start, stop)
    current = measure.fundamental(time, record[f"i_{name}"], 1 / PERIOD, start, stop)
    if abs(voltage) < 1e-3:
        raise ValueError(f"the bank copies are driven at {abs(voltage):.3g} V, not at the tank swing")
    return current / voltage


def capacitance(record, name, start, stop):
    return admittance(record, name, start, stop).imag * PERIOD / (2 * math.pi)


def settle_time(record, switched, held, bound=BOUND):
    """Return the time from the edge to the end of the last period whose error exceeds bound."""
    time = record["time"]
    last = 0.0
    start = EDGE
    while start + PERIOD <= time[-1] + 1e-3 * STEP:
        error = capacitance(record, switched, start, start + PERIOD) - capacitance(record, held, start, start + PERIOD)
        if abs(error) > bound:
            last = start + PERIOD - EDGE
        start += PERIOD
    return last


def figures(record, log):
    """Return the settling errors, settling times, LSB, off-state, on/off ratio and loss of the bank."""
    time = record["time"]
    check_points(log, time)
    read = window(EDGE + REFERENCE_PERIOD)
    if time[-1] < read[1] - 1e-3 * STEP:
        raise ValueError(f"the record ends at {time[-1] * 1e9:.3f} ns, before the read window closes")
    check_window_steps(time, read, STEP)

    results = {}
    for direction in ("rise", "fall"):
        error = capacitance(record, direction, *read) - capacitance(record, f"{direction}_ref", *read)
        results[f"{direction}_error_af"] = error * 1e18
        results[f"{direction}_settle_ns"] = settle_time(record, direction, f"{direction}_ref") * 1e9

    # Codes 0, 31, 32 and 63, each held from time zero
    zero = capacitance(record, "zero", *read)
    full = capacitance(record, "full", *read)
    if not zero > 0 or not full > zero:
        raise ValueError(f"code 0 reads {zero * 1e15:.3f} fF and code 63 {full * 1e15:.3f} fF; "
                         "the bank must add capacitance with its code")
    lsb = (full - zero) / (2 ** BITS - 1)
    step = capacitance(record, "rise_ref", *read) - capacitance(record, "fall_ref", *read)
    results["lsb_ff"] = lsb * 1e15
    results["off_ff"] = zero * 1e15
    results["on_off_ratio"] = full / zero
    results["msb_dnl_lsb"] = step / lsb - 1

    # Loss as a parallel resistance across the tank
    for name, label in (("zero", "zero"), ("full", "full")):
        conductance = admittance(record, name, *read).real
        if not conductance > 0:
            raise ValueError(f"code {label} reads a conductance of {conductance:.3g} S")
        results[f"{label}_kohm"] = 1e-3 / conductance
    return results


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"bank: reading {folder / 'bank.txt'}", file=sys.stderr)
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise ValueError(f"{log_path} is missing")
    results = figures(waves.read_wrdata(folder / "bank.txt", VECTORS), log_path.read_text(errors="replace"))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")

    # Judge both directions under one name
    for direction in ("rise", "fall"):
        print(f"settle_error_af = {abs(results[f'{direction}_error_af']):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ValueError as error:
        print(f"bank: {error}", file=sys.stderr)
        sys.exit(1)
