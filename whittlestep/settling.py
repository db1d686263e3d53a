# Settling of a kicked oscillator

import sys

import numpy as np

from whittlestep import measure, ngspice, oscillator, waves

CODE = (32, 64)
STEP = 3e-12
STOP = 60e-9

# Frequency is read in consecutive 2 ns windows (about 12 cycles). A window
# that holds a reference clock edge can read up to 0.2 MHz off, and the
# decoder's edges all fall before 9 ns, well before any bound is met.
WINDOW = 2e-9

# The final frequency is the mean over the last 10 ns of the record. The run
# cannot reach a true final value, and 10 ns averages the simulator's scatter
# of about 10 kHz per 3 ns window down to a few kHz, while the window starts
# some five time constants of the slowest bias after the kick. The final
# window is refused if its halves differ by more than the tightest bound.
FINAL = 10e-9

BOUNDS = (
    ("settle_1mhz_ns", 1e6),
    ("settle_03mhz_ns", 0.3e6),
    ("settle_01mhz_ns", 0.1e6),
)

# Bias nodes that the swing moves, saved beside the tank
NODES = {
    "nbias": "xdco.nbias",
    "tail": "xdco.xcore.tail",
    "divider": "xdco.xfine.vbias",
    "pairp": "xdco.xfine.pairp",
    "pairn": "xdco.xfine.pairn",
    "pair_bias": "xdco.xfine.pbias",
    "buffer_gn": "xdco.xbufp.gn",
    "buffer_gp": "xdco.xbufp.gp",
    "buffer_pbias": "xdco.xbufp.pbias",
}

# The decoder loads the fine word at 8.5 ns, so the drift is split from here
LOADED = 10e-9
SHARE_TIMES = (20e-9, 30e-9)

# Deviation below which a node's recovery is not fitted, in volts
NODE_FLOOR = 0.1e-3


def readings(time, tank, window=WINDOW):
    """Return the start times and frequencies of consecutive windows from the start of the record."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("the record holds no time axis")
    window = float(window)
    if not window > 0:
        raise ValueError(f"window must be positive, got {window}")
    count = int(np.floor((time[-1] - time[0]) / window * (1 + 1e-9)))
    if count < 2:
        raise ValueError(f"the record is shorter than two {window * 1e9:g} ns windows")
    starts = time[0] + window * np.arange(count)
    frequencies = np.array([measure.frequency(time, tank, start, start + window) for start in starts])
    return starts, frequencies


def final_state(time, tank, final=FINAL, bound=min(bound for _, bound in BOUNDS)):
    """Return frequency and smallest whole-cycle swing over the last final seconds of the record.

    The window is refused if its halves differ by more than bound in
    frequency or by more than 1% in swing.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("the record holds no time axis")
    return measure.settled_window(time, tank, time[-1] - final, time[-1], frequency_bound=bound)


