#!/usr/bin/env python3
"""Crossing corners

Runs the shortest bench of each block once at the crossings of the
specification's ranges, outside CI, and prints its figures.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CELLS = ("fine_unit", "coarse_cell", "core", "bias", "buffer")
BENCHES = ("buffer", "coarse_cell", "oppoint")
PROCESSES = int(os.environ.get("CROSSINGS_PROCESSES", "3"))

# name: MOS corner, supply, temperature, passives
CROSSINGS = {
    "ss_cold_typ": ("ss", 1.08, -20, "typ"),
    "ff_hot_low": ("ff", 1.08, 85, "typ"),
    "ss_cold_bcs": ("ss", 1.08, -20, "bcs"),
    "ff_hot_wcs": ("ff", 1.32, 85, "wcs"),
}


def header(process, vdd, temp, passives):
    models = PDK / "models"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".lib {models}/cornerHBT.lib hbt_{passives}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def deck(bench, crossing):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.include\s+\.\./(\S+)", lambda m: f".include {ROOT / m.group(1)}", body, flags=re.M)
    cells = "".join((ROOT / "build" / "netlists" / f"{cell}.spice").read_text() for cell in CELLS)
    return f"{title} at {crossing}\n" + header(*CROSSINGS[crossing]) + cells + body


def run(bench, crossing):
    folder = ROOT / "build" / "crossings" / bench / crossing
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((PDK / "osdi").glob("*.osdi"))
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "run.sp").write_text(deck(bench, crossing))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or not figures:
        return bench, crossing, None
    return bench, crossing, figures


def main():
    benches = sys.argv[1:] or BENCHES
    jobs = [(bench, crossing) for bench in benches for crossing in CROSSINGS]
    failed = 0
    with ThreadPoolExecutor(PROCESSES) as pool:
        for bench, crossing, figures in pool.map(lambda job: run(*job), jobs):
            if figures is None:
                failed += 1
                print(f"{bench} {crossing}: no figures, see build/crossings/{bench}/{crossing}/run.log", flush=True)
                continue
            shown = ", ".join(f"{name} {value}" for name, value in figures)
            print(f"{bench} {crossing}: {shown}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
