# Tuning bench: overlap and fine step

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import numpy as np

from whittlestep import blocks, measure, ngspice, oscillator, stimulus

TARGET_HZ = 5.8e9
STEP = 3e-12
STOPPED_VPP = 0.1

# Oscillator schedule. The first window opens where the settling bench reads
# the kicked frequency within 0.3 MHz of its final value at every corner
# (12 ns) and within 0.1 MHz at tt and fast_hot, with the pair-node loop.
START = 16e-9
WINDOW = 2e-9
SETUP = 0.5e-9

# Holds after a change. The cells that turn off at a coarse change have
# their plates pulled up through about 120 kOhm, so they take far longer
# than a fine change.
HOLD_FINE = 2e-9
HOLD_COARSE = 10e-9

RUN_A = [(32, 0), (31, 0), (31, 127)]

# Run A is made as two oscillators side by side, so that the block runs and
# run B can follow the first visit while the fine range at coarse 31 is
# still being simulated. Both start from the kick with their codes held from
# time zero, so each visit is read exactly as in one run.
KICK_RUN = RUN_A[:1]
RANGE_RUN = RUN_A[1:]

# Settling read in run A. The kicked frequency 20 ns after the kick and the
# frequency 5 ns after the change of 127 fine codes are each read in three
# equally spaced windows, and their offset from the final frequency is
# extrapolated from the two changes between them. Neither check window is
# refused for drift, because its offset is the figure.
KICK_CHECK = 20e-9
KICK_START = 24e-9
FINE_CHECK = 5e-9
FINE_SPACING = 3.5e-9

# Changes between settling windows within this are the scatter of a 2 ns
# window's frequency on the simulator's grid, about 10 kHz one sigma.
SETTLE_FLOOR_HZ = 30e3
FINE_CODES = (0, 64, 127)
COARSE_CODES = 64
MSB = 32

# The prediction leaves out the core's capacitance, which follows the swing
# as the code moves away from 32, so it can miss by one code. Run B is then
# made again once at the neighbour that its own reading places nearer. The
# bank's steps move by under 0.001 fF between the swings of the runs, so
# that choice takes the bank of run A's blocks, and the blocks are run at
# the swing of the last run B alone.
RUN_B_LIMIT = 2


def run_b_visits(code):
    return [(code, fine) for fine in FINE_CODES]


class Reading(NamedTuple):
    frequency: float
    swing: float
    common: float
    stopped: bool = False


class Blocks(NamedTuple):
    bank: np.ndarray
    fine: dict


def schedule(visits, start=START):
    """Return the coarse and fine word changes, the clock edges and the window of each visit.

    Every change is made as the previous window ends. A fine word is loaded
    by a clock pulse SETUP later, and never sooner than one clock period
    after the pulse before, so no source moves and no clock edge falls
    inside a window. A coarse change made with a fine change lands on the
    same clock edge.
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
        change = free
        hold = 0.0
        if visit[1] != previous[1]:
            change = max(free + SETUP, edges[-1] + oscillator.CLOCK)
            fine.append((free, visit[1]))
            edges.append(change)
            hold = HOLD_FINE
        if visit[0] != previous[0]:
            coarse.append((change, visit[0]))
            hold = HOLD_COARSE
        if hold == 0.0:
            raise ValueError(f"visit {visit} repeats the visit before it")
        windows.append((change + hold, change + hold + WINDOW))
    return coarse, fine, edges, windows


def late_swing(record, start, stop):
    """Return the tank's peak-to-peak over the second half of a window."""
    time = record["time"]
    inside = (time >= 0.5 * (start + stop)) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 samples in the second half of [{start:.4g}, {stop:.4g}]")
    tank = record["vtank"][inside]
    return float(tank.max() - tank.min())


def read_window(record, start, stop, fine, vdd):
    """Return the reading of one window, which reads as stopped when its late swing is below STOPPED_VPP.

    A window that still moves, or whose lines do not hold the fine code,
    is refused.
    """
    missing = [name for name in ("time",) + oscillator.VECTORS if name not in record and name != "vout"]
    if missing:
        raise ValueError(f"the record has no {', '.join(missing)}")
    swing = late_swing(record, start, stop)
    if swing < STOPPED_VPP:
        time = record["time"]
        measure.check_lines(time, {index: record[f"th{index}"] for index in oscillator.LINES}, fine, vdd, start, stop)
        return Reading(math.nan, swing, measure.time_mean(time, record["vcm"], start, stop), True)
    return Reading(*oscillator.state(record, start, stop, fine, vdd))


