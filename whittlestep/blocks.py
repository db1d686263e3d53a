# Coarse bank and fine array held at their codes from time zero

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from whittlestep import measure, ngspice, stimulus, waves
from whittlestep.array import RELTOL, STEP, TRTOL, UNITS, check_points, check_swing, check_window_steps
from whittlestep.array import timing as sweep_timing

BITS = 6
BANK_COPIES = BITS + 1

# Run-in before the window. The swing starts at full amplitude at time zero
# and kicks the AC-coupled pair nodes, which recover with about 7 ns at
# fast_hot. After 4 ns the array range reads within 0.09 fine LSB of a 24 ns
# run-in there, and every bank bit within 0.001 LSB at every corner.
RUN_IN = 4e-9
MEASURED_PERIODS = 4


def bank_levels(copy):
    """Return the six coarse bits of a bank copy: every bit off, then bit copy - 1 on alone."""
    return [int(copy == bit + 1) for bit in range(BITS)]


def _codes(array_codes):
    try:
        codes = [int(code) for code in array_codes]
    except (TypeError, ValueError):
        raise ValueError(f"array codes must be whole numbers: {array_codes!r}") from None
    if not codes:
        raise ValueError("no array code given")
    if any(code != value for code, value in zip(codes, array_codes)):
        raise ValueError(f"array codes must be whole numbers: {array_codes!r}")
    if any(not 0 <= code <= UNITS for code in codes):
        raise ValueError(f"array codes must lie in 0 to {UNITS}: {codes}")
    if len(set(codes)) != len(codes):
        raise ValueError(f"array codes repeat: {codes}")
    return codes


def timing(frequency, run_in=RUN_IN, step=STEP):
    """Return the drive period on the grid and the window after the run-in."""
    period, _ = sweep_timing(frequency, 1, step)
    start = step * round(run_in / step)
    return period, (start, start + MEASURED_PERIODS * period)


def deck(title, header, netlist, frequency, swing, common, vdd, array_codes, bank=None, fine=None,
         run_in=RUN_IN, step=STEP, bank_copies=True):
    """Return a deck of seven coarse_bank copies and one fine_array copy per code, and its timing.

    Every copy has its own tank sources, so its current is read alone. Codes
    and lines are DC from the operating point on, and only the swing starts
    at time zero. With bank_copies false the deck holds the array copies
    alone, and array_codes may then be empty only if the bank is there.
    """
    bank = bank or ngspice.ROOT / "spice" / "coarse_bank.spice"
    fine = fine or ngspice.ROOT / "spice" / "fine_array.spice"
    codes = _codes(array_codes) if array_codes or not bank_copies else []
    period, window = timing(frequency, run_in, step)
    bank_range = range(BANK_COPIES) if bank_copies else range(0)
    copies = [f"b{copy}" for copy in bank_range] + [f"a{index}" for index in range(len(codes))]
    lines = [ngspice.deck_head(title, header, netlist),
             f".include {bank}\n",
             f".include {fine}\n",
             f".include {ngspice.ROOT / 'benches' / 'include' / 'line_drive.inc'}\n",
             "vdd vdd 0 {vdd}\n"]

    # Drive each copy's tank nodes
    for name in copies:
        lines.append(f"vp{name} p{name} 0 sin({common:.5g} {swing / 4:.5g} {1 / period:.10e})\n")
        lines.append(f"vn{name} n{name} 0 sin({common:.5g} {-swing / 4:.5g} {1 / period:.10e})\n")

    # Hold the coarse bits through the source resistance
    for copy in bank_range:
        pins = []
        for bit, level in enumerate(bank_levels(copy)):
            node = f"b{copy}c{bit}"
            lines.append(f"v{node} {node}_source 0 {level * vdd:g}\nr{node} {node}_source {node} "
                         f"{stimulus.SOURCE_OHMS}\n")
            pins.append(node)
        lines.append(f"xb{copy} pb{copy} nb{copy} {' '.join(pins)} vdd 0 coarse_bank\n")

    # Hold the thermometer lines through the driver resistance
    for index, code in enumerate(codes):
        pins = []
        for unit in range(UNITS):
            node = f"a{index}t{unit}"
            lines.append(f"v{node} {node}_source 0 {vdd if unit < code else 0:g}\nr{node} {node}_source {node} "
                         "{rdrive}\n")
            pins.append(node)
        lines.append(f"xa{index} vdd 0 vdd pa{index} na{index} {' '.join(pins)} fine_array\n")

    currents = " ".join(f"i(vp{name}) i(vn{name})" for name in copies)
    lets = "".join(f"let i{name} = -(i(vp{name}) - i(vn{name})) / 2\n" for name in copies)
    names = " ".join(f"i{name}" for name in copies)
    lines.append(f".option reltol={RELTOL:g} trtol={TRTOL:g} chgtol=1e-18\n")
    lines.append(f".tran {step:g} {window[1] + step:.6e} 0 {step:g}\n")
    first = copies[0]
    lines.append(f".control\nsave v(p{first}) v(n{first}) {currents}\nrun\nrusage accept rejected\n"
                 f"let vd = v(p{first}) - v(n{first})\n{lets}"
                 f"set wr_singlescale\nset wr_vecnames\nwrdata blocks.txt vd {names}\n.endc\n.end\n")
    return "".join(lines), period, window, copies


