# Fine unit capacitance map

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from whittlestep.measure import large_signal_capacitance
from whittlestep.waves import read_wrdata

FREQUENCY = 5.8e9
TANK_CAPACITANCE = 443e-15
COUPLING_RATIO = 10.0
STEP_BUDGET_KHZ = (215.0, 450.0)
SWINGS = (0.3, 0.4, 0.5)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlists" / "fine_unit.spice"
RUN_DIR = ROOT / "runs" / "unitmap"
IMAGE = ROOT / "doc" / "img" / "unit_map.png"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = "ihp-sg13g2"
MODELS = PDK_ROOT / PDK / "libs.tech" / "ngspice" / "models"
SPICEINIT = PDK_ROOT / PDK / "libs.tech" / "ngspice" / ".spiceinit"

# Keep one fixed time step of a whole fraction of the period, so that every
# window starts on a sample.
PERIOD = 1.0 / FREQUENCY
STEPS_PER_PERIOD = 345
TIME_STEP = PERIOD / STEPS_PER_PERIOD

# Measure each code state over whole periods. th switches between the windows
# with a 50 ps edge, and the drivers settle within two periods after it.
LOW_WINDOW = (4, 16)
SWITCH_AT = 16.5
HIGH_WINDOW = (20, 32)

CHOSEN_SIZE = (0.3, 0.13)
PLAIN_SIZE = (0.15, 0.13)
VARICAP_SIZE = (3.74, 0.3)

# Leave the kit varactor out at fast_hot, where its well diode stops the first
# time point with "timestep too small" and takes the unit's reading with it.
VARICAP_CORNERS = ("tt", "slow_cold")
UNITS = 127
SIZES = ((0.15, 0.13), (0.3, 0.13), (0.15, 0.26))
MISMATCH_SEEDS = tuple(range(1, 25))
BIAS_FRACTIONS = tuple(round(0.65 + 0.025 * index, 3) for index in range(19))


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    supply: float
    temperature: float


CORNERS = (
    Corner("tt", "mos_tt", "res_typ", "cap_typ", 1.2, 27.0),
    Corner("slow_cold", "mos_ss", "res_wcs", "cap_wcs", 1.08, -20.0),
    Corner("fast_hot", "mos_ff", "res_bcs", "cap_bcs", 1.32, 85.0),
)
CORNER = {corner.name: corner for corner in CORNERS}


@dataclass(frozen=True)
class Point:
    corner: str
    bias: float
    swing: float
    size: tuple = CHOSEN_SIZE
    seed: int = 0
    repeat: int = 0

    @property
    def name(self):
        width, length = self.size
        name = f"{self.corner}_b{self.bias:.3f}_s{self.swing:.2f}_w{width:g}_l{length:g}"
        if self.seed:
            name += f"_seed{self.seed}"
        if self.repeat:
            name += f"_again{self.repeat}"
        return name


@dataclass
class Result:
    point: Point
    unit_low: float
    unit_high: float
    unit_low_n: float
    unit_high_n: float
    plain_low: float
    plain_high: float
    cpu_seconds: float
    varicap_low: float = math.nan
    varicap_high: float = math.nan

    @property
    def unit_step(self):
        return self.unit_high - self.unit_low

    @property
    def plain_step(self):
        return self.plain_high - self.plain_low

    @property
    def varicap_step(self):
        return self.varicap_high - self.varicap_low


def coupling_factor(coupling_ratio=COUPLING_RATIO):
    """Return k = Cc / (Cc + Cnode) for a coupling MIM of coupling_ratio times the node capacitance."""
    ratio = float(coupling_ratio)
    if not math.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"coupling ratio must be positive, got {coupling_ratio!r}")
    return ratio / (ratio + 1.0)


def tank_step(node_step, coupling_ratio=COUPLING_RATIO):
    """Return the differential tank step for a step of node_step on each pair node."""
    step = float(node_step)
    if not math.isfinite(step):
        raise ValueError(f"node step is not finite: {node_step!r}")
    return step * coupling_factor(coupling_ratio) ** 2 / 2.0


