# Tuning bench: fine step, overlap and code steps of the whole oscillator

import math
import sys

from whittlestep import array, measure, ngspice, oscillator, stimulus

TARGET_HZ = 5.8e9
SEARCH_CODES = (16, 48)
STEP = 3e-12          # frequency differences of one grid cancel its error
STOPPED_VPP = 0.1     # a tank swing below this counts as stopped

# Settling before each window, sized so that the windows pass their drift check
SETUP = 0.5e-9        # from a fine word change to the clock edge that loads it
HOLD_FINE = 1.0e-9    # after the fine word loads
HOLD_COARSE = 5.0e-9  # after the coarse word changes
WINDOW = 3.0e-9

# The search only picks a coarse code, about 10 MHz wide, so its windows may
# still move by a tenth of that and are read from the first load on.
SEARCH_DRIFT_HZ = 1e6


def schedule(visits, start=oscillator.START):
    """Return the coarse and fine word changes, the clock edges and the window of each visit.

    The first visit holds from the start and is read from start on. A fine
    change is set as the previous window ends and loaded by a clock pulse
    SETUP later, never sooner than one clock period after the last pulse. A
    coarse change alone takes effect as the window ends, and one made with a
    fine change lands on the same clock edge. No source changes inside a
    window, because every breakpoint shifts the simulated tank phase.
    """
    first = visits[0]
    coarse = [(0.0, first[0])]
    fine = [(0.0, first[1])]
    edges = oscillator.start_edges()
    if first[1] != 0:
        start = max(start, oscillator.load_time() + HOLD_FINE)
    windows = [(start, start + WINDOW)]

    for previous, visit in zip(visits, visits[1:]):
        free = windows[-1][1]
        if visit[1] != previous[1]:
            change = max(free + SETUP, edges[-1] + oscillator.CLOCK)
            fine.append((free, visit[1]))
            edges.append(change)
        else:
            change = free
        hold = HOLD_FINE
        if visit[0] != previous[0]:
            coarse.append((change, visit[0]))
            hold = HOLD_COARSE
        windows.append((change + hold, change + hold + WINDOW))
    return coarse, fine, edges, windows


def run(title, header, netlist, folder, vdd, visits, start=oscillator.START,
        frequency_bound=measure.FREQUENCY_DRIFT_HZ):
    """Run the oscillator through visits and return the state of each settled window."""
    coarse, fine, edges, windows = schedule(visits, start)
    deck = oscillator.deck(title, header, netlist, vdd, coarse, fine, windows[-1][1], STEP, edges)
    ngspice.run(deck, folder, "tank")
    record = oscillator.read(folder)

    # Report every window before failing on the first refused one
    results, refused = [], []
    for (start, stop), (coarse_code, fine_code) in zip(windows, visits):
        label = f"coarse {coarse_code:2d} fine {fine_code:3d} in {start * 1e9:.1f} to {stop * 1e9:.1f} ns"
        try:
            results.append(oscillator.state(record, start, stop, fine_code, vdd, frequency_bound))
        except ValueError as error:
            refused.append(f"{label}: {error}")
            print(f"tuning: {refused[-1]}", file=sys.stderr)
            continue
        print(f"tuning: {label}: {results[-1][0] / 1e9:.5f} GHz, tank {results[-1][1]:.3f} Vpp", file=sys.stderr)
    if refused:
        raise ValueError(f"{len(refused)} of {len(windows)} windows refused, first {refused[0]}")
    return results


def nearest_code(frequencies):
    """Return the coarse code nearest the target from the two search frequencies.

    The tank capacitance grows linearly with the coarse code, so 1/f^2 is
    interpolated between the two search codes.
    """
    low, high = SEARCH_CODES
    inverse = [1 / f ** 2 for f in frequencies]
    if not inverse[1] > inverse[0]:
        raise ValueError(f"frequency did not fall from coarse {low} to {high}: {frequencies}")
    code = round(low + (high - low) * (1 / TARGET_HZ ** 2 - inverse[0]) / (inverse[1] - inverse[0]))
    if not 1 <= code <= 62:
        raise ValueError(f"the code nearest {TARGET_HZ / 1e9} GHz would be {code}, outside 1 to 62")
    return code


def visit_groups(code):
    """Return the visits as two runs: the MSB step, then the coarse neighbours and the fine codes.

    Every comparison stays inside one run, because frequencies cancel their
    integration error only on one time grid.
    """
    msb = [(31, 0), (31, 127), (32, 0)]
    middle = [(code - 1, 0), (code + 1, 0), (code, 0)] + [(code, fine) for fine in (15, 16, 63, 64, 127)]
    return [msb, middle]


