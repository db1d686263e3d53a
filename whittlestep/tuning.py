# Tuning bench: fine step, overlap and code steps of the whole oscillator

import math
import sys

import numpy as np

from whittlestep import array, measure, ngspice, oscillator, stimulus, waves

TARGET_HZ = 5.8e9
CLOCK = 5e-9          # codes are stepped on a 200 MHz reference clock
FIRST_EDGE = CLOCK / 2
SETTLE = 15e-9        # start-up before the first window
WINDOW = 3e-9         # last part of each 5 ns code slot
SEARCH_CODES = (16, 48)
STOPPED_VPP = 0.1     # a tank swing below this counts as stopped
STEP = 3e-12         # frequency differences of one grid cancel its error


def slots(first_code, visits):
    """Return the code list and the measurement windows of a run.

    The first code holds through start-up; each visit then takes one 5 ns slot
    that starts at a reference clock edge.
    """
    codes = [(0.0, *first_code)]
    windows = [(SETTLE - WINDOW, SETTLE)]
    first = math.ceil((SETTLE - FIRST_EDGE) / CLOCK)
    for index, code in enumerate(visits):
        edge = FIRST_EDGE + CLOCK * (first + index)
        # Change the word half a clock early, so the decoder takes it at the edge
        codes.append((edge - CLOCK / 2, *code))
        windows.append((edge + CLOCK - WINDOW, edge + CLOCK))
    return codes, windows


def window_figures(record, windows):
    """Return frequency, tank swing and common mode of each window; a stopped tank reads nan and 0."""
    results = []
    for start, stop in windows:
        try:
            results.append(oscillator.state(record, start, stop))
        except ValueError:
            results.append((float("nan"), 0.0, float("nan")))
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


def main():
    header, netlist, folder, vdd = ngspice.environment()
    inductance = stimulus.tank_inductance()

    # Find the coarse code nearest 5.8 GHz
    low, high = SEARCH_CODES
    codes, windows = slots((low, 64), [(high, 64)])
    deck = oscillator.deck("Tuning search", header, netlist, vdd, codes, windows[-1][1], STEP, CLOCK, CLOCK / 2)
    ngspice.run(deck, folder / "search", "search")
    search = window_figures(waves.read_wrdata(folder / "search" / "tank.txt", ("vtank", "vcm")), windows)
    code = nearest_code([search[0][0], search[1][0]])
    print(f"tuning: coarse {low} {search[0][0] / 1e9:.4f} GHz, coarse {high} {search[1][0] / 1e9:.4f} GHz, "
          f"nearest code {code}", file=sys.stderr)

    # Visit the fine extremes, row boundaries, coarse neighbours and the MSB step
    visits = [(31, 127), (32, 0), (code - 1, 0), (code, 0), (code, 15), (code, 16),
              (code, 63), (code, 64), (code, 127), (code + 1, 0)]
    codes, windows = slots((31, 0), visits)
    visits = [(31, 0)] + visits
    deck = oscillator.deck("Tuning visits", header, netlist, vdd, codes, windows[-1][1], STEP, CLOCK, CLOCK / 2)
    ngspice.run(deck, folder / "visits", "visits")
    results = window_figures(waves.read_wrdata(folder / "visits" / "tank.txt", ("vtank", "vcm")), windows)
    frequency = {}
    for visit, (f, swing, common) in zip(visits, results):
        frequency[visit] = f
        print(f"tuning: coarse {visit[0]:2d} fine {visit[1]:3d}: {f / 1e9:.5f} GHz, "
              f"tank {swing:.3f} Vpp, common mode {common:.3f} V", file=sys.stderr)

    fine_range = frequency[(code, 0)] - frequency[(code, 127)]
    coarse_steps = [frequency[(code - 1, 0)] - frequency[(code, 0)], frequency[(code, 0)] - frequency[(code + 1, 0)]]
    msb_range = frequency[(31, 0)] - frequency[(31, 127)]
    msb_step = frequency[(31, 0)] - frequency[(32, 0)]

    # Drive the array alone at the tank swing of the middle visit
    f_mid, swing_mid, common_mid = results[visits.index((code, 64))]
    deck, period, slot = array.deck("Tuning array", header, netlist, f_mid, swing_mid, common_mid,
                                    [0, 127], vdd, slot_periods=6)
    ngspice.run(deck, folder / "array", "array")
    record = waves.read_wrdata(folder / "array" / "array.txt", ("vd", "id"))
    array.check_swing(record, swing_mid)
    capacitance = array.capacitance(record, period, slot, 2, measured_periods=4)
    tank_capacitance = 1 / ((2 * np.pi * f_mid) ** 2 * inductance)
    unit_step = (capacitance[1] - capacitance[0]) / 127
    step_hz = f_mid * unit_step / (2 * tank_capacitance)
    print(f"tuning: array {capacitance[0] * 1e15:.4f} fF at fine 0, {capacitance[1] * 1e15:.4f} fF at fine 127, "
          f"tank {tank_capacitance * 1e15:.1f} fF", file=sys.stderr)

    print(f"code = {code}")
    print(f"freq_ghz = {frequency[(code, 64)] / 1e9:.6g}")
    print(f"osc_step_khz = {fine_range / 127 / 1e3:.6g}")
    print(f"step_khz = {step_hz / 1e3:.6g}")
    print(f"step_af = {unit_step * 1e18:.6g}")
    print(f"overlap_mid = {measure.overlap(fine_range, coarse_steps):.6g}")
    print(f"overlap_msb = {measure.overlap(msb_range, [msb_step]):.6g}")
    print(f"wrong_steps = {wrong_steps(visits, results)}")


if __name__ == "__main__":
    ngspice.command("tuning", main)
