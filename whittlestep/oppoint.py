# Operating-point log check for the oppoint deck

import math
import os
import re
import sys
from pathlib import Path

CODES = (63, 0)
FIGURES = ("startup_margin", "tail_headroom_v", "tank_rp_ohm", "coupling")

# ngspice takes a transient as the operating point when gmin and source
# stepping fail, and says so only in a note, so every such line fails here.
FALLBACK = re.compile(r"transient op|simulation\(s\) aborted|no convergence|timestep too small|singular matrix", re.I)
STEPPING = re.compile(r"^Note: Starting (dynamic gmin|true gmin|source) stepping", re.I | re.M)


def check(text):
    """Return the figures of one oppoint log, refusing a point that fell back or is missing."""
    fallback = [line.strip() for line in text.splitlines() if FALLBACK.search(line)]
    if fallback:
        raise ValueError(f"operating point not a DC solution: {fallback[0]}")
    figures = {}
    for code in CODES:
        for name in FIGURES:
            key = f"{name}_c{code}"
            found = re.findall(rf"^{key} = (\S+)\s*$", text, re.M)
            if len(found) != 1:
                raise ValueError(f"{key} printed {len(found)} times, expected once")
            try:
                value = float(found[0])
            except ValueError:
                raise ValueError(f"{key} = {found[0]} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{key} = {found[0]} is not finite")
            figures[key] = value
    return figures, len(STEPPING.findall(text))


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    print(f"oppoint: checking {log}", file=sys.stderr)
    if not log.is_file():
        print(f"oppoint: {log} is missing", file=sys.stderr)
        return 1
    try:
        figures, stepping = check(log.read_text())
    except ValueError as error:
        print(f"oppoint: {error}", file=sys.stderr)
        return 1
    print(f"oppoint: {len(figures)} figures from DC solutions, {stepping} found by stepping", file=sys.stderr)
    print(f"op_stepping = {stepping}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
