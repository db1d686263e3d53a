# Fine array driven alone at the tank swing

import re

import numpy as np

from whittlestep import measure, ngspice, stimulus, waves

# Fixed grid. trtol is set so high that error control never shortens a step,
# so only the breakpoints shape the grid and every slot sees the same ones.
STEP = 4e-12
RELTOL = 1e-3
TRTOL = 1e6
UNITS = 127

POINT_COUNT = re.compile(r"^\s*(Accepted|Rejected) timepoints\s*=\s*(\S+)\s*$", re.M)


def timing(frequency, slot_periods, step=STEP):
    """Return the drive period, rounded to a whole number of steps, and the slot length."""
    period = step * round(1 / frequency / step)
    return period, slot_periods * period


def slot_start(index, period, slot):
    """Return the start of code slot index, after a run-in of one period."""
    return period + index * slot


def deck(title, header, netlist, frequency, swing, common, codes, vdd,
         slot_periods=2, array=None, step=STEP):
    """Return a deck that drives the fine array alone through codes, and its period and slot.

    The tank nodes carry the differential peak-to-peak swing about the common
    mode, a quarter of it as the peak on each node. The first code is held
    through a run-in of one period, then each code holds slot_periods periods.
    The thermometer lines switch just after a slot starts, outside the
    windows, with edges on the grid.
    """
    product = array is None
    array = array or ngspice.ROOT / "spice" / "fine_array.spice"
    codes = list(codes)
    period, slot = timing(frequency, slot_periods, step)
    edge = step * round(0.1 * period / step)
    rise = step * round(stimulus.EDGE / step)
    lines = [ngspice.deck_head(title, header, netlist),
             f".include {array}\n",
             "vdd vdd 0 {vdd}\n",
             f"vtankp tankp 0 sin({common:.5g} {swing / 4:.5g} {1 / period:.10e})\n",
             f"vtankn tankn 0 sin({common:.5g} {-swing / 4:.5g} {1 / period:.10e})\n"]

    # Drive the lines through the source resistance
    for unit in range(UNITS):
        levels = [(0.0, int(unit < codes[0]))]
        levels += [(slot_start(index, period, slot) + edge, int(unit < code)) for index, code in enumerate(codes)]
        lines.append(stimulus.driven(f"th{unit}", f"th{unit}", levels, vdd, rise))

    # Tick in the run-in and in every slot, also where no line switches.
    # Each breakpoint restarts the step at a tenth of its size and shifts the
    # grid after it, so the run-in gets one too and every slot starts on the
    # same grid.
    ticks = [edge] + [slot_start(index, period, slot) + edge for index in range(len(codes))]
    points = ["0 0"]
    for tick in ticks:
        points.append(f"{tick:.6e} 0 {tick + rise:.6e} 1 {tick + rise + step:.6e} 1 {tick + 2 * rise + step:.6e} 0")
    lines.append(f"vtick tick 0 pwl({' '.join(points)})\n")
    lines.append("rtick tick 0 1k\n")

    lines.append("xarray vdd 0 vdd tankp tankn " + " ".join(f"th{unit}" for unit in range(UNITS)) + " fine_array\n")

    # Seed the pair-node loop at its tap. From ngspice's own first guess the
    # operating point at slow_cold starts from a singular matrix, which the
    # run refuses, although gmin stepping then finds the same point.
    if product:
        lines.append(f".nodeset v(xarray.pbias)={vdd * 5 / 9:.4g} v(xarray.sense)={vdd * 5 / 9:.4g}\n")
    lines.append(f".option reltol={RELTOL:g} trtol={TRTOL:g} chgtol=1e-18\n")
    # Run one step past the last slot, because the run's final step is cut to
    # land on its stop time and would put a short step in the last window
    lines.append(f".tran {step:g} {slot_start(len(codes), period, slot) + step:.6e} 0 {step:g}\n")
    lines.append(".control\nsave v(tankp) v(tankn) i(vtankp) i(vtankn)\nrun\nrusage accept rejected\n"
                 "let vd = v(tankp) - v(tankn)\nlet id = -(i(vtankp) - i(vtankn)) / 2\n"
                 "set wr_singlescale\nset wr_vecnames\nwrdata array.txt vd id\n.endc\n.end\n")
    return "".join(lines), period, slot