def read_run(name, record, visits, windows, vdd):
    """Return the reading of every visit, after reporting each window.

    A stopped tank is a reading of its own. Every refused window is
    reported before the run fails on the first.
    """
    readings, refused = {}, []
    for (start, stop), (coarse_code, fine_code) in zip(windows, visits):
        label = f"{name} coarse {coarse_code:2d} fine {fine_code:3d} in {start * 1e9:.1f} to {stop * 1e9:.1f} ns"
        try:
            reading = read_window(record, start, stop, fine_code, vdd)
        except ValueError as error:
            refused.append(f"{label}: {error}")
            print(f"tuning: {refused[-1]}", file=sys.stderr)
            continue
        readings[(coarse_code, fine_code)] = reading
        if reading.stopped:
            print(f"tuning: {label}: tank stopped, {reading.swing:.3f} Vpp", file=sys.stderr)
        else:
            print(f"tuning: {label}: {reading.frequency / 1e9:.5f} GHz, tank {reading.swing:.3f} Vpp, "
                  f"common mode {reading.common:.3f} V", file=sys.stderr)
    if refused:
        raise ValueError(f"{len(refused)} of {len(windows)} windows refused, first {refused[0]}")
    return readings


def settling_windows(kind, visits, windows, edges):
    """Return the three windows of a settling check: after the kick, or after the last visit's change of 127 codes."""
    if kind == "kick":
        spacing = (windows[0][0] - KICK_CHECK) / 2
        if spacing < WINDOW * (1 - 1e-6):
            raise ValueError("the kick's check windows overlap the first visit's window")
        return [(KICK_CHECK + index * spacing, KICK_CHECK + index * spacing + WINDOW) for index in range(2)] \
            + [windows[0]]
    if kind != "fine":
        raise ValueError(f"no settling check is called {kind!r}")
    if len(visits) < 2 or visits[-1][0] != visits[-2][0] or abs(visits[-1][1] - visits[-2][1]) != 127:
        raise ValueError(f"the last visits {visits[-2:]} are no change of 127 fine codes")
    load = max(edge for edge in edges if edge < windows[-1][0])
    starts = [load + FINE_CHECK + index * FINE_SPACING for index in range(3)]
    return [(start, start + WINDOW) for start in starts]


def settled_offset(first, middle, last, floor=SETTLE_FLOOR_HZ):
    """Return how far the first of three equally spaced frequencies lies from where they settle, in Hz.

    An exponential settling moves by a first change and then by ratio r of
    it, so the first frequency lies first change / (1 - r) from the end.
    Where the second change is within the floor, the frequencies have
    settled to the scatter of a window, and the offset is the larger of the
    two spans from the first plus that change. A second change beyond the
    floor that turns back or does not shrink is no settling, and fails.
    """
    values = [float(value) for value in (first, middle, last)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"settling frequencies {values} are not all finite")
    near, far = values[0] - values[1], values[1] - values[2]
    if abs(far) <= floor:
        return max(abs(near), abs(values[0] - values[2])) + abs(far)
    if near * far > 0 and abs(far) < abs(near):
        return abs(near) / (1 - far / near)
    raise ValueError(f"the frequency moves by {near / 1e3:+.1f} and then {far / 1e3:+.1f} kHz, which is no settling")


def settling_offset(record, code, windows, vdd):
    """Return the settling offset of a record over its three windows, which must hold the fine code."""
    time = record["time"]
    values = []
    for start, stop in windows:
        measure.check_lines(time, {index: record[f"th{index}"] for index in oscillator.LINES}, code, vdd, start, stop)
        values.append(measure.frequency(time, record["vtank"], start, stop))
    print(f"tuning: settling windows from {windows[0][0] * 1e9:.1f} ns read "
          f"{', '.join(f'{value / 1e9:.6f}' for value in values)} GHz", file=sys.stderr)
    return settled_offset(*values)


