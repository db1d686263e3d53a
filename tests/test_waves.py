# Simulator output reader tests

from pathlib import Path

import numpy as np
import pytest

from whittlestep import waves

CASES = Path(__file__).parent / "cases"
NAMES = ["v(in)", "v(out)"]


# wrdata


@pytest.mark.parametrize(
    "case", ["wrdata_pairs", "wrdata_single", "wrdata_pairs_names", "wrdata_single_names"]
)
def test_wrdata_layouts_agree(case):
    data = waves.read_wrdata(CASES / f"{case}.txt", NAMES)
    print(f"{case}: {data['time'].size} rows to {data['time'][-1]:.3e} s")
    assert sorted(data) == sorted(["time"] + NAMES)
    assert data["time"].size == 62
    assert data["time"][1] == pytest.approx(4e-13, rel=1e-9, abs=0)
    assert data["v(in)"][1] == pytest.approx(4e-4, rel=1e-9, abs=0)
    assert data["v(out)"][2] == pytest.approx(4.79744128e-07, rel=1e-9, abs=0)
    assert data["v(out)"][-1] == pytest.approx(9.685679e-01, rel=1e-6, abs=0)


@pytest.mark.parametrize(
    "case, names",
    [
        ("wrdata_missing", NAMES),
        ("wrdata_garbled", NAMES),
        ("wrdata_ragged", NAMES),
        ("wrdata_one_row", NAMES),
        ("wrdata_backwards", NAMES),
        ("wrdata_pairs", ["v(in)"]),
        ("wrdata_pairs", ["v(in)", "v(out)", "v(x)"]),
        ("wrdata_pairs_names", ["v(out)", "v(in)"]),
        ("wrdata_pairs", []),
        ("wrdata_pairs", ["v(in)", "v(in)"]),
    ],
)
def test_wrdata_rejects_bad_input(case, names):
    print(f"{case} with {names}")
    with pytest.raises(ValueError):
        waves.read_wrdata(CASES / f"{case}.txt", names)


def test_wrdata_rejects_empty_and_nan(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(empty, ["v(out)"])

    nan = tmp_path / "nan.txt"
    nan.write_text("0 1\n1e-12 nan\n2e-12 1\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(nan, ["v(out)"])


def test_wrdata_rejects_split_scales(tmp_path):
    path = tmp_path / "scales.txt"
    path.write_text("0 1 0 2\n1e-12 1 2e-12 2\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(path, ["a", "b"])


# printed values


def test_prints_from_ngspice_log():
    text = (CASES / "meas.log").read_text()
    values = waves.read_prints(text, required=["vmax", "tcross", "v(out)[2]", "x"])
    print(values)
    assert values["vmax"] == pytest.approx(9.685679e-01, rel=1e-9, abs=0)
    assert values["tcross"] == pytest.approx(1.235486e-09, rel=1e-9, abs=0)
    assert values["v(out)[2]"] == pytest.approx(4.797441e-07, rel=1e-9, abs=0)
    assert values["x"] == 3.0
    assert "note" not in values


@pytest.mark.parametrize(
    "text, required",
    [
        ("vmax = 1.0\n", ["tcross"]),
        ("note = nope\n", ["note"]),
        ("vmax = 1.2n\n", ["vmax"]),
        ("vmax = nan\n", ["vmax"]),
        ("vmax = 1e999\n", ["vmax"]),
        ("vmax =\n", ["vmax"]),
        ("vmax = 1.0\nvmax = 2.0\n", ["vmax"]),
        ("", ["vmax"]),
    ],
)
def test_prints_reject_bad_values(text, required):
    with pytest.raises(ValueError):
        waves.read_prints(text, required=required)


def test_prints_without_required_names():
    values = waves.read_prints("a = 1\nb = -2.5E+3 at= 4\nc = text\n")
    assert values == {"a": 1.0, "b": -2500.0}
    with pytest.raises(ValueError):
        waves.read_prints(None)
    with pytest.raises(ValueError):
        waves.read_prints("a = 1\n", required="a")


def test_wrdata_keeps_the_last_of_repeated_times():
    data = waves.read_wrdata(CASES / "wrdata_repeated.txt", NAMES)
    print("repeated: rows", data["time"].size)
    assert data["time"].size == 62
    assert np.all(np.diff(data["time"]) > 0)
    assert data["v(in)"][2] == pytest.approx(9e-4, rel=1e-9, abs=0)
    assert data["v(out)"][2] == pytest.approx(5e-7, rel=1e-9, abs=0)
