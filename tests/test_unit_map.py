# Tank conversion of the unit map

import math

import pytest

from whittlestep.unit_map import (bias_pushing, bias_slope, coupling_factor, frequency_step, node_step_khz,
                                   tank_step)


def test_coupling_factor_of_ten_times_the_node():
    print("coupling MIM at 10 times the node gives k = 10/11")
    assert coupling_factor(10) == pytest.approx(10 / 11, rel=1e-12)


def test_budget_step_is_313_khz():
    # Check the 47.8 aF differential budget against its frequency
    print("47.8 aF at the tank of 443 fF and 5.8 GHz")
    assert frequency_step(47.8e-18) == pytest.approx(312.93e3, rel=1e-4)


def test_node_step_to_khz():
    # Work a 100 aF single-node step by hand: 100 aF * (10/11)^2 / 2 = 41.32 aF, then f dC / 2C
    print("100 aF on each pair node")
    expected = 5.8e9 * 100e-18 * (10 / 11) ** 2 / 2 / (2 * 443e-15) / 1e3
    assert expected == pytest.approx(270.5, abs=0.1)
    assert node_step_khz(100e-18) == pytest.approx(expected, rel=1e-9)


def test_factor_of_two_is_caught():
    print("the halving from single node to differential is applied once")
    assert tank_step(100e-18) == pytest.approx(41.32e-18, rel=1e-3)
    assert not math.isclose(tank_step(100e-18), 82.64e-18, rel_tol=0.1)
    assert not math.isclose(node_step_khz(100e-18), 541.0, rel_tol=0.1)


def test_sign_is_kept():
    print("a falling step stays negative")
    assert node_step_khz(-100e-18) == pytest.approx(-node_step_khz(100e-18))


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "garbled", None])
def test_garbled_step_fails(value):
    print(f"node step {value!r} is refused")
    with pytest.raises((ValueError, TypeError)):
        node_step_khz(value)


@pytest.mark.parametrize("ratio", [0, -10, float("nan"), "ten"])
def test_garbled_coupling_ratio_fails(ratio):
    print(f"coupling ratio {ratio!r} is refused")
    with pytest.raises((ValueError, TypeError)):
        tank_step(100e-18, ratio)


@pytest.mark.parametrize("keyword", [{"frequency": 0}, {"tank_capacitance": -443e-15}, {"tank_capacitance": "x"}])
def test_garbled_tank_fails(keyword):
    print(f"tank {keyword} is refused")
    with pytest.raises((ValueError, TypeError)):
        frequency_step(47.8e-18, **keyword)


def test_bias_slope_known_answer():
    print("118 aF at 0.900 V and 113 aF at 0.960 V fall by 8.33 aF per 100 mV")
    slope = bias_slope(118e-18, 113e-18, 0.900, 0.960)
    assert slope == pytest.approx(-8.333e-18, rel=1e-3)


def test_bias_slope_factor_of_two_is_caught():
    print("a slope over two map steps is not read over one")
    slope = bias_slope(118e-18, 113e-18, 0.900, 0.960)
    assert not math.isclose(slope, bias_slope(118e-18, 113e-18, 0.900, 0.930), rel_tol=0.1)
    assert not math.isclose(slope, -16.67e-18, rel_tol=0.1)


@pytest.mark.parametrize("arguments", [
    (118e-18, float("nan"), 0.9, 0.96),
    (118e-18, 113e-18, 0.96, 0.9),
    (118e-18, 113e-18, 0.93, 0.93),
    ("garbled", 113e-18, 0.9, 0.96),
])
def test_garbled_bias_slope_fails(arguments):
    print(f"bias slope from {arguments!r} is refused")
    with pytest.raises((ValueError, TypeError)):
        bias_slope(*arguments)


def test_bias_pushing_known_answer():
    # Work -25 aF per 100 mV by hand: 127 units, 7/9 of the supply, (10/11)^2 / 2, then f dC / 2C
    print("-25 aF per 100 mV on 127 units behind a 7/9 divider")
    node_per_volt = 127 * -25e-18 * 10 * 7 / 9
    expected = -5.8e9 * node_per_volt * (10 / 11) ** 2 / 2 / (2 * 443e-15)
    assert expected == pytest.approx(66.8e6, rel=1e-3)
    assert bias_pushing(-25e-18, 7 / 9) == pytest.approx(expected, rel=1e-9)


def test_bias_pushing_factor_of_two_is_caught():
    print("the divider ratio and the halving at the tank are applied once")
    assert not math.isclose(bias_pushing(-25e-18, 7 / 9), 133.6e6, rel_tol=0.1)
    assert not math.isclose(bias_pushing(-25e-18, 7 / 9), 85.9e6, rel_tol=0.1)
    assert bias_pushing(25e-18, 7 / 9) == pytest.approx(-bias_pushing(-25e-18, 7 / 9))


@pytest.mark.parametrize("arguments", [
    (float("inf"), 7 / 9),
    (-25e-18, 0),
    (-25e-18, 1.5),
    (-25e-18, "seven ninths"),
    (None, 7 / 9),
])
def test_garbled_bias_pushing_fails(arguments):
    print(f"bias pushing from {arguments!r} is refused")
    with pytest.raises((ValueError, TypeError)):
        bias_pushing(*arguments)


def test_garbled_unit_count_fails():
    print("a unit count of 12.5 is refused")
    with pytest.raises(ValueError):
        bias_pushing(-25e-18, 7 / 9, units=12.5)
