# Fine array driven alone at the tank swing

import numpy as np

from whittlestep import measure, ngspice, stimulus

STEP = 2e-12
UNITS = 127


def deck(title, header, netlist, frequency, amplitude, common, codes, vdd,
         slot_periods=3, array=None):
    """Return a deck that drives the fine array alone through codes, and its timing.

    The tank nodes carry the differential swing amplitude (peak to peak) about
    the common mode. The drive period is a whole number of time steps and each
    code holds slot_periods periods, so every window sits on the same grid. The
    thermometer lines switch just after a slot starts, outside the windows.
    A lead-in slot at the first code comes before the measured ones.
    """
    array = array or ngspice.ROOT / "spice" / "fine_array.spice"

    # Hold the first code for one more slot, which takes the start of the drive
    codes = [codes[0]] + list(codes)
    period = STEP * round(1 / frequency / STEP)
    slot = slot_periods * period
    lines = [ngspice.deck_head(title, header, netlist),
             f".include {array}\n",
             "vdd vdd 0 {vdd}\n",
             f"vtankp tankp 0 sin({common:.5g} {amplitude / 2:.5g} {1 / period:.10e})\n",
             f"vtankn tankn 0 sin({common:.5g} {-amplitude / 2:.5g} {1 / period:.10e})\n"]
    # Keep the edges on the time grid, so that no breakpoint shifts it
    edge = STEP * round(0.1 * period / STEP)
    for unit in range(UNITS):
        levels = [(index * slot + edge, int(unit < code)) for index, code in enumerate(codes)]
        levels[0] = (0.0, levels[0][1])
        lines.append(stimulus.driven(f"th{unit}", f"th{unit}", levels, vdd))
    # Put the same breakpoints in every slot, also where no line switches,
    # so that the integration error is alike in every window
    lines.append(f"vtick tick 0 pulse(0 1 {edge:.6e} {stimulus.EDGE:g} {stimulus.EDGE:g} {STEP:g} {slot:.6e})\n")
    lines.append("rtick tick 0 1k\n")
    lines.append("xarray vdd 0 tankp tankn " + " ".join(f"th{unit}" for unit in range(UNITS)) + " fine_array\n")
    lines.append(".option reltol=1e-6 chgtol=1e-18\n")
    lines.append(f".tran {STEP:g} {slot * len(codes):.6e} 0 {STEP:g}\n")
    lines.append(".control\nsave v(tankp) v(tankn) i(vtankp) i(vtankn)\nrun\n"
                 "let vd = v(tankp) - v(tankn)\nlet id = -(i(vtankp) - i(vtankn)) / 2\n"
                 "set wr_singlescale\nset wr_vecnames\nwrdata array.txt vd id\n.endc\n.end\n")
    return "".join(lines), period, slot


def capacitance(record, period, slot, count, measured_periods=2):
    """Return the differential large-signal capacitance of each code slot after the lead-in.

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
