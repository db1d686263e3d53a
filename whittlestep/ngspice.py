# ngspice runs for command benches

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    pass


def environment():
    """Return the corner files and run folder that signoff hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return header, netlist, folder, vdd


def deck_head(title, header, netlist):
    """Return the first lines of a deck: title, corner and cells."""
    return f"{title}\n.include {header}\n.include {netlist}\n"


def _spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=12"]
    lines += [f"osdi {kit / name}" for name in KIT_OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name):
    """Write deck as NAME.sp in folder, run ngspice on one thread and return its log.

    A non-zero exit, an error line or a measurement that failed raises
    SimulationError, so a broken run never gives a figure.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"ngspice: {path}", file=sys.stderr, flush=True)
    environment_variables = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    started = time.monotonic()
    process = subprocess.Popen(
        ["ngspice", "-b", path.name], cwd=folder, env=environment_variables,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    log = process.stdout.read()
    process.stdout.close()

    # Reap the process here to get the CPU time of this ngspice alone
    _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    process.returncode = returncode
    cpu = usage.ru_utime + usage.ru_stime
    print(f"ngspice: {path.name} took {time.monotonic() - started:.0f} s wall, {cpu:.0f} s CPU",
          file=sys.stderr, flush=True)
    (folder / f"{name}.log").write_text(log)
    if returncode != 0:
        raise SimulationError(f"ngspice exited {returncode} on {path}; see {name}.log")
    bad = [line for line in log.splitlines() if re.search(r"\berror\b|failed!|timestep too small|singular matrix", line, re.I)]
    if bad:
        raise SimulationError(f"{path}: {bad[0].strip()}")
    return log


def command(name, main):
    """Run a command bench's main, and exit 1 with one line on a failed simulation or figure."""
    try:
        main()
    except (ValueError, SimulationError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
