# Fine DAC bench: DNL of the array at the tank swing of its own corner

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from whittlestep import array, measure, ngspice, oscillator

STEP = 3e-12          # swing and frequency only; the array runs on its own grid
WINDOW = 3.0e-9
CODES = list(range(128))
HALF = 64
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
    """Return the capacitance of every code, run as two halves side by side.

    Each half is one ngspice process with its own run-in slot on the same
    grid, so the step across the halves is measured as any other. The halves
    halve the wall time of a run where cores are free, as in the planted-fault
    reruns, at the cost of one more run-in slot.
    """
    halves = [CODES[:HALF], CODES[HALF:]]

    def run(index):
        deck, period, slot = array.deck(f"Fine DAC array, codes {halves[index][0]} to {halves[index][-1]}",
                                        header, netlist, frequency, swing, common, halves[index], vdd,
                                        slot_periods=SLOT_PERIODS, array=fixture)
        ngspice.run(deck, folder / f"array{index}", "array")
        record = array.read(folder / f"array{index}")
        array.check_swing(record, swing)
        return array.capacitance(record, period, slot, len(halves[index]), measured_periods=MEASURED_PERIODS)

    with ThreadPoolExecutor(max_workers=2) as pool:
        parts = list(pool.map(run, range(2)))
    return np.concatenate(parts)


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
