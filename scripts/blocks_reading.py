#!/usr/bin/env python3
"""Block reading

Runs blocks.run once on the schematic coarse bank and fine array at one
corner and prints the seven bank copies, the 64-code steps and the array
range. It stays outside CI.
"""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from array_control import CORNERS, header  # noqa: E402
from whittlestep import blocks, ngspice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--swing", type=float, default=1.43, help="differential peak-to-peak tank swing in V")
    parser.add_argument("--frequency", type=float, default=5.8e9)
    parser.add_argument("--common", type=float, default=0.6, help="tank common mode in V")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--folder", type=Path)
    arguments = parser.parse_args()
    folder = (arguments.folder or ROOT / "build" / "blocks_reading" / arguments.corner).resolve()

    # Gather the corner and the schematic cells
    folder.mkdir(parents=True, exist_ok=True)
    header_path, vdd = header(folder, arguments.corner)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "build" / "netlists" / f"{cell}.spice").read_text()
                               for cell in ("coarse_cell", "fine_core")))
    print(f"blocks-reading: {arguments.swing} Vpp at {arguments.frequency / 1e9:g} GHz, common mode "
          f"{arguments.common} V, {arguments.corner}, schematic, run-in {blocks.RUN_IN * 1e9:g} ns", flush=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    bank, capacitance = blocks.run(header_path, netlist, folder / "run", arguments.frequency, arguments.swing,
                                   arguments.common, vdd)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # Combine the bank codes and compare them with the array
    codes = blocks.bank_codes(bank)
    steps = np.diff(codes)
    array_range = capacitance[-1] - capacitance[0]
    print("blocks-reading: bank copies " + " ".join(f"{value * 1e15:.4f}" for value in bank) + " fF")
    print("blocks-reading: array at 0, 64, 127 " + " ".join(f"{value * 1e15:.4f}" for value in capacitance) + " fF")
    print(f"blocks-reading: {cpu:.0f} CPU-s")
    print(f"bank_lsb_ff = {steps[0] * 1e15:.6g}")
    print(f"bank_mean_step_ff = {(codes[63] - codes[0]) / 63 * 1e15:.6g}")
    print(f"bank_msb_step_ff = {steps[31] * 1e15:.6g}")
    print(f"array_range_af = {array_range * 1e18:.6g}")
    print(f"fine_step_af = {array_range / 127 * 1e18:.6g}")
    print(f"overlap_msb = {array_range / steps[31]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, ngspice.SimulationError) as error:
        sys.exit(f"blocks-reading: {error}")
