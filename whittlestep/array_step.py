# Array step bench: unit step of the fine array alone, codes 0 and 127

import sys

from whittlestep import blocks, ngspice, waves
from whittlestep.array import RELTOL, STEP, TRTOL, UNITS, check_swing

FREQUENCY = 5.8e9
SWING = 1.6           # differential peak-to-peak at the tank
CODES = (0, 127)

# Each code is a copy of its own, held from time zero, so no code change
# kicks the pair nodes. The run-in covers the pair nodes' recovery from the
# swing that starts at time zero, about 6 ns at its slowest corner.
RUN_IN = 12e-9


def unit_step(capacitance):
    """Return the mean unit step in F from the capacitance at codes 0 and 127, sign kept."""
    if len(capacitance) != 2:
        raise ValueError(f"expected the capacitance at codes 0 and 127, got {len(capacitance)} values")
    low, high = (float(value) for value in capacitance)
    if not (abs(low) < 1e-9 and abs(high) < 1e-9):
        raise ValueError(f"capacitance of {low:g} F and {high:g} F is not a tank-level value")
    return (high - low) / (CODES[1] - CODES[0])


def deck(title, header, netlist, vdd, array=None, run_in=RUN_IN, step=STEP, codes=CODES):
    """Return a deck of one fine_array copy per code on one grid, its period, window and copy names."""
    array = array or ngspice.ROOT / "spice" / "fine_array.spice"
    period, window = blocks.timing(FREQUENCY, run_in, step)
    common = vdd / 2
    copies = [f"a{index}" for index in range(len(codes))]
    lines = [ngspice.deck_head(title, header, netlist),
             f".include {array}\n",
             f".include {ngspice.ROOT / 'benches' / 'include' / 'line_drive.inc'}\n",
             "vdd vdd 0 {vdd}\n"]

    # Drive each copy's tank nodes
    for name in copies:
        lines.append(f"vp{name} p{name} 0 sin({common:.5g} {SWING / 4:.5g} {1 / period:.10e})\n")
        lines.append(f"vn{name} n{name} 0 sin({common:.5g} {-SWING / 4:.5g} {1 / period:.10e})\n")

    # Hold the thermometer lines through the driver resistance
    for name, code in zip(copies, codes):
        pins = []
        for unit in range(UNITS):
            node = f"{name}t{unit}"
            lines.append(f"v{node} {node}_source 0 {vdd if unit < code else 0:g}\nr{node} {node}_source {node} "
                         "{rdrive}\n")
            pins.append(node)
        lines.append(f"x{name} vdd 0 vdd p{name} n{name} {' '.join(pins)} fine_array\n")

    currents = " ".join(f"i(vp{name}) i(vn{name})" for name in copies)
    lets = "".join(f"let i{name} = -(i(vp{name}) - i(vn{name})) / 2\n" for name in copies)
    names = " ".join(f"i{name}" for name in copies)
    lines.append(f".option reltol={RELTOL:g} trtol={TRTOL:g} chgtol=1e-18\n")
    lines.append(f".tran {step:g} {window[1] + step:.6e} 0 {step:g}\n")
    lines.append(f".control\nsave v(pa0) v(na0) {currents}\nrun\nrusage accept rejected\n"
                 f"let vd = v(pa0) - v(na0)\n{lets}"
                 f"set wr_singlescale\nset wr_vecnames\nwrdata array_step.txt vd {names}\n.endc\n.end\n")
    return "".join(lines), period, window, copies


def code_capacitance(header, netlist, folder, vdd, fixture=None, run_in=RUN_IN):
    """Drive one array copy per code at the tank swing and return the capacitance at codes 0 and 127.

    The tank common mode is taken as vdd/2. The coupling MIMs keep it off the
    pair nodes, whose bias is settled from the operating point.
    """
    text, period, window, copies = deck("Array step", header, netlist, vdd, fixture, run_in)
    log = ngspice.run(text, folder, "array_step")
    record = waves.read_wrdata(folder / "array_step.txt", ["vd"] + [f"i{name}" for name in copies])
    check_swing(record, SWING)
    points = blocks.check_grid(log, record, window)
    print(f"array_step: {points} time points, none rejected, window {window[0] * 1e9:.3f} to "
          f"{window[1] * 1e9:.3f} ns", file=sys.stderr)
    return blocks.capacitances(record, period, window, copies)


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
