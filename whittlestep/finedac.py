# Fine DAC bench: DNL of the array at the tank swing of its own corner

import sys

from whittlestep import array, measure, ngspice, oscillator

STEP = 5e-12          # swing and drive frequency only; the array runs on its own grid
WINDOW = 3.0e-9

# Array grid for the DNL sweep. Against the 4 ps grid of the block runs it
# moves no step of the extracted array by more than 0.03 LSB at tt, and it
# halves the run.
ARRAY_STEP = 8e-12
CODES = list(range(128))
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
    """Return the capacitance of every code from one sweep on the fixed grid.

    The sweep runs as one process. finedac runs at every corner and sample
    beside the other benches, so parts side by side would only put more
    processes than cores on the machine.
    """
    deck, period, slot = array.deck("Fine DAC array", header, netlist, frequency, swing, common, CODES, vdd,
                                    slot_periods=SLOT_PERIODS, array=fixture, step=ARRAY_STEP)
    log = ngspice.run(deck, folder / "array", "array")
    record = array.read(folder / "array")
    array.check_swing(record, swing)
    points = array.check_grid(log, record, period, slot, len(CODES), MEASURED_PERIODS, step=ARRAY_STEP)
    print(f"finedac: {record['time'].size} time points, none rejected, {points} in every slot "
          f"of {slot * 1e12:.0f} ps", file=sys.stderr)
    return array.capacitance(record, period, slot, len(CODES), measured_periods=MEASURED_PERIODS)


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