def check_grid(log, record, window, step=STEP):
    """Fail unless no point was rejected and the window holds only whole grid steps."""
    time = record["time"]
    accepted = check_points(log, time)
    check_window_steps(time, window, step)
    return accepted


def capacitances(record, period, window, copies):
    """Return the differential large-signal capacitance of every copy in the window."""
    return np.array([measure.large_signal_capacitance(record["time"], record["vd"], record[f"i{name}"],
                                                      1 / period, *window) for name in copies])


def _run_part(title, header, netlist, folder, frequency, swing, common, vdd, codes, bank, array, run_in,
              bank_copies):
    text, period, window, copies = deck(title, header, netlist, frequency, swing, common, vdd, codes, bank, array,
                                        run_in, bank_copies=bank_copies)
    log = ngspice.run(text, folder, "blocks")
    record = waves.read_wrdata(folder / "blocks.txt", ["vd"] + [f"i{name}" for name in copies])
    check_swing(record, swing)
    points = check_grid(log, record, window)
    print(f"blocks: {folder.name}: {points} time points, none rejected, window {window[0] * 1e9:.3f} to "
          f"{window[1] * 1e9:.3f} ns", file=sys.stderr)
    return capacitances(record, period, window, copies)


def run(header, netlist, folder, frequency, swing, common, vdd, array_codes=(0, 64, 127), bank=None, array=None,
        run_in=RUN_IN):
    """Return the seven bank copies and the array at each code, differential capacitances in F.

    The bank copies are every bit off, then bits 0 to 5 each on alone. swing
    is the differential peak-to-peak tank swing. bank and array replace the
    coarse_bank and fine_array netlists.

    The bank and each array code run as their own process side by side,
    because the tuning bench waits for them between its oscillator runs.
    """
    for name, value in (("frequency", frequency), ("swing", swing)):
        if not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    codes = _codes(array_codes)
    folder = Path(folder)
    parts = [("bank", [], True)] + [(f"array_{code}", [code], False) for code in codes]
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        futures = [pool.submit(_run_part, "Coarse bank and fine array at their codes", header, netlist,
                               folder / name, frequency, swing, common, vdd, part_codes, bank, array, run_in,
                               bank_copies)
                   for name, part_codes, bank_copies in parts]
        values = [future.result() for future in futures]
    return values[0], np.concatenate(values[1:])


def bank_codes(copies):
    """Return the capacitance of all 64 coarse codes from the seven copies by superposition."""
    try:
        values = np.asarray(copies, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("bank copies must be numbers") from None
    if values.shape != (BANK_COPIES,):
        raise ValueError(f"expected {BANK_COPIES} bank copies, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a bank copy is not finite")
    steps = values[1:] - values[0]
    bits = (np.arange(2 ** BITS)[:, None] >> np.arange(BITS)) & 1
    return values[0] + bits @ steps
