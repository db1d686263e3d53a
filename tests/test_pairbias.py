# Pair-node bias recovery of the fine array, at the typical corner

import math
import os
from pathlib import Path

import pytest

from whittlestep import ngspice, waves

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
TYPICAL = [("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
           ("cornerCAP.lib", "cap_typ"), ("cornerDIO.lib", "dio_tt")]


def test_pair_nodes_recover_within_10_ns(tmp_path):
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
    print("pairbias: tt, 0.4 V common-mode step")
    log = ngspice.run(ngspice.deck_head(title, header, netlist) + body, tmp_path, "pairbias")
    tau = waves.read_prints(log, required=("bias_tau_ns",))["bias_tau_ns"]
    print(f"pairbias: time constant {tau:.2f} ns")
    assert math.isfinite(tau) and 0 < tau <= 10
