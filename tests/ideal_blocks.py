# Ideal block fixtures for the array and block benches

import shutil

import pytest

VDD = 1.2


def empty_corner(folder):
    """Write a corner header that sets vdd alone and an empty cell netlist, and return both paths."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".param vdd={VDD}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* no cells\n")
    return header, netlist


def switched_capacitor(name, node, size):
    """Return the lines of a capacitor across the tank, scaled by the voltage of node over vdd.

    The capacitor's far plate follows the tank scaled by the node, and its
    current is mirrored into tankn. A B source with ddt is not used, because
    its derivative lags by about 1.5 time steps and reads a capacitance 2.5%
    low on the 4 ps grid, where a device charge is integrated like a capacitor.
    """
    return [f"vs{name} tankp s{name} 0",
            f"c{name} s{name} m{name} {size:g}",
            f"b{name} m{name} 0 v = v(tankp) - v({node}) / {VDD:g} * (v(tankp) - v(tankn))",
            f"f{name} 0 tankn vs{name} 1"]


def ideal_array(path, unit, wide_code=None, base=30e-15):
    """Write a fine_array of 127 ideal switched capacitors, the unit of wide_code at 1.5 units."""
    lines = [".subckt fine_array supply vss en tankp tankn " + " ".join(f"th{k}" for k in range(127)),
             f"cbase tankp tankn {base:g}"]
    for k in range(127):
        size = unit * (1.5 if wide_code is not None and k + 1 == wide_code else 1.0)
        lines += switched_capacitor(k, f"th{k}", size)
    lines.append(".ends fine_array")
    path.write_text("\n".join(lines) + "\n")
    return path
