# Bench sources for the whole oscillator

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

EDGE = 50e-12
SOURCE_OHMS = 50


def _pwl(levels, vdd, edge=EDGE):
    """Return a PWL list from (time, bit) changes."""
    points = []
    level = levels[0][1]
    points.append(f"0 {level * vdd:g}")
    for time, bit in levels[1:]:
        if bit == level:
            continue
        points.append(f"{time:.6e} {level * vdd:g}")
        points.append(f"{time + edge:.6e} {bit * vdd:g}")
        level = bit
    return "pwl(" + " ".join(points) + ")"


def driven(name, node, levels, vdd, edge=EDGE):
    """Return a source and its 50 Ohm resistor driving node through the given bit changes."""
    return (f"v{name} {name}_source 0 {_pwl(levels, vdd, edge)}\n"
            f"r{name} {name}_source {node} {SOURCE_OHMS}\n")


def code_sources(codes, vdd, coarse_delay=0.0):
    """Return sources for coarse0..5 and fine0..6 from a list of (time, coarse, fine).

    The fine bits change at each time and reach the lines at the next
    reference clock edge through the decoder. The coarse bits change
    coarse_delay later, which lets both words land on the same edge.
    """
    coarse = [(time + coarse_delay if index else time, value) for index, (time, value, _) in enumerate(codes)]
    fine = [(time, value) for time, _, value in codes]
    return word_sources(coarse, fine, vdd)


def word_sources(coarse, fine, vdd):
    """Return sources for coarse0..5 and fine0..6 from separate lists of (time, word)."""
    text = ""
    for bit in range(6):
        text += driven(f"coarse{bit}", f"coarse{bit}", [(time, (word >> bit) & 1) for time, word in coarse], vdd)
    for bit in range(7):
        text += driven(f"fine{bit}", f"fine{bit}", [(time, (word >> bit) & 1) for time, word in fine], vdd)
    return text


def static_lines(fine, vdd):
    """Return sources that hold the thermometer lines of a fine code, each through the driver resistance."""
    text = ".include " + str(ROOT / "benches" / "include" / "line_drive.inc") + "\n"
    for index in range(127):
        text += f"vline{index} line{index} 0 {vdd if index < fine else 0:g}\nrline{index} line{index} th{index} {{rdrive}}\n"
    return text


def clock(period, first_edge, vdd):
    """Return the reference clock source, rising first at first_edge."""
    high = period / 2 - EDGE
    return (f"vref_clk ref_clk_source 0 pulse(0 {vdd:g} {first_edge:.4e} {EDGE:g} {EDGE:g} {high:.4e} {period:.4e})\n"
            f"rref_clk ref_clk_source ref_clk {SOURCE_OHMS}\n")


def clock_pulses(edges, vdd, high=0.5e-9):
    """Return a reference clock that rises only at the given edges and stays high for high.

    Every clock edge is a breakpoint that shifts the simulated tank phase by
    about 10 fs, so the benches clock the decoder only where it must load and
    keep every edge out of the measurement windows.
    """
    points = ["0 0"]
    for edge in sorted(edges):
        points.append(f"{edge:.6e} 0 {edge + EDGE:.6e} {vdd:g} {edge + high:.6e} {vdd:g} {edge + high + EDGE:.6e} 0")
    return (f"vref_clk ref_clk_source 0 pwl({' '.join(points)})\n"
            f"rref_clk ref_clk_source ref_clk {SOURCE_OHMS}\n")


def enable(time, vdd):
    """Return the enable source, rising at time (0 for enabled from the start)."""
    if time <= 0:
        return f"ven en_source 0 {vdd:g}\nren en_source en {SOURCE_OHMS}\n"
    return driven("en", "en", [(0.0, 0), (time, 1)], vdd)


def tank_noise(start):
    """Return the seeded tank noise current, about 5.5 pA/rtHz, from start onward.

    A new gaussian value every 10 ps with sigma = density / sqrt(2 * 10 ps)
    gives the density up to 50 GHz; a shorter interval only adds time steps.
    """
    return f"inoise tankp tankn dc 0 trrandom(2 10p {start:.4e} 1.23u 0)\n"


def tank_kick():
    """Return a 100 uA, 100 ps current pulse across the tank at the start of the run.

    It replaces the tank noise in benches that start with the bias settled,
    because the noise source puts a breakpoint every 10 ps.
    """
    return "ikick tankp tankn pwl(0 0 10p 100u 110p 100u 120p 0)\n"


def tank_inductance():
    """Return the tank inductance from the tank include, where it is set once."""
    text = (ROOT / "benches" / "include" / "tank.inc").read_text()
    match = re.search(r"^\.param\s+ltank\s*=\s*([\d.]+)n\s*$", text, re.M)
    if not match:
        raise ValueError("no '.param ltank=...n' line in benches/include/tank.inc")
    return float(match[1]) * 1e-9
