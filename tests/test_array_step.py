# Array step bench tests with known answers

import shutil

import numpy as np
import pytest

from whittlestep import array_step

VDD = 1.2


def ideal_array(path, unit):
    """Write a fine_array of 127 ideal switched capacitors of one size.

    Each unit is a linear capacitor whose far plate follows the tank scaled
    by its line, with its current mirrored into tankn, because a B source
    with ddt lags by about 1.5 time steps and reads 2.5% low on the 4 ps grid.
    """
    lines = [".subckt fine_array supply vss tankp tankn " + " ".join(f"th{k}" for k in range(127)),
             "cbase tankp tankn 30f"]
    for k in range(127):
        lines += [f"vs{k} tankp s{k} 0",
                  f"c{k} s{k} m{k} {unit:g}",
                  f"b{k} m{k} 0 v = v(tankp) - v(th{k}) / {VDD:g} * (v(tankp) - v(tankn))",
                  f"f{k} 0 tankn vs{k} 1"]
    lines.append(".ends fine_array")
    path.write_text("\n".join(lines) + "\n")


def test_unit_step_is_the_mean_over_127_codes():
    assert array_step.unit_step([100e-15, 100e-15 + 127 * 50e-18]) == pytest.approx(50e-18, rel=1e-9)


def test_unit_step_keeps_a_falling_sign():
    assert array_step.unit_step([100e-15 + 127 * 50e-18, 100e-15]) == pytest.approx(-50e-18, rel=1e-9)


@pytest.mark.parametrize("values", [[100e-15], [1e-15, 2e-15, 3e-15], [np.nan, 1e-13], ["x", 1e-13], [1.0, 2.0]])
def test_unit_step_refuses_missing_or_garbled_values(values):
    with pytest.raises(ValueError):
        array_step.unit_step(values)


def test_array_step_reads_an_ideal_array(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    print("array_step: 127 ideal 50 aF units at 1.6 Vpp")
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={VDD}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    fixture = tmp_path / "ideal_array.spice"
    ideal_array(fixture, 50e-18)
    capacitance = array_step.code_capacitance(header, netlist, tmp_path, VDD, fixture)
    print(capacitance)
    assert capacitance[0] == pytest.approx(30e-15, rel=0.01)
    assert array_step.unit_step(capacitance) == pytest.approx(50e-18, rel=0.01)
