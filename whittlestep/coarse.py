# Coarse range bench: the two ends of the coarse range

import sys
from concurrent.futures import ThreadPoolExecutor

from whittlestep import measure, ngspice, oscillator

STEP = 3e-12

# Each end is its own kicked oscillator with its codes held from time zero,
# read in one window after the fine word's load at 8.5 ns. A step of every
# coarse bit inside one run left the frequency moving by 1 MHz across 3 ns,
# 6.5 ns after the step at slow_cold, so the ends are not stepped into.
WINDOW = (14e-9, 17e-9)
ENDS = {"top": (0, 0), "bottom": (63, 127)}


def window(record, start, stop, fine, vdd):
    """Return frequency and divider swing of one settled window at the given fine code."""
    time = record["time"]
    measure.check_lines(time, {index: record[f"th{index}"] for index in oscillator.LINES}, fine, vdd, start, stop)
    frequency, _ = measure.settled_window(time, record["vtank"], start, stop, "tank")
    swing = measure.settled_swing(time, record["vout"], start, stop)
    return frequency, swing


def figures(records, vdd):
    """Return the frequency and divider swing at both ends of the coarse range from their records."""
    results = {}
    for name, (_, fine) in ENDS.items():
        if name not in records:
            raise ValueError(f"no record of the {name} end")
        results[name] = window(records[name], *WINDOW, fine, vdd)
    if not results["top"][0] > results["bottom"][0]:
        raise ValueError(f"coarse 0 fine 0 reads {results['top'][0] / 1e9:.4f} GHz, not above "
                         f"coarse 63 fine 127 at {results['bottom'][0] / 1e9:.4f} GHz")
    return {
        "fmax_ghz": results["top"][0] * 1e-9,
        "fmin_ghz": results["bottom"][0] * 1e-9,
        "swing_top_vpp": results["top"][1],
        "swing_bottom_vpp": results["bottom"][1],
    }


def run_end(name, header, netlist, folder, vdd):
    """Run one end's oscillator and return its record."""
    coarse, fine = ENDS[name]
    deck = oscillator.deck(f"Coarse range {name}", header, netlist, vdd, [(0.0, coarse)], [(0.0, fine)], WINDOW[1],
                           STEP)
    ngspice.run(deck, folder / name, "tank")
    return oscillator.read(folder / name)


def main():
    header, netlist, folder, vdd = ngspice.environment()

    # Run both ends side by side
    with ThreadPoolExecutor(max_workers=len(ENDS)) as pool:
        futures = {name: pool.submit(run_end, name, header, netlist, folder, vdd) for name in ENDS}
        records = {name: future.result() for name, future in futures.items()}
    results = figures(records, vdd)
    print(f"fmax_ghz = {results['fmax_ghz']:.6g}")
    print(f"fmin_ghz = {results['fmin_ghz']:.6g}")

    # Judge the divider swing at both extremes
    print(f"swing_vpp = {results['swing_top_vpp']:.6g}")
    print(f"swing_vpp = {results['swing_bottom_vpp']:.6g}")


if __name__ == "__main__":
    ngspice.command("coarse", main)
