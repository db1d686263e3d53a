# Coarse bank settling figures

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from whittlestep import bank

CASES = Path(__file__).parent / "cases"
PEAK = 0.8
REFERENCE = {"rise": 131.6e-15, "fall": 129.4e-15}
ZERO = 62.0e-15
LSB = 2.2e-15


def record(errors, conductance=None):
    """Return a bank record of ideal capacitors; errors maps a switched copy to its error over time."""
    conductance = conductance or {}
    stop = bank.EDGE + bank.REFERENCE_PERIOD + bank.WINDOW_PERIODS * bank.PERIOD + bank.STEP
    time = np.arange(round(stop / bank.STEP) + 1) * bank.STEP
    omega = 2 * math.pi / bank.PERIOD
    voltage = PEAK * np.sin(omega * time)
    slope = PEAK * omega * np.cos(omega * time)
    values = {"rise_ref": np.full_like(time, REFERENCE["rise"]), "fall_ref": np.full_like(time, REFERENCE["fall"]),
              "zero": np.full_like(time, ZERO), "full": np.full_like(time, ZERO + 63 * LSB)}
    for direction in ("rise", "fall"):
        values[direction] = REFERENCE[direction] + errors.get(direction, lambda t: 0 * t)(time)
    result = {"time": time, "vd": voltage}
    for name, capacitance in values.items():
        result[f"i_{name}"] = capacitance * slope + conductance.get(name, 0.0) * voltage
    return result


def log_for(data, rejected=0):
    return f"Accepted timepoints = {data['time'].size}\nRejected timepoints = {rejected}\n"


def after_edge(value, until=math.inf):
    return lambda time: np.where((time > bank.EDGE) & (time < bank.EDGE + until), value, 0.0)


def test_settled_bank_reads_its_errors_with_sign():
    print("bank: constant errors of +5 and -2 aF after the edge")
    data = record({"rise": after_edge(5e-18), "fall": after_edge(-2e-18)})
    results = bank.figures(data, log_for(data))
    assert results["rise_error_af"] == pytest.approx(5.0, abs=0.05)
    assert results["fall_error_af"] == pytest.approx(-2.0, abs=0.05)


def test_settling_time_is_the_end_of_the_last_period_out_of_bound():
    print("bank: a 10 fF error that ends 4 ns after the edge")
    data = record({"rise": after_edge(10e-15, 4e-9)})
    results = bank.figures(data, log_for(data))
    assert results["rise_settle_ns"] == pytest.approx(24 * bank.PERIOD * 1e9, abs=1e-3)
    assert results["fall_settle_ns"] == 0.0
    assert abs(results["rise_error_af"]) < 0.01


def test_lsb_off_state_ratio_and_loss():
    print("bank: ideal bank of 62 fF and 2.2 fF per code, 5 and 2 kOhm of loss")
    data = record({}, {"zero": 1 / 5e3, "full": 1 / 2e3})
    results = bank.figures(data, log_for(data))
    assert results["lsb_ff"] == pytest.approx(2.2, rel=1e-3)
    assert results["off_ff"] == pytest.approx(62.0, rel=1e-3)
    assert results["on_off_ratio"] == pytest.approx((62.0 + 63 * 2.2) / 62.0, rel=1e-3)
    assert results["zero_kohm"] == pytest.approx(5.0, rel=1e-3)
    assert results["full_kohm"] == pytest.approx(2.0, rel=1e-3)
    assert results["msb_dnl_lsb"] == pytest.approx((131.6 - 129.4) / 2.2 - 1, abs=1e-3)


def test_bank_that_loses_capacitance_with_code_fails():
    print("bank: code 63 below code 0")
    data = record({})
    data["i_zero"], data["i_full"] = data["i_full"], data["i_zero"]
    with pytest.raises(ValueError, match="add capacitance"):
        bank.figures(data, log_for(data))


def test_rejected_points_fail():
    print("bank: a run whose grid was cut")
    data = record({})
    with pytest.raises(ValueError, match="rejected"):
        bank.figures(data, log_for(data, rejected=3))


def test_short_record_fails():
    print("bank: a record that ends before the read window")
    data = record({})
    keep = data["time"] < bank.EDGE + 5e-9
    data = {name: value[keep] for name, value in data.items()}
    with pytest.raises(ValueError, match="ends"):
        bank.figures(data, log_for(data))


def test_missing_and_garbled_files_fail(tmp_path):
    print("bank: missing log, missing record, garbled record")
    with pytest.raises(ValueError, match="missing"):
        bank.main(["bank", str(tmp_path)])
    (tmp_path / "run.log").write_text("Accepted timepoints = 3\nRejected timepoints = 0\n")
    with pytest.raises(ValueError, match="not found"):
        bank.main(["bank", str(tmp_path)])
    shutil.copy(CASES / "bank_garbled.txt", tmp_path / "bank.txt")
    with pytest.raises(ValueError):
        bank.main(["bank", str(tmp_path)])