def wrong_steps(visits, results):
    """Count visited code steps where frequency did not fall or the tank stopped."""
    frequency = {code: f for code, (f, _, _) in zip(visits, results)}
    stopped = sum(1 for _, swing, _ in results if swing < STOPPED_VPP)
    falls = 0
    for lower_code, higher_code in steps_to_check(visits):
        if not frequency[lower_code] > frequency[higher_code]:
            falls += 1
    return falls + stopped


def steps_to_check(visits):
    """Return pairs (a, b) of visited codes where b is the next higher code in one word.

    Fine steps are compared at each coarse code and coarse steps at each fine
    code. Codes that differ in both words are never compared, because the fine
    range overlaps the next coarse code by design.
    """
    pairs = []
    codes = set(visits)
    for word in (0, 1):
        groups = {}
        for code in codes:
            groups.setdefault(code[word], []).append(code)
        for group in groups.values():
            group.sort(key=lambda code: code[1 - word])
            pairs.extend(zip(group, group[1:]))
    return pairs


def figures(code, frequency, msb, capacitance, inductance):
    """Return the tuning figures from the visited frequencies and the array at fine 0 and 127.

    frequency and msb map (coarse, fine) to Hz, for the visits around code
    and for the MSB step. The step is taken at the frequency of (code, 64),
    with the tank capacitance that resonates there.
    """
    middle = frequency[(code, 64)]
    fine_range = frequency[(code, 127)] - frequency[(code, 0)]
    coarse_steps = [frequency[(code, 0)] - frequency[(code - 1, 0)], frequency[(code + 1, 0)] - frequency[(code, 0)]]
    msb_range = msb[(31, 127)] - msb[(31, 0)]
    msb_step = msb[(32, 0)] - msb[(31, 0)]
    unit_step = (capacitance[1] - capacitance[0]) / 127
    tank = measure.tank_capacitance(middle, inductance)
    return {
        "freq_ghz": middle * 1e-9,
        "osc_step_khz": -fine_range / 127 * 1e-3,
        "step_khz": measure.step_hz(middle, unit_step, tank) * 1e-3,
        "step_af": unit_step * 1e18,
        "tank_ff": tank * 1e15,
        "overlap_mid": measure.overlap(fine_range, coarse_steps, measure.FALLING),
        "overlap_msb": measure.overlap(msb_range, [msb_step], measure.FALLING),
    }


def main():
    header, netlist, folder, vdd = ngspice.environment()
    inductance = stimulus.tank_inductance()

    # Find the coarse code nearest 5.8 GHz
    low, high = SEARCH_CODES
    search = run("Tuning search", header, netlist, folder / "search", vdd, [(low, 64), (high, 64)],
                 start=0.0, frequency_bound=SEARCH_DRIFT_HZ)
    code = nearest_code([search[0][0], search[1][0]])
    print(f"tuning: nearest code {code}", file=sys.stderr)

    # Visit the MSB step, then the coarse neighbours, the row boundaries and the fine extremes.
    # A refused window fails the bench, so the second run is not made after the first is refused.
    runs = []
    for index, visits in enumerate(visit_groups(code)):
        results = run(f"Tuning visits {index}", header, netlist, folder / f"visits{index}", vdd, visits)
        runs.append((visits, results, {visit: f for visit, (f, _, _) in zip(visits, results)}))
    (_, _, msb), (visits, results, frequency) = runs

    # Drive the array alone at the tank swing of the middle visit
    f_mid, swing_mid, common_mid = results[visits.index((code, 64))]
    deck, period, slot = array.deck("Tuning array", header, netlist, f_mid, swing_mid, common_mid,
                                    [0, 127], vdd, slot_periods=6)
    ngspice.run(deck, folder / "array", "array")
    record = array.read(folder / "array")
    array.check_swing(record, swing_mid)
    capacitance = array.capacitance(record, period, slot, 2, measured_periods=4)
    print(f"tuning: array {capacitance[0] * 1e15:.4f} fF at fine 0, {capacitance[1] * 1e15:.4f} fF at fine 127",
          file=sys.stderr)

    print(f"code = {code}")
    for name, value in figures(code, frequency, msb, capacitance, inductance).items():
        print(f"{name} = {value:.6g}")
    print(f"wrong_steps = {sum(wrong_steps(visits, results) for visits, results, _ in runs)}")


if __name__ == "__main__":
    ngspice.command("tuning", main)