def read(folder):
    """Return the record that a deck of this module wrote in folder."""
    return waves.read_wrdata(folder / "array.txt", ("vd", "id"))


def windows(period, slot, count, measured_periods):
    """Return the (start, stop) window of each code: its slot's last measured_periods periods."""
    if measured_periods < 1 or measured_periods * period > slot * (1 + 1e-9):
        raise ValueError(f"{measured_periods} measured periods do not fit a slot of {slot / period:g} periods")
    stops = [slot_start(index + 1, period, slot) for index in range(count)]
    return [(stop - measured_periods * period, stop) for stop in stops]


def capacitance(record, period, slot, count, measured_periods=2):
    """Return the differential large-signal capacitance of each code slot after the run-in.

    The differential current is the mean of the current into tankp and out of
    tankn, so the capacitance is the one that the tank sees across its nodes.
    """
    return np.array([measure.large_signal_capacitance(record["time"], record["vd"], record["id"], 1 / period,
                                                      start, stop)
                     for start, stop in windows(period, slot, count, measured_periods)])


def point_counts(log):
    """Return the accepted and rejected time points that the deck's rusage line printed."""
    counts = {}
    for name, value in POINT_COUNT.findall(log):
        name = name.lower()
        if name in counts:
            raise ValueError(f"{name} time points printed more than once")
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"{name} time points are not a count: {value!r}")
        counts[name] = int(value)
    missing = [name for name in ("accepted", "rejected") if name not in counts]
    if missing:
        raise ValueError(f"the log holds no count of {' or '.join(missing)} time points")
    return counts["accepted"], counts["rejected"]


def check_grid(log, record, period, slot, count, measured_periods, step=STEP):
    """Fail unless the run kept its fixed grid, and return the points of one slot.

    No point may be rejected, the log's accepted points must be the written
    ones, no step may exceed the grid step, every slot must hold the same
    points relative to its start, and every step inside a window must be
    exactly one grid step. A step shortened by error control or by a
    convergence failure breaks at least one of these.
    """
    time = np.asarray(record["time"], dtype=float)
    check_points(log, time)
    stop = slot_start(count, period, slot) + step
    if abs(time[-1] - stop) > 1e-3 * step:
        raise ValueError(f"the record ends at {time[-1]:.6e} s, not at the end of slot {count - 1}")
    if np.max(np.diff(time)) > step * (1 + 1e-6):
        raise ValueError(f"a step of {np.max(np.diff(time)):.4e} s is longer than the grid step")

    # Compare every slot's points with the first slot's
    tolerance = 1e-3 * step
    pattern = None
    for index in range(count):
        start = slot_start(index, period, slot)
        inside = time[(time >= start - tolerance) & (time < start + slot - tolerance)] - start
        if pattern is None:
            pattern = inside
        elif inside.size != pattern.size or np.max(np.abs(inside - pattern)) > tolerance:
            raise ValueError(f"slot {index} holds {inside.size} time points on another grid than slot 0 "
                             f"({pattern.size} points)")

    for window in windows(period, slot, count, measured_periods):
        check_window_steps(time, window, step)
    return pattern.size


def check_points(log, time):
    """Fail unless the log rejected no time point and accepted exactly the written ones; return the count."""
    accepted, rejected = point_counts(log)
    if rejected:
        raise ValueError(f"{rejected} time points were rejected, so the grid was cut")
    if accepted != time.size:
        raise ValueError(f"the log accepted {accepted} time points but the record holds {time.size}")
    return accepted


def check_window_steps(time, window, step=STEP):
    """Fail unless every step inside the window is exactly one grid step."""
    start, stop = window
    tolerance = 1e-3 * step
    steps = np.diff(time[(time >= start - tolerance) & (time <= stop + tolerance)])
    if steps.size == 0 or np.max(np.abs(steps - step)) > tolerance:
        raise ValueError(f"the window at {start:.6e} s is not on the {step * 1e12:g} ps grid")


def check_swing(record, swing, tolerance=0.02):
    """Fail unless the array was driven at the requested differential peak-to-peak swing."""
    driven = float(record["vd"].max() - record["vd"].min())
    if abs(driven / swing - 1) > tolerance:
        raise ValueError(f"array driven at {driven:.4f} Vpp, not the {swing:.4f} Vpp of the tank")
    return driven
