# Results table tests

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results_table  # noqa: E402

ROWS = [{"name": "fine_dnl", "figure": "finedac.dnl_lsb", "max": 0.5, "about": "Fine DNL"},
        {"name": "buffer_swing", "figure": "buffer.buffer_vpp", "min": 0.4, "about": "Buffer swing"},
        {"name": "model_overlap", "figure": "model.overlap_min", "min": 1.5, "about": "Model overlap"}]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_table_places_each_corner_and_sample_range(tmp_path):
    values = results_table.read_values(write(tmp_path / "values.csv", (
        "row,where,value,unit,netlist\n"
        "fine_dnl,tt,0.21,LSB,schematic\nfine_dnl,slow_cold,0.35,LSB,schematic\nfine_dnl,fast_hot,0.07,LSB,schematic\n"
        "fine_dnl,tt sample 2,0.29,LSB,schematic\nfine_dnl,tt sample 1,0.19,LSB,schematic\n"
        "buffer_swing,slow_cold,1.2,V,schematic\n")))
    text = results_table.table(ROWS, values)
    print(text)
    lines = text.splitlines()
    assert lines[2] == "| Fine DNL (`fine_dnl`) | at most 0.5 | 0.19 to 0.29 LSB | 0.35 LSB | 0.07 LSB | extracted array |"
    assert lines[3] == "| Buffer swing (`buffer_swing`) | at least 0.4 |  | 1.2 V |  | schematic |"
    assert lines[4] == "| Model overlap (`model_overlap`) | at least 1.5 | not measured |  |  |  |"


@pytest.mark.parametrize("text", ["row,where,unit\nfine_dnl,tt,LSB\n", "row,where,value,unit\nfine_dnl,tt,x,LSB\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(ValueError):
        results_table.read_values(write(tmp_path / "values.csv", text))


def test_missing_values_fail(tmp_path):
    result = subprocess.run([sys.executable, str(Path(results_table.__file__)), "--build", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "missing" in result.stderr
