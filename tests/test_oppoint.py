# Operating-point log check on logs with known faults

from pathlib import Path

import pytest

from whittlestep import oppoint

CASES = Path(__file__).parent / "cases"
CLEAN = (CASES / "oppoint_run.log").read_text()


def test_clean_log_gives_every_figure():
    print("oppoint: clean log of two DC points at tt")
    figures, stepping = oppoint.check(CLEAN)
    print(figures)
    assert len(figures) == 8
    assert figures["startup_margin_c63"] == pytest.approx(2.3505)
    assert figures["startup_margin_c0"] == pytest.approx(2.82349)
    assert figures["tail_headroom_v_c0"] == pytest.approx(0.174107)
    assert stepping == 0


def test_stepping_is_counted_and_kept():
    text = CLEAN.replace("No. of Data Rows : 1\n", "Note: Starting dynamic gmin stepping\nNo. of Data Rows : 1\n", 1)
    figures, stepping = oppoint.check(text)
    assert stepping == 1
    assert figures["coupling_c63"] == pytest.approx(0.93194)


@pytest.mark.parametrize("note", [
    "Note: Transient op started\nNote: Transient op finished successfully\n",
    "Error: no convergence in op\nop simulation(s) aborted\n",
    "Warning: singular matrix:  check node xdco.xcore.tail\n",
])
def test_a_point_that_fell_back_fails(note):
    print(f"oppoint: log with {note.splitlines()[0]!r} in the second pass")
    marker = "tail_headroom_v_c0 = "
    text = CLEAN.replace(marker, note + marker)
    with pytest.raises(ValueError, match="not a DC solution"):
        oppoint.check(text)


def test_a_missing_or_repeated_figure_fails():
    with pytest.raises(ValueError, match="startup_margin_c0 printed 0 times"):
        oppoint.check(CLEAN.replace("startup_margin_c0 = 2.82349\n", ""))
    with pytest.raises(ValueError, match="printed 2 times"):
        oppoint.check(CLEAN + "tank_rp_ohm_c63 = 356.895\n")


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        oppoint.check(CLEAN.replace("coupling_c0 = 0.931949", "coupling_c0 = 0.93l949"))
    with pytest.raises(ValueError, match="not finite"):
        oppoint.check(CLEAN.replace("tail_headroom_v_c63 = 0.174107", "tail_headroom_v_c63 = nan"))


def test_missing_log_fails(tmp_path):
    assert oppoint.main(["oppoint", str(tmp_path)]) == 1