def settle_time(starts, frequencies, final_frequency, bound, final_start):
    """Return the start of the first window from which every reading stays within bound of final_frequency.

    A record that meets the bound only inside the final window has not
    settled within its length, and one that meets it from the first window
    does not show its settling, so both fail.
    """
    starts = np.asarray(starts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if starts.shape != frequencies.shape or starts.ndim != 1 or starts.size == 0:
        raise ValueError("window starts and readings must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(frequencies)) and np.isfinite(final_frequency)):
        raise ValueError("a frequency reading is not finite")
    if not bound > 0:
        raise ValueError(f"bound must be positive, got {bound}")

    outside = np.flatnonzero(np.abs(frequencies - final_frequency) > bound)
    if outside.size == 0:
        raise ValueError(f"every reading is within {bound / 1e6:g} MHz from the first window, "
                         "so the settling is not seen")
    last = outside[-1]
    if last == starts.size - 1 or starts[last + 1] >= final_start:
        raise ValueError(f"the frequency is not within {bound / 1e6:g} MHz of its final value "
                         f"before the final window at {final_start * 1e9:.1f} ns")
    return float(starts[last + 1])


def cycle_means(time, value, tank, starts, window=WINDOW):
    """Return the mean of value over the whole tank cycles inside each window.

    Nodes that carry the swing would otherwise read a residue of it from
    the part cycle at each end of a window.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if value.shape != time.shape or not np.all(np.isfinite(value)):
        raise ValueError("a node record does not fit the time axis or holds a non-finite sample")
    edges = measure.crossings(time, tank)
    means = []
    for start in starts:
        inside = edges[(edges >= start) & (edges <= start + window)]
        if inside.size < 2:
            raise ValueError(f"no whole tank cycle in the window at {start * 1e9:.1f} ns")

        # Integrate from crossing to crossing, with the ends interpolated
        first, last = inside[0], inside[-1]
        keep = (time > first) & (time < last)
        segment_time = np.concatenate(([first], time[keep], [last]))
        segment = np.interp(segment_time, time, value)
        area = np.sum(0.5 * (segment[1:] + segment[:-1]) * np.diff(segment_time))
        means.append(area / (last - first))
    return np.array(means)


def time_constant(starts, deviations, floor=NODE_FLOOR, window=WINDOW):
    """Return the time constant of a decaying deviation from its largest window onward.

    The fit takes log |deviation| over the windows from the largest one to
    the last one above floor that keeps its sign. A deviation that does not
    decay fails.
    """
    starts = np.asarray(starts, dtype=float)
    deviations = np.asarray(deviations, dtype=float)
    if starts.shape != deviations.shape or starts.ndim != 1:
        raise ValueError("window starts and deviations must be one-dimensional and of equal length")
    if not np.all(np.isfinite(deviations)):
        raise ValueError("a deviation is not finite")
    peak = int(np.argmax(np.abs(deviations)))
    sign = np.sign(deviations[peak])
    stop = peak
    while stop + 1 < deviations.size and deviations[stop + 1] * sign > floor:
        stop += 1
    if stop - peak < 2:
        raise ValueError(f"fewer than 3 windows above {floor * 1e3:g} mV after the peak")
    centres = starts[peak:stop + 1] + window / 2
    slope = np.polyfit(centres, np.log(np.abs(deviations[peak:stop + 1])), 1)[0]
    if not slope < 0:
        raise ValueError("the deviation does not decay")
    return float(-1 / slope)


def shares(centres, deviations, time_constants):
    """Return the amplitude of each exp(-t / tau) in a least-squares fit of the deviations.

    Time constants within 20% of each other cannot be told apart, so they fail.
    """
    centres = np.asarray(centres, dtype=float)
    deviations = np.asarray(deviations, dtype=float)
    taus = np.sort(np.asarray(time_constants, dtype=float))
    if centres.shape != deviations.shape or centres.ndim != 1 or centres.size < 2 * taus.size:
        raise ValueError("too few deviations for the time constants given")
    if not (np.all(np.isfinite(taus)) and np.all(taus > 0)):
        raise ValueError(f"time constants must be positive: {taus}")
    if np.any(taus[1:] < 1.2 * taus[:-1]):
        raise ValueError(f"time constants {taus * 1e9} ns are too close to tell apart")
    if not np.all(np.isfinite(deviations)):
        raise ValueError("a deviation is not finite")
    basis = np.exp(-centres[:, None] / np.asarray(time_constants, dtype=float)[None, :])
    return np.linalg.lstsq(basis, deviations, rcond=None)[0]


def figures(record, vdd, window=WINDOW, final=FINAL):
    """Return the settling figures of one kicked record.

    The saved thermometer lines must hold the fine code over every window
    that counts as settled.
    """
    missing = [name for name in ("time", "vtank") + tuple(f"th{index}" for index in oscillator.LINES)
               if name not in record]
    if missing:
        raise ValueError(f"the record has no {', '.join(missing)}")
    time = np.asarray(record["time"], dtype=float)
    frequency, swing = final_state(time, record["vtank"], final)
    starts, frequencies = readings(time, record["vtank"], window)
    results = {}
    for name, bound in BOUNDS:
        results[name] = settle_time(starts, frequencies, frequency, bound, time[-1] - final) * 1e9

    lines = {index: record[f"th{index}"] for index in oscillator.LINES}
    measure.check_lines(time, lines, CODE[1], vdd, min(results.values()) * 1e-9, time[-1])
    results["freq_ghz"] = frequency * 1e-9
    results["swing_vpp"] = swing
    return results


def node_report(record, nodes, window=WINDOW, final=FINAL):
    """Return, for each saved node, its final value, largest deviation and recovery time constant."""
    time = np.asarray(record["time"], dtype=float)
    if not np.array_equal(np.asarray(nodes["time"], dtype=float), time):
        raise ValueError("the nodes and the tank do not share one time axis")
    starts, frequencies = readings(time, record["vtank"], window)
    report = {}
    for name in (name for name in nodes if name != "time"):
        means = cycle_means(time, nodes[name], record["vtank"], starts, window)
        settled = float(cycle_means(time, nodes[name], record["vtank"], [time[-1] - final], final)[0])
        deviations = means - settled
        try:
            tau = time_constant(starts, deviations)
        except ValueError:
            tau = float("nan")
        peak = int(np.argmax(np.abs(deviations)))
        report[name] = (settled, deviations[peak], starts[peak] + window / 2, tau)
    return report, starts, frequencies


def with_nodes(deck):
    """Return the oscillator deck with the bias nodes saved and written to nodes.txt."""
    saved = "save v(tankp) v(tankn) "
    end = ".endc\n"
    if deck.count(saved) != 1 or deck.count(end) != 1:
        raise ValueError("the oscillator deck has no single save line and .endc to extend")
    probes = " ".join(f"v({node})" for node in NODES.values())
    copies = "".join(f"let {name} = v({node})\n" for name, node in NODES.items())
    write = f"wrdata nodes.txt {' '.join(NODES)}\n"
    return deck.replace(saved, saved + probes + " ").replace(end, copies + write + end)


def main():
    header, netlist, folder, vdd = ngspice.environment()

    # Run one kicked oscillator at coarse 32, fine 64
    deck = oscillator.deck("Kicked oscillator settling", header, netlist, vdd,
                           [(0.0, CODE[0])], [(0.0, CODE[1])], STOP, STEP)
    ngspice.run(with_nodes(deck), folder, "settling")
    record = oscillator.read(folder)
    nodes = waves.read_wrdata(folder / "nodes.txt", tuple(NODES))
    time = record["time"]

    # Print the readings and the recovery of every saved node
    report, starts, frequencies = node_report(record, nodes)
    drift = frequencies - measure.frequency(time, record["vtank"], time[-1] - FINAL, time[-1])
    for start, offset in zip(starts, drift):
        print(f"settling: {start * 1e9:5.1f} ns {offset / 1e6:+8.3f} MHz", file=sys.stderr)
    for name, (settled, peak, when, tau) in report.items():
        fit = f"tau {tau * 1e9:.1f} ns" if np.isfinite(tau) else "no decay fitted"
        print(f"settling: {name:13s} {settled:.4f} V, peak {peak * 1e3:+.2f} mV at {when * 1e9:.0f} ns, {fit}",
              file=sys.stderr)

    # Split the drift after the fine word has loaded between the tail gate
    # and the pair nodes, by their own time constants
    later = (starts >= LOADED) & (starts < time[-1] - FINAL)
    centres = starts[later] + WINDOW / 2
    taus = (report["nbias"][3], report["pairp"][3])
    try:
        amplitudes = shares(centres, drift[later], taus)
        for at in SHARE_TIMES:
            parts = amplitudes * np.exp(-at / np.array(taus))
            print(f"settling: at {at * 1e9:.0f} ns the fit gives {parts[0] / 1e6:+.3f} MHz from nbias "
                  f"and {parts[1] / 1e6:+.3f} MHz from the pair nodes", file=sys.stderr)
    except ValueError as error:
        print(f"settling: drift not split, {error}", file=sys.stderr)

    for name, value in figures(record, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    ngspice.command("settling", main)
