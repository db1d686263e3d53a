#!/usr/bin/env python3
"""Block run-in

Runs the seven coarse bank copies and the fine array at codes 0, 64 and
127 on the schematic at one corner for a long run-in, then reads the same record
after shorter run-ins and prints how far the array range and each bank
bit sit from the longest reading, in fine LSB. It stays outside CI.
"""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from array_control import CORNERS, header  # noqa: E402
from whittlestep import blocks, ngspice, waves  # noqa: E402

CODES = (0, 64, 127)
RUN_INS = (1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 8e-9, 10e-9, 12e-9, 16e-9)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--swing", type=float, default=1.43, help="differential peak-to-peak tank swing in V")
    parser.add_argument("--frequency", type=float, default=5.8e9)
    parser.add_argument("--common", type=float, default=0.6, help="tank common mode in V")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--longest", type=float, default=16e-9, help="longest run-in in s")
    parser.add_argument("--folder", type=Path)
    arguments = parser.parse_args()
    arguments.folder = (arguments.folder or ROOT / "build" / "blocks_run_in" / arguments.corner).resolve()
    run_ins = [run_in for run_in in RUN_INS if run_in < arguments.longest * (1 - 1e-9)] + [arguments.longest]

    # Gather the corner and the schematic cells
    arguments.folder.mkdir(parents=True, exist_ok=True)
    header_path, vdd = header(arguments.folder, arguments.corner)
    netlist = arguments.folder / "cells.spice"
    cells = [ROOT / "build" / "netlists" / f"{cell}.spice" for cell in ("coarse_cell", "fine_core")]
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        sys.exit(f"blocks-run-in: {', '.join(missing)} missing; run make netlists")
    netlist.write_text("".join(path.read_text() for path in cells))
    print(f"blocks-run-in: {arguments.swing} Vpp at {arguments.frequency / 1e9:g} GHz, common mode "
          f"{arguments.common} V, {arguments.corner}, schematic", flush=True)

    # Run once to the longest run-in
    text, period, _, copies = blocks.deck("Block run-in", header_path, netlist, arguments.frequency, arguments.swing,
                                          arguments.common, vdd, CODES, run_in=run_ins[-1])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = ngspice.run(text, arguments.folder, "blocks")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = waves.read_wrdata(arguments.folder / "blocks.txt", ["vd"] + [f"i{name}" for name in copies])
    readings = {}
    for run_in in run_ins:
        _, window = blocks.timing(arguments.frequency, run_in)
        blocks.check_grid(log, record, window)
        readings[run_in] = blocks.capacitances(record, period, window, copies)

    # Compare each run-in with the longest, in fine LSB
    final = readings[run_ins[-1]]
    lsb = (final[-1] - final[blocks.BANK_COPIES]) / 127
    print(f"blocks-run-in: {ngspice_cpu(before, after):.0f} CPU-s for {run_ins[-1] * 1e9:g} ns, "
          f"fine LSB {lsb * 1e18:.2f} aF at the longest run-in")
    print("run-in ns  range aF   range LSB  " + "  ".join(f"bit{bit} LSB" for bit in range(6)))
    for run_in, values in readings.items():
        array_range = values[-1] - values[blocks.BANK_COPIES]
        bits = values[1:blocks.BANK_COPIES] - values[0]
        final_bits = final[1:blocks.BANK_COPIES] - final[0]
        errors = [(array_range - (final[-1] - final[blocks.BANK_COPIES])) / lsb] + list((bits - final_bits) / lsb)
        print(f"{run_in * 1e9:8.1f}  {array_range * 1e18:9.1f}  " + "  ".join(f"{error:+9.3f}" for error in errors),
              flush=True)
    print(f"blocks-run-in: bank copies at the longest run-in {np.round(final[:blocks.BANK_COPIES] * 1e15, 4)} fF")


def ngspice_cpu(before, after):
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (ValueError, ngspice.SimulationError) as error:
        sys.exit(f"blocks-run-in: {error}")