def visit(name, header, netlist, folder, vdd, visits, settle=None, start=START):
    """Run the oscillator once through visits and return the reading of each.

    With settle set to "kick" or "fine", the run goes on to that check's
    windows, and its offset is returned beside the readings, or None where
    the frequency shows no settling.
    """
    coarse, fine, edges, windows = schedule(visits, start)
    stop = windows[-1][1]
    if settle:
        checks = settling_windows(settle, visits, windows, edges)
        stop = max(stop, checks[-1][1])
    deck = oscillator.deck(f"Tuning {name}", header, netlist, vdd, coarse, fine, stop, STEP, edges)
    ngspice.run(deck, folder, "tank")
    record = oscillator.read(folder)
    readings = read_run(name, record, visits, windows, vdd)
    if not settle:
        return readings
    code = visits[0][1] if settle == "kick" else visits[-1][1]
    try:
        offset = settling_offset(record, code, checks, vdd)
    except ValueError as error:
        print(f"tuning: {name}: {error}, so its settling figure is not given", file=sys.stderr)
        offset = None
    return readings, offset


def wrong_steps(runs):
    """Count the visited steps where frequency did not fall, and the runs whose tank stopped.

    runs holds (visits, readings) pairs. Successive visits of a run differ
    in one word, and frequency must fall as that word rises. A step that
    ends on a stopped window is left out, because its run is counted.
    """
    count = 0
    for visits, readings in runs:
        if any(readings[code].stopped for code in visits):
            count += 1
        for previous, code in zip(visits, visits[1:]):
            moves = [word for word in (0, 1) if previous[word] != code[word]]
            if len(moves) != 1:
                raise ValueError(f"visits {previous} and {code} do not differ in exactly one word")
            if readings[previous].stopped or readings[code].stopped:
                continue
            rise = code[moves[0]] > previous[moves[0]]
            fall = readings[code].frequency < readings[previous].frequency
            if rise != fall:
                count += 1
    return count


