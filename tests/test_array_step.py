# Array step bench tests with known answers

import numpy as np
import pytest

from ideal_blocks import empty_corner, ideal_array
from whittlestep import array_step

VDD = 1.2


def test_unit_step_is_the_mean_over_127_codes():
    assert array_step.unit_step([100e-15, 100e-15 + 127 * 50e-18]) == pytest.approx(50e-18, rel=1e-9)


def test_unit_step_keeps_a_falling_sign():
    assert array_step.unit_step([100e-15 + 127 * 50e-18, 100e-15]) == pytest.approx(-50e-18, rel=1e-9)


@pytest.mark.parametrize("values", [[100e-15], [1e-15, 2e-15, 3e-15], [np.nan, 1e-13], ["x", 1e-13], [1.0, 2.0]])
def test_unit_step_refuses_missing_or_garbled_values(values):
    with pytest.raises(ValueError):
        array_step.unit_step(values)


def test_array_step_reads_an_ideal_array(tmp_path):
    print("array_step: 127 ideal 50 aF units at 1.6 Vpp")
    header, netlist = empty_corner(tmp_path)
    fixture = ideal_array(tmp_path / "ideal_array.spice", 50e-18)
    capacitance = array_step.code_capacitance(header, netlist, tmp_path, VDD, fixture)
    print(capacitance)
    assert capacitance[0] == pytest.approx(30e-15, rel=0.01)
    assert array_step.unit_step(capacitance) == pytest.approx(50e-18, rel=0.01)


def test_array_step_holds_every_code_from_time_zero(tmp_path):
    header, netlist = empty_corner(tmp_path)
    text, period, window, copies = array_step.deck("Array step", header, netlist, VDD)
    lines = [line for line in text.splitlines() if line.startswith("va")]
    print(f"array_step: {len(lines)} line sources in {len(copies)} copies")
    assert copies == ["a0", "a1"] and len(lines) == 2 * 127
    assert all("pwl" not in line.lower() for line in lines)
    assert sum(line.endswith(f" {VDD:g}") for line in lines if line.startswith("va1")) == 127
    assert not any(line.endswith(f" {VDD:g}") for line in lines if line.startswith("va0"))
    assert window[0] >= array_step.RUN_IN - 1e-12