def frequency_step(differential_step, frequency=FREQUENCY, tank_capacitance=TANK_CAPACITANCE):
    """Return the frequency step in Hz for a differential tank capacitance step in F."""
    step = float(differential_step)
    frequency = float(frequency)
    tank_capacitance = float(tank_capacitance)
    if not math.isfinite(step):
        raise ValueError(f"capacitance step is not finite: {differential_step!r}")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive, got {frequency!r}")
    if not (math.isfinite(tank_capacitance) and tank_capacitance > 0):
        raise ValueError(f"tank capacitance must be positive, got {tank_capacitance!r}")
    return frequency * step / (2.0 * tank_capacitance)


def node_step_khz(node_step, coupling_ratio=COUPLING_RATIO):
    """Return the frequency step in kHz for a single-node unit step in F."""
    return frequency_step(tank_step(node_step, coupling_ratio)) / 1e3


def bias_slope(below, above, bias_below, bias_above):
    """Return the slope in F per 100 mV of a capacitance read at two pair-node biases."""
    values = [float(value) for value in (below, above, bias_below, bias_above)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"capacitance or bias is not finite: {below!r}, {above!r}, {bias_below!r}, {bias_above!r}")
    below, above, bias_below, bias_above = values
    if bias_above <= bias_below:
        raise ValueError(f"the biases must rise, got {bias_below!r} then {bias_above!r}")
    return (above - below) / (bias_above - bias_below) * 0.1


def bias_pushing(node_slope, divider_ratio, units=UNITS, coupling_ratio=COUPLING_RATIO):
    """Return the supply pushing in Hz/V that the pair-node bias alone gives.

    node_slope is the capacitance of one unit on one pair node in F per 100 mV of
    bias, and the divider moves the bias by divider_ratio times the supply.
    """
    slope = float(node_slope)
    ratio = float(divider_ratio)
    if not math.isfinite(slope):
        raise ValueError(f"slope is not finite: {node_slope!r}")
    if not (math.isfinite(ratio) and 0 < ratio <= 1):
        raise ValueError(f"divider ratio must lie in (0, 1], got {divider_ratio!r}")
    if int(units) != units or units < 1:
        raise ValueError(f"unit count must be a positive whole number, got {units!r}")
    per_volt = units * slope * 10.0 * ratio
    return -frequency_step(tank_step(per_volt, coupling_ratio))


def unit_subcircuit(size):
    """Return the fine_unit subcircuit from the schematic netlist with the pair devices resized."""
    if not NETLIST.is_file():
        raise FileNotFoundError(f"{NETLIST} is missing, run 'make netlists' first")
    text = NETLIST.read_text()
    if not re.search(r"^\.subckt fine_unit pairp pairn th vdd vss\s*$", text, re.M):
        raise ValueError(f"{NETLIST} does not hold .subckt fine_unit pairp pairn th vdd vss")
    if not re.search(r"^\.ends\b", text, re.M):
        raise ValueError(f"{NETLIST} has no .ends")
    width, length = size
    lines = []
    resized = 0
    for line in text.splitlines():
        if re.match(r"^XMA[PN] |^XMB[PN] ", line):
            line = re.sub(r"\bw=\S+", f"w={width:g}u", line)
            line = re.sub(r"\bl=\S+", f"l={length:g}u", line)
            resized += 1
        lines.append(line)
    if resized != 4:
        raise ValueError(f"{NETLIST}: found {resized} pair devices, expected 4")
    return "\n".join(lines)


def schematic_size():
    """Return the drawn W and L of the pair devices in um."""
    sizes = set()
    for line in NETLIST.read_text().splitlines():
        if re.match(r"^XMA[PN] |^XMB[PN] ", line):
            width = re.search(r"\bw=([\d.]+)u", line)
            length = re.search(r"\bl=([\d.]+)u", line)
            if not (width and length):
                raise ValueError(f"{NETLIST}: no size in {line!r}")
            sizes.add((float(width.group(1)), float(length.group(1))))
    if len(sizes) != 1:
        raise ValueError(f"{NETLIST}: pair devices are not all one size: {sorted(sizes)}")
    return sizes.pop()