def check_blocks(blocks):
    """Return the blocks with the bank as an array, failing unless every capacitance is there and finite."""
    try:
        bank = np.asarray(blocks.bank, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the bank's code capacitances are not numbers") from None
    if bank.shape != (COARSE_CODES,):
        raise ValueError(f"the bank holds {bank.size} code capacitances, not {COARSE_CODES}")
    if not np.all(np.isfinite(bank)):
        raise ValueError("the bank holds a capacitance that is not finite")
    fine = {}
    for code in FINE_CODES:
        if code not in blocks.fine:
            raise ValueError(f"the array has no capacitance at fine {code}")
        value = float(blocks.fine[code])
        if not math.isfinite(value):
            raise ValueError(f"the array's capacitance at fine {code} is not finite")
        fine[code] = value
    return Blocks(bank, fine)


def resonance(capacitance, inductance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def frequency_of(readings, code):
    """Return the frequency of a visit, failing where it is missing or stopped."""
    if code not in readings:
        raise ValueError(f"coarse {code[0]} fine {code[1]} was not read")
    frequency = readings[code].frequency
    if readings[code].stopped or not math.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"coarse {code[0]} fine {code[1]} has no frequency")
    return frequency


def predict(frequency, inductance, blocks):
    """Return the frequency of every coarse code at fine 64 from a reading at coarse 32, fine 0.

    The tank capacitance at the reading moves by the bank's and the array's
    differences.
    """
    blocks = check_blocks(blocks)
    tank = measure.tank_capacitance(frequency, inductance)
    array_difference = blocks.fine[64] - blocks.fine[0]
    capacitance = tank + blocks.bank - blocks.bank[MSB] + array_difference
    if np.any(capacitance <= 0):
        raise ValueError("the predicted tank capacitance is not positive at every code")
    return np.array([resonance(value, inductance) for value in capacitance])


def nearest_code(predicted):
    """Return the coarse code whose predicted frequency is nearest the target."""
    predicted = np.asarray(predicted, dtype=float)
    if predicted.shape != (COARSE_CODES,) or not np.all(np.isfinite(predicted)):
        raise ValueError(f"expected {COARSE_CODES} finite predicted frequencies")
    code = int(np.argmin(np.abs(predicted - TARGET_HZ)))
    if not 1 <= code <= COARSE_CODES - 2:
        raise ValueError(f"the code nearest {TARGET_HZ / 1e9} GHz would be {code}, which has only one neighbour")
    return code


def neighbours(code, frequency, inductance, blocks):
    """Return the frequencies of coarse code - 1 and code + 1, placed by the bank's steps from a reading at code."""
    blocks = check_blocks(blocks)
    tank = measure.tank_capacitance(frequency, inductance)
    return tuple(resonance(tank + blocks.bank[other] - blocks.bank[code], inductance) for other in (code - 1, code + 1))


def nearer_code(code, frequency, inductance, blocks):
    """Return code, or the neighbour that the bank's steps from the reading at code place nearer the target."""
    best, miss = code, abs(frequency - TARGET_HZ)
    for other, placed in zip((code - 1, code + 1), neighbours(code, frequency, inductance, blocks)):
        if abs(placed - TARGET_HZ) < miss:
            best, miss = other, abs(placed - TARGET_HZ)
    return best


def check_nearest(code, frequency, inductance, blocks):
    """Fail unless the reading at code, fine 64, is nearer the target than both neighbours."""
    nearer = nearer_code(code, frequency, inductance, blocks)
    if nearer != code:
        placed = dict(zip((code - 1, code + 1), neighbours(code, frequency, inductance, blocks)))[nearer]
        raise ValueError(f"coarse {code} fine 64 reads {frequency / 1e9:.5f} GHz, but coarse {nearer} "
                         f"would read {placed / 1e9:.5f} GHz, nearer {TARGET_HZ / 1e9} GHz")


def fine_range(blocks):
    return blocks.fine[127] - blocks.fine[0]


def overlap_mid(code, blocks):
    """Return the array's range over the larger of the bank's steps next to code."""
    blocks = check_blocks(blocks)
    steps = [blocks.bank[code] - blocks.bank[code - 1], blocks.bank[code + 1] - blocks.bank[code]]
    return measure.overlap(fine_range(blocks), steps, measure.RISING)


def overlap_msb(blocks):
    """Return the array's range over the bank's step from 31 to 32."""
    blocks = check_blocks(blocks)
    return measure.overlap(fine_range(blocks), [blocks.bank[MSB] - blocks.bank[MSB - 1]], measure.RISING)


def osc_overlap_msb(readings):
    """Return the oscillator's fine range at coarse 31 over its step from 31 to 32."""
    start = frequency_of(readings, (31, 0))
    return measure.overlap(frequency_of(readings, (31, 127)) - start,
                           [frequency_of(readings, (32, 0)) - start], measure.FALLING)


def osc_step_hz(code, readings):
    """Return the oscillator's mean fine step at code, positive for a fall."""
    return -(frequency_of(readings, (code, 127)) - frequency_of(readings, (code, 0))) / 127


def figures(code, run_a, run_b, blocks_a, blocks_b, inductance):
    """Return the tuning figures from the readings of both runs and the block runs beside each."""
    blocks_b = check_blocks(blocks_b)
    middle = frequency_of(run_b, (code, 64))
    unit_step = fine_range(blocks_b) / 127
    tank = measure.tank_capacitance(middle, inductance)
    return {
        "code": code,
        "freq_ghz": middle * 1e-9,
        "tank_ff": tank * 1e15,
        "step_af": unit_step * 1e18,
        "step_khz": measure.step_hz(middle, unit_step, tank) * 1e-3,
        "osc_step_khz": osc_step_hz(code, run_b) * 1e-3,
        "overlap_mid": overlap_mid(code, blocks_b),
        "overlap_msb": overlap_msb(blocks_a),
        "osc_overlap_msb": osc_overlap_msb(run_a),
    }


def block_results(copies, array_values):
    """Return the bank at all 64 codes and the array at FINE_CODES from the block run's values."""
    try:
        array_values = [float(value) for value in array_values]
    except (TypeError, ValueError):
        raise ValueError("the array's capacitances are not numbers") from None
    if len(array_values) != len(FINE_CODES):
        raise ValueError(f"{len(array_values)} array capacitances for fine codes {FINE_CODES}")
    return check_blocks(Blocks(blocks.bank_codes(copies), dict(zip(FINE_CODES, array_values))))


def stops(name, readings):
    return [f"{name} coarse {code[0]} fine {code[1]}" for code, reading in readings.items() if reading.stopped]


def block_runs(name, header, netlist, folder, vdd, reading, code):
    """Run the bank and the array at a reading's swing, common mode and frequency."""
    copies, array_values = blocks.run(header, netlist, folder, reading.frequency, reading.swing, reading.common, vdd,
                                      FINE_CODES)
    result = block_results(copies, array_values)
    steps = ", ".join(f"{(result.bank[other + 1] - result.bank[other]) * 1e15:.4f}" for other in (code - 1, code))
    print(f"tuning: blocks at {name}: bank {result.bank[code] * 1e15:.4f} fF at coarse {code}, steps {steps} fF "
          f"to and from it; array {', '.join(f'{value * 1e15:.4f}' for value in result.fine.values())} fF "
          f"at fine {', '.join(str(fine) for fine in FINE_CODES)}", file=sys.stderr)
    return result


def print_offset(name, offset):
    if offset is not None:
        print(f"{name} = {offset * 1e-6:.4g}")


def main():
    header, netlist, folder, vdd = ngspice.environment()
    inductance = stimulus.tank_inductance()

    # Run A: the kick at coarse 32 beside the fine range at coarse 31
    with ThreadPoolExecutor(max_workers=1) as pool:
        range_future = pool.submit(visit, "run A2", header, netlist, folder / "run_a2", vdd, RANGE_RUN, "fine")
        kick_run, kick_offset = visit("run A1", header, netlist, folder / "run_a1", vdd, KICK_RUN, "kick",
                                      KICK_START)
        print_offset("kick_offset_mhz", kick_offset)
        stopped = stops("run A1", kick_run)
        if stopped:
            print(f"wrong_steps = {wrong_steps([(KICK_RUN, kick_run)])}")
            raise ValueError(f"tank stopped at {', '.join(stopped)}, so run B is not made")

        # Predict the code nearest 5.8 GHz from the blocks at run A's swing
        blocks_a = block_runs("run A", header, netlist, folder / "blocks_a", vdd, kick_run[(32, 0)], MSB)
        predicted = predict(kick_run[(32, 0)].frequency, inductance, blocks_a)
        code = nearest_code(predicted)
        print(f"tuning: coarse {code - 1}, {code}, {code + 1} at fine 64 predicted at "
              f"{', '.join(f'{value / 1e9:.5f}' for value in predicted[code - 1:code + 2])} GHz", file=sys.stderr)

        # Run B: that code at fine 0, 64 and 127, and once more at a nearer neighbour
        predicted_code = code
        runs_b = []
        for attempt in range(1, RUN_B_LIMIT + 1):
            name = "run B" if attempt == 1 else f"run B{attempt}"
            label = name.replace(" ", "_").lower()
            visits_b = run_b_visits(code)
            run_b = visit(name, header, netlist, folder / label, vdd, visits_b)
            runs_b.append((visits_b, run_b))
            stopped = stops(name, run_b)
            if stopped:
                range_run, _ = range_future.result()
                print(f"wrong_steps = {wrong_steps([(RUN_A, {**kick_run, **range_run})] + runs_b)}")
                raise ValueError(f"tank stopped at {', '.join(stopped)}")
            nearer = nearer_code(code, run_b[(code, 64)].frequency, inductance, blocks_a)
            if nearer == code or attempt == RUN_B_LIMIT:
                break
            print(f"tuning: coarse {nearer} is nearer {TARGET_HZ / 1e9} GHz than the predicted {code}, "
                  f"so run B is made again there", file=sys.stderr)
            code = nearer

        # Check the code against its neighbours with the blocks at the last run B's swing
        middle = run_b[(code, 64)]
        blocks_b = block_runs(name, header, netlist, folder / "blocks_b", vdd, middle, code)
        range_run, fine_offset = range_future.result()

    print_offset("fine_offset_mhz", fine_offset)
    run_a = {**kick_run, **range_run}
    runs = [(RUN_A, run_a)] + runs_b
    print(f"wrong_steps = {wrong_steps(runs)}")
    stopped = stops("run A2", range_run)
    if stopped:
        raise ValueError(f"tank stopped at {', '.join(stopped)}")
    print(f"prediction_miss = {abs(code - predicted_code)}")

    below, above = neighbours(code, middle.frequency, inductance, blocks_b)
    print(f"tuning: coarse {code - 1} and {code + 1} at fine 64 placed at {below / 1e9:.5f} and "
          f"{above / 1e9:.5f} GHz", file=sys.stderr)
    check_nearest(code, middle.frequency, inductance, blocks_b)

    results = figures(code, run_a, run_b, blocks_a, blocks_b, inductance)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    if results["overlap_msb"] > 0:
        difference = results["osc_overlap_msb"] / results["overlap_msb"] - 1
        print(f"tuning: the oscillator's MSB overlap is {difference:+.2%} from the blocks'", file=sys.stderr)


if __name__ == "__main__":
    ngspice.command("tuning", main)
