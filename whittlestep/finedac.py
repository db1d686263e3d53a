# Fine DAC bench: DNL of the array at the tank swing of its own corner

import sys
from concurrent.futures import ThreadPoolExecutor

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


def part_codes():
    """Return the codes of each part, every part after the first led by the last code before it."""
    size = len(CODES) // PARTS
    return [CODES[max(index * size - 1, 0):(index + 1) * size] for index in range(PARTS)]


def code_capacitance(header, netlist, folder, frequency, swing, common, vdd, fixture=None):
    """Return the capacitance of every code, run as four parts side by side.

    Each part is one ngspice process with its own run-in slot on the same
    grid. A part's pair-node bias starts settled, while in one sweep it lags
    the codes, so its level differs from its neighbours' by a small offset.
    Every part after the first also measures the last code of the part before,
    and the parts are joined on their steps, so that every step is read within
    one run. The parts cut the wall time of a run where cores are free, as in
    the planted-fault reruns, at the cost of three more run-in slots and three
    overlapped codes.
    """
    parts = part_codes()

    def run(index):
        codes = parts[index]
        deck, period, slot = array.deck(f"Fine DAC array, codes {codes[0]} to {codes[-1]}",
                                        header, netlist, frequency, swing, common, codes, vdd,
                                        slot_periods=SLOT_PERIODS, array=fixture)
        ngspice.run(deck, folder / f"array{index}", "array")
        record = array.read(folder / f"array{index}")
        array.check_swing(record, swing)
        return array.capacitance(record, period, slot, len(codes), measured_periods=MEASURED_PERIODS)

    with ThreadPoolExecutor(max_workers=PARTS) as pool:
        results = list(pool.map(run, range(PARTS)))

    # Report the offset of each part at its overlapped code
    for index in range(1, PARTS):
        offset = results[index][0] - results[index - 1][-1]
        print(f"finedac: part {index} reads code {parts[index][0]} {offset * 1e18:+.3f} aF from part {index - 1}",
              file=sys.stderr)

    return array.splice(list(zip(parts, results)))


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