def write_deck(point, directory):
    """Write the testbench deck for one point and return its path."""
    corner = CORNER[point.corner]
    width, length = PLAIN_SIZE
    varicap_width, varicap_length = VARICAP_SIZE
    mos_section = corner.mos + ("_mismatch" if point.seed else "")
    switch = SWITCH_AT * PERIOD
    stop = (HIGH_WINDOW[1] + 0.5) * PERIOD
    supply = corner.supply
    seed_option = f".option seed={point.seed}\n" if point.seed else ""
    varicap = point.corner in VARICAP_CORNERS
    varicap_lines = f"""
* smallest kit varactor, its two gates on the pair-node drive and its well on the control line
vvarp varp 0 sin({point.bias:g} {point.swing:g} {FREQUENCY:g} 0 0 0)
vvarn varn 0 sin({point.bias:g} {point.swing:g} {FREQUENCY:g} 0 0 180)
xvaricap varp control varn vss sg13_hv_svaricap w={varicap_width:g}u l={varicap_length:g}u Nx=1
""" if varicap else ""
    vectors = "v(pairp) i(vpairp) v(pairn) i(vpairn) v(plainp) i(vplainp)" + (" v(varp) i(vvarp)" if varicap else "")
    deck = f"""* fine_unit large-signal capacitance at {point.corner}, bias {point.bias:.3f} V, swing {point.swing:.2f} V
.lib {MODELS}/cornerMOSlv.lib {mos_section}
.lib {MODELS}/cornerMOShv.lib {mos_section}
.lib {MODELS}/cornerRES.lib {corner.res}
.lib {MODELS}/cornerCAP.lib {corner.cap}
{seed_option}
{unit_subcircuit(point.size)}

* minimum plain varactor, its control line following thb
.subckt plain_varactor node control
XM1 control node control control sg13_lv_pmos w={width:g}u l={length:g}u ng=1
.ends plain_varactor

.temp {corner.temperature:g}
.option reltol=1e-6 chgtol=1e-18

vvdd vdd 0 {supply:g}
vvss vss 0 0
vth th 0 pwl(0 0 {switch:.6e} 0 {switch + 50e-12:.6e} {supply:g})
vcontrol control 0 pwl(0 {supply:g} {switch:.6e} {supply:g} {switch + 50e-12:.6e} 0)

* pair nodes driven in opposite phase
vpairp pairp 0 sin({point.bias:g} {point.swing:g} {FREQUENCY:g} 0 0 0)
vpairn pairn 0 sin({point.bias:g} {point.swing:g} {FREQUENCY:g} 0 0 180)
xunit pairp pairn th vdd vss fine_unit

vplainp plainp 0 sin({point.bias:g} {point.swing:g} {FREQUENCY:g} 0 0 0)
xplain plainp control plain_varactor
{varicap_lines}
.tran {TIME_STEP:.6e} {stop:.6e} 0 {TIME_STEP:.6e}

.control
set num_threads=1
save {vectors}
run
set wr_vecnames
set numdgt=12
wrdata {point.name}.txt {vectors}
quit
.endc
.end
"""
    path = directory / f"{point.name}.cir"
    path.write_text(deck)
    return path


