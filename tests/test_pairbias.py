# Pair-node common-mode loop of the fine array, at the typical corner

import math
import os
from pathlib import Path

import pytest

from whittlestep import ngspice, waves

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
TYPICAL = [("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
           ("cornerCAP.lib", "cap_typ"), ("cornerDIO.lib", "dio_tt")]


def test_pair_loop_settles_without_ringing(tmp_path):
    netlist = ROOT / "build" / "netlists" / "fine_core.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make netlists")
    header = tmp_path / "header.spice"
    header.write_text("".join(f".lib {MODELS / name} {section}\n" for name, section in TYPICAL)
                      + ".temp 27\n.param vdd=1.2\n")

    # Run the deck with its array include made absolute
    deck = (ROOT / "benches" / "pairbias.sp").read_text()
    title, body = deck.split("\n", 1)
    body = body.replace(".include ../spice/", f".include {ROOT / 'spice'}/")
    print("pairbias: tt, 10 mV common-mode step")
    log = ngspice.run(ngspice.deck_head(title, header, netlist) + body, tmp_path, "pairbias")
    names = ("loop_tau_ns", "loop_overshoot", "loop_offset_mv", "pair_ratio")
    figures = waves.read_prints(log, required=names)
    print("pairbias: " + ", ".join(f"{name} {figures[name]:.4g}" for name in names))
    assert all(math.isfinite(figures[name]) for name in names)

    # Check the loop against the kick budget and the 5/9 bias
    assert 0 < figures["loop_tau_ns"] <= 3
    assert figures["loop_overshoot"] < 0.3
    assert abs(figures["loop_offset_mv"]) <= 3
    assert figures["pair_ratio"] == pytest.approx(5 / 9, abs=0.01)
