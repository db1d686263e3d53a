"""Decoder bench, planted column fault and d_cosim check."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = "benches/decoder_bench.sh"
FAULT = ROOT / "tests" / "faults" / "decoder_column_off_by_one.patch"


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def run(command, cwd, **environment):
    print("running", " ".join(command), "in", cwd, flush=True)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                            env=os.environ | environment, timeout=600)
    print(result.stdout)
    print(result.stderr)
    return result


def copy_tree(target):
    for folder in ("rtl", "benches"):
        shutil.copytree(ROOT / folder, target / folder)
    shutil.copy(ROOT / "Makefile", target / "Makefile")


def test_bench_passes(tmp_path):
    result = run(["bash", BENCH], ROOT, SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found.get("failures") == 0
    assert found.get("unknown_outputs") == 0


def test_column_fault_is_caught(tmp_path):
    copy_tree(tmp_path)
    patched = run(["patch", "-p1", "-i", str(FAULT)], tmp_path)
    assert patched.returncode == 0
    result = run(["bash", BENCH], tmp_path, SIGNOFF_DIR=str(tmp_path / "out"))
    assert result.returncode == 0
    assert figures(result.stdout).get("failures", 0) > 0


def test_cosim_check_deck(tmp_path):
    copy_tree(tmp_path)
    built = run(["make", "cosim"], tmp_path)
    assert built.returncode == 0

    # Run the deck from another folder, as signoff does
    deck_folder = tmp_path / "run"
    deck_folder.mkdir()
    result = run(["ngspice", "-b", str(tmp_path / "benches" / "decoder_cosim_check.sp")], deck_folder)
    assert result.returncode == 0
    assert "Cannot open" not in result.stdout + result.stderr
    found = figures(result.stdout)
    assert found.get("cosim_errors") == 0
    assert 20 < found.get("first_line_delay_ns", 0) < 30