def simulate(point, directory):
    """Run one deck in ngspice and return its capacitances."""
    deck = write_deck(point, directory)
    log = deck.with_suffix(".log")
    data = deck.with_suffix(".txt")
    data.unlink(missing_ok=True)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK=PDK, OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=directory, stdout=output,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0 or not data.is_file():
        raise RuntimeError(f"ngspice failed on {deck} (exit {process.returncode}), see {log}")
    if "timestep too small" in log.read_text(errors="replace").lower():
        raise RuntimeError(f"ngspice stopped early on {deck}, see {log}")

    names = ["v(pairp)", "i(vpairp)", "v(pairn)", "i(vpairn)", "v(plainp)", "i(vplainp)"]
    varicap = point.corner in VARICAP_CORNERS
    if varicap:
        names += ["v(varp)", "i(vvarp)"]
    waves = read_wrdata(data, names)
    time = waves["time"]

    # Turn the source currents round, since ngspice reports them flowing into the + terminal
    def capacitance(node, source, window):
        start, stop = (edge * PERIOD for edge in window)
        return large_signal_capacitance(time, waves[f"v({node})"], -waves[f"i({source})"],
                                        FREQUENCY, start, stop)

    result = Result(
        point,
        capacitance("pairp", "vpairp", LOW_WINDOW),
        capacitance("pairp", "vpairp", HIGH_WINDOW),
        capacitance("pairn", "vpairn", LOW_WINDOW),
        capacitance("pairn", "vpairn", HIGH_WINDOW),
        capacitance("plainp", "vplainp", LOW_WINDOW),
        capacitance("plainp", "vplainp", HIGH_WINDOW),
        usage.ru_utime + usage.ru_stime,
        capacitance("varp", "vvarp", LOW_WINDOW) if varicap else math.nan,
        capacitance("varp", "vvarp", HIGH_WINDOW) if varicap else math.nan,
    )
    data.unlink()
    return result


def run_all(points, directory, jobs):
    """Simulate every point with at most jobs ngspice processes at once."""
    directory.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, directory / ".spiceinit")
    results = []
    started = clock.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for count, result in enumerate(pool.map(lambda point: simulate(point, directory), points), 1):
            results.append(result)
            print(f"  [{count}/{len(points)}] {result.point.name}: unit {result.unit_low * 1e18:.1f} -> "
                  f"{result.unit_high * 1e18:.1f} aF, step {result.unit_step * 1e18:+.2f} aF, "
                  f"plain step {result.plain_step * 1e18:+.1f} aF, {result.cpu_seconds:.1f} s CPU",
                  flush=True)
    print(f"  {len(points)} runs in {clock.monotonic() - started:.0f} s", flush=True)
    return results


def bias_points(corner):
    """Return the pair-node biases of the map, as fractions of the supply."""
    supply = CORNER[corner].supply
    return [round(fraction * supply, 4) for fraction in BIAS_FRACTIONS]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Map the fine unit's capacitance step")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once (at most 4)")
    parser.add_argument("--fraction", type=float, default=None,
                        help="pair-node bias as a fraction of the supply (default: chosen from the map)")
    parser.add_argument("--map-only", action="store_true",
                        help="run the bias, swing and corner map and its tables only (no sizes, mismatch or plot)")
    options = parser.parse_args(arguments)
    jobs = max(1, min(options.jobs, 4))
    RUN_DIR.mkdir(parents=True, exist_ok=True)

    # Check that the map describes the drawn unit
    unit_subcircuit(CHOSEN_SIZE)
    if schematic_size() != CHOSEN_SIZE:
        raise RuntimeError(f"the schematic draws {schematic_size()} um, the map expects {CHOSEN_SIZE} um")

    # Sweep bias, swing and corner
    print("map: bias, swing and corner", flush=True)
    points = [Point(corner.name, bias, swing)
              for corner in CORNERS for swing in SWINGS for bias in bias_points(corner.name)]
    mapped = run_all(points, RUN_DIR / "map", jobs)
    fraction = choose_fraction(mapped) if options.fraction is None else options.fraction
    if options.map_only:
        report(mapped, None, fraction)
        report_varicap(mapped, fraction)
        report_bias(mapped, fraction)
        return 0

    # Compare device sizes at tt
    print("sizes at tt", flush=True)
    points = [Point("tt", bias, swing, size)
              for size in SIZES if size != CHOSEN_SIZE for swing in SWINGS for bias in bias_points("tt")]
    sized = run_all(points, RUN_DIR / "sizes", jobs) + [r for r in mapped if r.point.corner == "tt"]

    report(mapped, sized, fraction)
    report_varicap(mapped, fraction)
    report_bias(mapped, fraction)

    # Run the mismatch seeds at the chosen point
    bias = at_fraction(mapped, "tt", fraction, SWINGS[0]).point.bias
    print(f"mismatch at tt, bias {bias:.3f} V", flush=True)
    points = [Point("tt", bias, swing, CHOSEN_SIZE, seed) for swing in SWINGS for seed in MISMATCH_SEEDS]
    points += [Point("tt", bias, SWINGS[1], CHOSEN_SIZE, MISMATCH_SEEDS[0], repeat=1)]
    points += [Point("tt", bias, SWINGS[1], size, seed)
               for size in SIZES if size != CHOSEN_SIZE for seed in MISMATCH_SEEDS]
    mismatch = run_all(points, RUN_DIR / "mismatch", jobs)
    report_mismatch(mismatch, sized, fraction)

    plot(mapped, sized, fraction)
    return 0


