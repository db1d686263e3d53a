#!/usr/bin/env python3
# Main job: whole oscillator at the typical corner

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "signoff" / "main"
LOG = OUT / "spec" / "startup" / "tt" / "run.log"
OUTPUT = ROOT / "build" / "main.log"
POLL_SECONDS = 2.0


def stamp(started):
    minutes, seconds = divmod(int(time.monotonic() - started), 60)
    return f"[{minutes:2d}:{seconds:02d}]"


def new_progress(seen):
    """Return the progress lines of the deck's log that were not printed yet."""
    if not LOG.is_file():
        return []
    lines = [line for line in LOG.read_text(errors="replace").splitlines() if line.startswith("startup:")]
    return lines[seen:]


def main():
    started = time.monotonic()
    command = ["signoff", "sim", "signoff/whittlestep.toml", "startup", "--corner", "tt", "--out", str(OUT)]
    print(f"{stamp(started)} main: {' '.join(command)}", flush=True)
    print(f"{stamp(started)} main: waiting for signoff to netlist the cells and start ngspice", flush=True)

    # Follow the deck's log while signoff runs
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    with open(OUTPUT, "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        seen = 0
        while True:
            done = process.poll() is not None
            lines = new_progress(seen)
            for line in lines:
                print(f"{stamp(started)} {line}", flush=True)
            seen += len(lines)
            if done:
                break
            time.sleep(POLL_SECONDS)

    # Print the figures and rows that signoff judged
    print(f"{stamp(started)} main: signoff exited {process.returncode}", flush=True)
    print(OUTPUT.read_text(errors="replace"), end="", flush=True)
    if seen == 0:
        print("main: the deck's log held no progress line", file=sys.stderr)
        return 1
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
