# Pair-node coupling of the extraction, on hand-made netlists

from pathlib import Path

import pytest

from whittlestep import pair_coupling

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "pair_coupling_small.spice"
MIM = 1000e-15


def small():
    capacitance, nets = pair_coupling.read(SMALL)
    return pair_coupling.coupling(capacitance, nets, units=3)


def test_totals_sum_every_capacitor_on_the_node():
    print("pair_coupling: totals of the three-unit case")
    result = small()
    assert result["pairp"]["total"] == pytest.approx(56.8e-15, rel=1e-9)
    assert result["pairn"]["total"] == pytest.approx(40.65e-15, rel=1e-9)


def test_unit_shares_in_either_terminal_order():
    result = small()
    assert result["pairp"]["thb"] == pytest.approx([0.5e-15, 0.4e-15, 0.3e-15], rel=1e-9)
    assert result["pairp"]["thd"] == pytest.approx([0.2e-15, 0.4e-15, 0.0], abs=1e-24)
    assert result["pairn"]["thb"] == pytest.approx([0.1e-15, 0.2e-15, 0.0], abs=1e-24)
    assert result["pairn"]["thd"] == pytest.approx([0.1e-15, 0.0, 0.25e-15], abs=1e-24)


def test_kick_sign_and_size():
    print("pair_coupling: kick of all codes with a 1 pF MIM")
    figure = pair_coupling.figures(small(), MIM, vdd=1.32)
    # thb outweighs thd on pairp, so th rising pulls it down
    assert figure["pairp"]["kick"] == pytest.approx(-1.32 * 0.6e-15 / (MIM + 56.8e-15), rel=1e-9)
    assert figure["pairn"]["kick"] == pytest.approx(1.32 * 0.05e-15 / (MIM + 40.65e-15), rel=1e-9)
    assert figure["pairp"]["net"] == pytest.approx([0.3e-15, 0.0, 0.3e-15], abs=1e-24)
    assert figure["pairp"]["spread"] == pytest.approx(0.3e-15, rel=1e-9)
    assert figure["pairn"]["spread"] == pytest.approx(0.45e-15, rel=1e-9)


def test_failures_name_every_missed_budget():
    missed = pair_coupling.failures(pair_coupling.figures(small(), MIM))
    assert any(line.startswith("pairp unit shares spread") for line in missed)
    assert any(line.startswith("pairn unit shares spread") for line in missed)
    assert any(line.startswith("pairp and pairn wiring differ") for line in missed)
    assert not any("kick" in line or "wiring 5" in line for line in missed)


def test_balanced_nodes_pass():
    units = 127
    result = {node: {"total": 79e-15, "thb": [0.3e-15] * units, "thd": [0.3e-15] * units}
              for node in pair_coupling.NODES}
    assert pair_coupling.failures(pair_coupling.figures(result, 2.16e-12)) == []


def test_wiring_over_budget_fails():
    units = 127
    result = {node: {"total": 81e-15, "thb": [0.3e-15] * units, "thd": [0.3e-15] * units}
              for node in pair_coupling.NODES}
    missed = pair_coupling.failures(pair_coupling.figures(result, 2.16e-12))
    assert len(missed) == 2 and all("wiring 81.00 fF" in line for line in missed)


def test_command_prints_and_fails_on_the_small_case(capsys):
    status = pair_coupling.main([str(SMALL), "--units", "3", "--mim-ff", "1000"])
    out = capsys.readouterr().out
    assert status == 1
    assert "pairp: wiring 56.80 fF" in out and "kick of all codes -0.75 mV" in out


def test_mim_of_the_array_netlist():
    assert pair_coupling.mim_capacitance() == pytest.approx(0.9 * 1.5e-3 * 40e-6 * 40e-6, rel=1e-9)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pair_coupling.read(tmp_path / "fine_core.spice")


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError, match="not a number"):
        pair_coupling.read(CASES / "pair_coupling_garbled.spice")


def test_missing_unit_nets_fail():
    capacitance, nets = pair_coupling.read(SMALL)
    with pytest.raises(ValueError, match="lacks 2 unit nets"):
        pair_coupling.coupling(capacitance, nets, units=4)


def test_unfinished_subcircuit_fails(tmp_path):
    path = tmp_path / "fine_core.spice"
    path.write_text("\n".join(SMALL.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ValueError, match="no complete subcircuit"):
        pair_coupling.read(path)