def at_fraction(results, corner, fraction, swing, size=CHOSEN_SIZE):
    """Return the result at the bias fraction of the supply."""
    bias = round(fraction * CORNER[corner].supply, 4)
    for result in results:
        point = result.point
        if (point.corner, point.swing, point.size) == (corner, swing, size) and abs(point.bias - bias) < 1e-6:
            return result
    raise ValueError(f"no {corner} point at {fraction:g} of the supply, swing {swing} V, size {size}")


def choose_fraction(results):
    """Return the bias fraction whose tank steps over corners and swings sit best inside the budget.

    The figure of merit is the largest log ratio of any step to the geometric centre
    of the budget window, so that both ends keep the same margin.
    """
    low, high = STEP_BUDGET_KHZ
    centre = math.sqrt(low * high)
    best = None
    for fraction in BIAS_FRACTIONS:
        steps = [node_step_khz(at_fraction(results, corner.name, fraction, swing).unit_step)
                 for corner in CORNERS for swing in SWINGS]
        if min(steps) < low or max(steps) > high:
            continue
        deviation = max(abs(math.log(step / centre)) for step in steps)
        if best is None or deviation < best[0]:
            best = (deviation, fraction)
    if best is None:
        raise RuntimeError("no bias keeps the step inside the budget at every corner and swing")
    return best[1]


def report(mapped, sized, fraction):
    """Print the tables of the chosen point."""
    print(f"\nchosen bias: {fraction:g} of the supply, pair devices "
          f"{CHOSEN_SIZE[0]:g}/{CHOSEN_SIZE[1]:g} um", flush=True)
    print("corner     swing  bias   C th=0  C th=1  node step  tank step  freq step  plain step  plain best  ratio")
    print("             V      V      aF      aF       aF         aF        kHz        aF          aF")
    for corner in CORNERS:
        for swing in SWINGS:
            r = at_fraction(mapped, corner.name, fraction, swing)
            best = max(m.plain_step for m in mapped if m.point.corner == corner.name and m.point.swing == swing)
            print(f"{corner.name:10} {swing:5.2f}  {r.point.bias:5.3f}  {r.unit_low * 1e18:6.1f}  "
                  f"{r.unit_high * 1e18:6.1f}  {r.unit_step * 1e18:9.2f}  "
                  f"{tank_step(r.unit_step) * 1e18:9.2f}  {node_step_khz(r.unit_step):9.1f}  "
                  f"{r.plain_step * 1e18:10.1f}  {best * 1e18:10.1f}  {r.unit_step / best:8.2f}")

    # Check that pairn mirrors pairp
    worst = max(abs(r.unit_low_n - r.unit_low) + abs(r.unit_high_n - r.unit_high) for r in mapped)
    print(f"largest pairp to pairn difference: {worst * 1e18:.3f} aF")
    if sized is None:
        return

    print("\nsizes at tt: W/L (um), swing (V), C th=0 (aF), C th=1 (aF), step (aF), step (kHz), "
          "slope (aF per 100 mV)")
    step = BIAS_FRACTIONS[1] - BIAS_FRACTIONS[0]
    for size in SIZES:
        for swing in SWINGS:
            r = at_fraction(sized, "tt", fraction, swing, size)
            below = at_fraction(sized, "tt", round(fraction - step, 3), swing, size).unit_step
            above = at_fraction(sized, "tt", round(fraction + step, 3), swing, size).unit_step
            slope = (above - below) / (2 * step * CORNER["tt"].supply) * 0.1
            print(f"  {size[0]:g}/{size[1]:g}  {swing:.2f}  {r.unit_low * 1e18:7.1f}  {r.unit_high * 1e18:7.1f}  "
                  f"{r.unit_step * 1e18:7.2f}  {node_step_khz(r.unit_step):6.1f}  {slope * 1e18:6.1f}")

    cpu = [r.cpu_seconds for r in mapped]
    print(f"\nCPU time per run: {np.median(cpu):.2f} s median, {max(cpu):.2f} s largest "
          f"({HIGH_WINDOW[1] * PERIOD * 1e9:.1f} ns simulated)", flush=True)


