# Array step bench: unit step of the fine array alone, codes 0 and 127

import sys

from whittlestep import array, ngspice

FREQUENCY = 5.8e9
SWING = 1.6           # differential peak-to-peak at the tank
CODES = (0, 127)
SLOT_PERIODS = 6
MEASURED_PERIODS = 4


def unit_step(capacitance):
    """Return the mean unit step in F from the capacitance at codes 0 and 127, sign kept."""
    if len(capacitance) != 2:
        raise ValueError(f"expected the capacitance at codes 0 and 127, got {len(capacitance)} values")
    low, high = (float(value) for value in capacitance)
    if not (abs(low) < 1e-9 and abs(high) < 1e-9):
        raise ValueError(f"capacitance of {low:g} F and {high:g} F is not a tank-level value")
    return (high - low) / (CODES[1] - CODES[0])


def code_capacitance(header, netlist, folder, vdd, fixture=None):
    """Drive the array at the tank swing and return its capacitance at codes 0 and 127.

    The tank common mode is taken as vdd/2. The coupling MIMs keep it off the
    pair nodes, whose bias is settled from the operating point.
    """
    deck, period, slot = array.deck("Array step", header, netlist, FREQUENCY, SWING, vdd / 2, list(CODES), vdd,
                                    slot_periods=SLOT_PERIODS, array=fixture)
    log = ngspice.run(deck, folder / "array", "array")
    record = array.read(folder / "array")
    array.check_swing(record, SWING)
    array.check_grid(log, record, period, slot, len(CODES), MEASURED_PERIODS)
    return array.capacitance(record, period, slot, len(CODES), measured_periods=MEASURED_PERIODS)


def main():
    header, netlist, folder, vdd = ngspice.environment()
    capacitance = code_capacitance(header, netlist, folder, vdd)
    step = unit_step(capacitance)
    print(f"array_step: {capacitance[0] * 1e15:.4f} fF at code 0, {capacitance[1] * 1e15:.4f} fF at code 127, "
          f"{SWING} Vpp at {FREQUENCY / 1e9} GHz", file=sys.stderr)
    print(f"c0_ff = {capacitance[0] * 1e15:.6g}")
    print(f"c127_ff = {capacitance[1] * 1e15:.6g}")
    print(f"step_af = {step * 1e18:.6g}")


if __name__ == "__main__":
    ngspice.command("array_step", main)
