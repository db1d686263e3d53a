# Fine DAC bench: DNL of the array at the tank swing of its own corner

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from whittlestep import array, measure, ngspice, oscillator

STEP = 3e-12          # swing and frequency only; the array runs on its own grid
WINDOW = 3.0e-9
CODES = list(range(128))
PARTS = 4
SLOT_PERIODS = 2      # the lines switch early in the first period
MEASURED_PERIODS = 1


def array_figures(capacitance):
    """Return the DNL figures of the per-code capacitance of 128 codes, which must rise."""
    result = measure.dnl(capacitance, measure.RISING)
    return {
        "dnl_lsb": result.max_abs_dnl,
        "worst_code": result.worst_code,
        "reversals": result.reversals,
        "step_af": result.lsb * 1e18,
    }


def code_capacitance(header, netlist, folder, frequency, swing, common, vdd, fixture=None):
    """Return the capacitance of every code, run as four parts side by side.

    Each part is one ngspice process with its own run-in slot on the same
    grid, so the step across two parts is measured as any other. The parts
    cut the wall time of a run where cores are free, as in the planted-fault
    reruns, at the cost of three more run-in slots.
    """
    size = len(CODES) // PARTS
    parts = [CODES[index * size:(index + 1) * size] for index in range(PARTS)]

    def run(index):
        deck, period, slot = array.deck(f"Fine DAC array, codes {parts[index][0]} to {parts[index][-1]}",
                                        header, netlist, frequency, swing, common, parts[index], vdd,
                                        slot_periods=SLOT_PERIODS, array=fixture)
        ngspice.run(deck, folder / f"array{index}", "array")
        record = array.read(folder / f"array{index}")
        array.check_swing(record, swing)
        return array.capacitance(record, period, slot, len(parts[index]), measured_periods=MEASURED_PERIODS)

    with ThreadPoolExecutor(max_workers=PARTS) as pool:
        results = list(pool.map(run, range(PARTS)))
    return np.concatenate(results)


def main():
    header, netlist, folder, vdd = ngspice.environment()

    # Tank swing of the whole oscillator at coarse 32 fine 64
    frequency, swing, common = oscillator.swing_state("Fine DAC swing", header, netlist, folder / "swing",
                                                        vdd, WINDOW, STEP)
    print(f"finedac: tank {frequency / 1e9:.4f} GHz, {swing:.3f} Vpp, common mode {common:.3f} V", file=sys.stderr)

    # Every code on the array alone at that swing
    figures = array_figures(code_capacitance(header, netlist, folder, frequency, swing, common, vdd))
    print(f"tank_vpp = {swing:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    ngspice.command("finedac", main)