def neighbours(results, corner, fraction, swing):
    """Return the map points one bias step below and above the fraction."""
    step = BIAS_FRACTIONS[1] - BIAS_FRACTIONS[0]
    return (at_fraction(results, corner, round(fraction - step, 3), swing),
            at_fraction(results, corner, round(fraction + step, 3), swing))


def report_varicap(mapped, fraction):
    """Print the smallest kit varactor's step beside the unit's at the same drive."""
    width, length = VARICAP_SIZE
    print(f"\nsg13_hv_svaricap {width:g}/{length:g} um, Nx=1, well from vdd to 0, one gate per pair node")
    print("corner     swing  bias   C low   C high  varicap step  unit step  varicap over unit  "
          "varicap as a unit")
    print("             V      V      aF      aF       aF            aF                          kHz")
    for corner in CORNERS:
        if corner.name not in VARICAP_CORNERS:
            print(f"{corner.name:10} not run")
            continue
        for swing in SWINGS:
            r = at_fraction(mapped, corner.name, fraction, swing)
            if not math.isfinite(r.varicap_step):
                raise RuntimeError(f"no varactor reading in {r.point.name}")
            print(f"{corner.name:10} {swing:5.2f}  {r.point.bias:5.3f}  {r.varicap_low * 1e18:7.0f}  "
                  f"{r.varicap_high * 1e18:7.0f}  {r.varicap_step * 1e18:10.0f}  {r.unit_step * 1e18:10.1f}  "
                  f"{r.varicap_step / r.unit_step:12.1f}  {node_step_khz(r.varicap_step):14.0f}")


def report_bias(mapped, fraction):
    """Print the unit's slope to pair-node bias and the pushing that the divider gives through it."""
    print(f"\npair-node bias slope at {fraction:g} of the supply, over one map step either side; "
          f"pushing of {UNITS} units with the divider moving the bias by {fraction:g} of the supply")
    print("corner     swing  C th=0 slope  step slope  pushing fine 0  pushing fine 127  step change")
    print("                   aF/100 mV    aF/100 mV      MHz/V           MHz/V          %/100 mV")
    for corner in CORNERS:
        for swing in SWINGS:
            r = at_fraction(mapped, corner.name, fraction, swing)
            below, above = neighbours(mapped, corner.name, fraction, swing)
            low_slope = bias_slope(below.unit_low, above.unit_low, below.point.bias, above.point.bias)
            high_slope = bias_slope(below.unit_high, above.unit_high, below.point.bias, above.point.bias)
            step_slope = high_slope - low_slope
            print(f"{corner.name:10} {swing:5.2f}  {low_slope * 1e18:11.1f}  {step_slope * 1e18:10.1f}  "
                  f"{bias_pushing(low_slope, fraction) / 1e6:13.0f}  "
                  f"{bias_pushing(high_slope, fraction) / 1e6:15.0f}  "
                  f"{100 * step_slope / r.unit_step:11.1f}", flush=True)


