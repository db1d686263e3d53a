# Fine array driven alone at the tank swing

import numpy as np

from whittlestep import measure, ngspice, stimulus, waves

STEP = 4e-12           # reads the same DNL as 2 ps on one grid, in half the time
UNITS = 127


def deck(title, header, netlist, frequency, swing, common, codes, vdd,
         slot_periods=3, array=None, step=STEP, reltol=1e-6):
    """Return a deck that drives the fine array alone through codes, and its timing.

    The tank nodes carry the differential peak-to-peak swing about the common
    mode, a quarter of it as the peak on each node. The drive period is a
    whole number of time steps and each code holds slot_periods periods, so
    every window sits on the same grid. The thermometer lines switch just
    after a slot starts, outside the windows, with edges that also fall on
    the grid. A run-in slot at the first code comes before the measured ones.
    """
    array = array or ngspice.ROOT / "spice" / "fine_array.spice"

    # Hold the first code for one more slot, which takes the start of the drive
    codes = [codes[0]] + list(codes)
    period = step * round(1 / frequency / step)
    slot = slot_periods * period
    lines = [ngspice.deck_head(title, header, netlist),
             f".include {array}\n",
             "vdd vdd 0 {vdd}\n",
             f"vtankp tankp 0 sin({common:.5g} {swing / 4:.5g} {1 / period:.10e})\n",
             f"vtankn tankn 0 sin({common:.5g} {-swing / 4:.5g} {1 / period:.10e})\n"]
    # Keep the edges on the time grid, so that no breakpoint shifts it
    edge = step * round(0.1 * period / step)
    rise = step * round(stimulus.EDGE / step)
    for unit in range(UNITS):
        levels = [(index * slot + edge, int(unit < code)) for index, code in enumerate(codes)]
        levels[0] = (0.0, levels[0][1])
        lines.append(stimulus.driven(f"th{unit}", f"th{unit}", levels, vdd, rise))
    # Put the same breakpoints in every slot, also where no line switches,
    # so that the integration error is alike in every window
    lines.append(f"vtick tick 0 pulse(0 1 {edge:.6e} {rise:g} {rise:g} {step:g} {slot:.6e})\n")
    lines.append("rtick tick 0 1k\n")
    lines.append("xarray vdd 0 tankp tankn " + " ".join(f"th{unit}" for unit in range(UNITS)) + " fine_array\n")
    lines.append(f".option reltol={reltol:g} chgtol=1e-18\n")
    lines.append(f".tran {step:g} {slot * len(codes):.6e} 0 {step:g}\n")
    lines.append(".control\nsave v(tankp) v(tankn) i(vtankp) i(vtankn)\nrun\n"
                 "let vd = v(tankp) - v(tankn)\nlet id = -(i(vtankp) - i(vtankn)) / 2\n"
                 "set wr_singlescale\nset wr_vecnames\nwrdata array.txt vd id\n.endc\n.end\n")
    return "".join(lines), period, slot


def read(folder):
    """Return the record that a deck of this module wrote in folder."""
    return waves.read_wrdata(folder / "array.txt", ("vd", "id"))


def capacitance(record, period, slot, count, measured_periods=2):
    """Return the differential large-signal capacitance of each code slot after the run-in.

    The differential current is the mean of the current into tankp and out of
    tankn, so the capacitance is the one that the tank sees across its nodes.
    """
    values = []
    for index in range(1, count + 1):
        stop = (index + 1) * slot
        start = stop - measured_periods * period
        values.append(measure.large_signal_capacitance(
            record["time"], record["vd"], record["id"], 1 / period, start, stop))
    return np.array(values)


def splice(parts):
    """Join the capacitance of parts that each start at the last code of the part before.

    parts holds (codes, capacitance) pairs in code order. Every step comes
    from one part, so a part's offset from its neighbours never enters a
    step, and the codes are rebuilt from the first code of the first part.
    """
    steps = []
    codes = []
    for index, (part_codes, values) in enumerate(parts):
        part_codes = [int(code) for code in part_codes]
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"part {index} holds a value that is not a number") from None
        if values.ndim != 1 or values.size != len(part_codes):
            raise ValueError(f"part {index} holds {values.size} values for {len(part_codes)} codes")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"part {index} holds a non-finite value")
        if np.any(np.diff(part_codes) != 1):
            raise ValueError(f"part {index} codes are not consecutive")

        # Check the overlap with the part before
        if index == 0:
            if values.size < 1:
                raise ValueError("the first part holds no code")
            first = values[0]
            codes.append(part_codes[0])
        elif values.size < 2 or part_codes[0] != codes[-1]:
            raise ValueError(f"part {index} does not start with code {codes[-1]}, the last code of part {index - 1}")

        steps.append(np.diff(values))
        codes += part_codes[1:]

    if not steps:
        raise ValueError("no parts to splice")
    return np.concatenate(([first], first + np.cumsum(np.concatenate(steps))))


def check_swing(record, swing, tolerance=0.02):
    """Fail unless the array was driven at the requested differential peak-to-peak swing."""
    driven = float(record["vd"].max() - record["vd"].min())
    if abs(driven / swing - 1) > tolerance:
        raise ValueError(f"array driven at {driven:.4f} Vpp, not the {swing:.4f} Vpp of the tank")
    return driven
