#!/usr/bin/env python3
"""Fine array grid control

Sweeps codes 0 to 32 of the schematic array at tt, mismatch off, on the
bench's 4 ps grid and on a 1 ps grid, and prints the worst difference of
one step between them in LSB, with the CPU time of each run. It stays
outside CI.
"""
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whittlestep import array, ngspice  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CODES = list(range(33))
SLOT_PERIODS = 2
MEASURED_PERIODS = 1
STEPS = {"grid": 4e-12, "control": 1e-12}


def header(folder, vdd):
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_tt",
             f".lib {MODELS}/cornerMOShv.lib mos_tt",
             f".lib {MODELS}/cornerRES.lib res_typ",
             f".lib {MODELS}/cornerCAP.lib cap_typ",
             f".lib {MODELS}/cornerHBT.lib hbt_typ",
             f".lib {MODELS}/cornerDIO.lib dio_tt",
             ".option seed=1",
             ".temp 27",
             f".param vdd={vdd}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(name, step, arguments, header_path, netlist):
    """Run the sweep on one grid and return its capacitance per code and its CPU seconds."""
    folder = arguments.folder / name
    deck, period, slot = array.deck(f"Array grid control, {step * 1e12:g} ps", header_path, netlist,
                                    arguments.frequency, arguments.swing, arguments.common, CODES, arguments.vdd,
                                    slot_periods=SLOT_PERIODS, step=step)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = ngspice.run(deck, folder, "array")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    record = array.read(folder)
    array.check_swing(record, arguments.swing)
    points = array.check_grid(log, record, period, slot, len(CODES), MEASURED_PERIODS, step)
    print(f"array-control: {name} at {step * 1e12:g} ps, {record['time'].size} points, none rejected, "
          f"{points} a slot, {cpu:.0f} CPU-s", flush=True)
    return array.capacitance(record, period, slot, len(CODES), MEASURED_PERIODS), cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--swing", type=float, default=1.43, help="differential peak-to-peak tank swing in V")
    parser.add_argument("--frequency", type=float, default=5.8e9)
    parser.add_argument("--common", type=float, default=0.6, help="tank common mode in V")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "array_control")
    arguments = parser.parse_args()

    netlist = ROOT / "build" / "netlists" / "fine_core.spice"
    if not netlist.is_file():
        sys.exit(f"array-control: {netlist} is missing; run make netlists")
    arguments.folder.mkdir(parents=True, exist_ok=True)
    header_path = header(arguments.folder, arguments.vdd)
    print(f"array-control: codes 0 to 32, {arguments.swing} Vpp at {arguments.frequency / 1e9:g} GHz, "
          f"common mode {arguments.common} V, tt, schematic, mismatch off", flush=True)

    # Sweep on both grids
    results = {name: sweep(name, step, arguments, header_path, netlist) for name, step in STEPS.items()}
    grid, control = (np.diff(results[name][0]) for name in STEPS)
    lsb = (results["control"][0][-1] - results["control"][0][0]) / (len(CODES) - 1)

    # Compare the steps in LSB of the control
    difference = (grid - control) / lsb
    worst = int(np.argmax(np.abs(difference)))
    print(f"array-control: control LSB {lsb * 1e18:.3f} aF, grid LSB "
          f"{(results['grid'][0][-1] - results['grid'][0][0]) / (len(CODES) - 1) * 1e18:.3f} aF")
    print(f"array-control: worst step difference {difference[worst]:+.4f} LSB into code {worst + 1}")
    print(f"array-control: CPU {results['grid'][1]:.0f} s on the 4 ps grid, {results['control'][1]:.0f} s "
          f"on the 1 ps control")
    print(f"worst_step_lsb = {abs(difference[worst]):.6g}")
    if not np.all(np.isfinite(difference)):
        sys.exit("array-control: a step is not finite")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, ngspice.SimulationError) as error:
        sys.exit(f"array-control: {error}")