def report_mismatch(mismatch, sized, fraction):
    """Print the mismatch spread of the step and check that the seeds take effect."""
    first = [r for r in mismatch if r.point.seed == MISMATCH_SEEDS[0] and r.point.swing == SWINGS[1]
             and r.point.size == CHOSEN_SIZE]
    if len(first) != 2 or first[0].unit_step != first[1].unit_step:
        raise RuntimeError(f"the same seed gave different steps: {[r.unit_step for r in first]}")
    print(f"seed {MISMATCH_SEEDS[0]} twice: {first[0].unit_step * 1e18:.4f} aF both times")
    for size in SIZES:
        for swing in SWINGS:
            steps = np.array([r.unit_step for r in mismatch
                              if r.point.swing == swing and r.point.size == size and not r.point.repeat])
            if steps.size == 0:
                continue
            if np.unique(steps).size < steps.size:
                raise RuntimeError(f"two seeds gave the same step at swing {swing} V")
            nominal = at_fraction(sized, "tt", fraction, swing, size).unit_step
            sigma = steps.std(ddof=1)
            print(f"{size[0]:g}/{size[1]:g} um, swing {swing:.2f} V: {steps.size} seeds, "
                  f"mean {steps.mean() * 1e18:.2f} aF (nominal {nominal * 1e18:.2f}), "
                  f"sigma {sigma * 1e18:.2f} aF, sigma/mean {100 * sigma / steps.mean():.1f} %, "
                  f"range {steps.min() * 1e18:.1f} to {steps.max() * 1e18:.1f} aF", flush=True)


def plot(mapped, sized, fraction):
    """Draw the step against bias per swing and corner, with the plain varactor."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(11, 3.6), dpi=80)
    styles = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}
    colours = {0.3: "tab:blue", 0.4: "tab:green", 0.5: "tab:red"}

    # Draw the chosen size over corners
    for corner in CORNERS:
        for swing in SWINGS:
            rows = sorted((r for r in mapped if r.point.corner == corner.name and r.point.swing == swing),
                          key=lambda r: r.point.bias)
            bias = [r.point.bias for r in rows]
            axes[0].plot(bias, [node_step_khz(r.unit_step) for r in rows], styles[corner.name],
                         color=colours[swing], label=f"{corner.name} {swing:.1f} V")
            axes[2].plot(bias, [r.plain_step * 1e18 for r in rows], styles[corner.name], color=colours[swing])
            axes[2].plot(bias, [r.unit_step * 1e18 for r in rows], styles[corner.name], color=colours[swing],
                         alpha=0.35, linewidth=0.8)
    low, high = STEP_BUDGET_KHZ
    axes[0].axhspan(low, high, color="0.9", zorder=0)
    axes[0].axhline(0, color="k", linewidth=0.5)
    axes[0].axvline(fraction * CORNER["tt"].supply, color="0.4", linewidth=0.8)
    axes[0].set_title(f"Pair {CHOSEN_SIZE[0]:g}/{CHOSEN_SIZE[1]:g} um, corners", fontsize=9)
    axes[0].set_ylabel("fine step at the tank (kHz)")
    axes[0].legend(fontsize=6, ncol=1, loc="upper right")

    # Draw the sizes at tt
    for size, marker in zip(SIZES, ("o", "s", "^")):
        for swing in SWINGS:
            rows = sorted((r for r in sized if r.point.size == size and r.point.swing == swing),
                          key=lambda r: r.point.bias)
            axes[1].plot([r.point.bias for r in rows], [node_step_khz(r.unit_step) for r in rows],
                         marker=marker, markersize=3, color=colours[swing],
                         label=f"{size[0]:g}/{size[1]:g} {swing:.1f} V")
    axes[1].axhspan(low, high, color="0.9", zorder=0)
    axes[1].axhline(0, color="k", linewidth=0.5)
    axes[1].set_title("Pair sizes at tt", fontsize=9)
    axes[1].legend(fontsize=6, ncol=1, loc="upper right")

    axes[2].axhline(0, color="k", linewidth=0.5)
    axes[2].set_title(f"Plain varactor {PLAIN_SIZE[0]:g}/{PLAIN_SIZE[1]:g} um (pair faint)", fontsize=9)
    axes[2].set_ylabel("single-node step (aF)")
    for axis in axes:
        axis.set_xlabel("pair-node bias (V)")
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGE, dpi=80)
    print(f"wrote {IMAGE.relative_to(ROOT)} ({IMAGE.stat().st_size // 1024} kB)", flush=True)


if __name__ == "__main__":
    sys.exit(main())
