# Tuning bench tests on hand-worked cases and synthetic runs

import math

import numpy as np
import pytest

from whittlestep import measure, oscillator, tuning

VDD = 1.2
GRID = 2e-12

# 500 fF of tank at 5.8 GHz
INDUCTANCE = 1 / ((2 * math.pi * 5.8e9) ** 2 * 500e-15)


def bank(step=2e-15, below=None, above=None, code=39, msb_step=None):
    """A bank of even steps from 70 fF, with the steps next to code and the MSB step set apart."""
    steps = np.full(63, step)
    if below is not None:
        steps[code - 1] = below
    if above is not None:
        steps[code] = above
    if msb_step is not None:
        steps[tuning.MSB - 1] = msb_step
    return 70e-15 + np.concatenate(([0.0], np.cumsum(steps)))


def blocks(unit=50e-18, **bank_steps):
    fine = {code: 1.0e-12 + code * unit for code in tuning.FINE_CODES}
    return tuning.Blocks(bank(**bank_steps), fine)


def reading(frequency, swing=1.5):
    return tuning.Reading(frequency, swing, 0.6)


def stopped():
    return tuning.Reading(math.nan, 0.02, 0.6, True)


def hand_run_a():
    # Fine range -40 MHz at coarse 31, MSB step -12 MHz
    return {(32, 0): 5.833e9, (31, 0): 5.845e9, (31, 127): 5.805e9}


def hand_run_b(code=39):
    return {(code, 0): 5.820e9, (code, 64): 5.800e9, (code, 127): 5.780e9}


def readings(frequencies):
    return {code: reading(value) for code, value in frequencies.items()}


# Prediction of the code nearest 5.8 GHz

def test_prediction_of_a_hand_worked_bank():
    # 483 fF at coarse 32 fine 0, 2 fF per coarse code, 3 fF from fine 0 to 64:
    # coarse c at fine 64 holds 486 + 2 (c - 32) fF, so 500 fF at coarse 39
    frequency = 5.8e9 * math.sqrt(500 / 483)
    predicted = tuning.predict(frequency, INDUCTANCE, blocks(unit=3e-15 / 64))
    print(f"tuning: predicted {predicted[38] / 1e9:.5f}, {predicted[39] / 1e9:.5f}, {predicted[40] / 1e9:.5f} GHz")
    assert predicted[39] == pytest.approx(5.8e9, rel=1e-12)
    assert predicted[38] == pytest.approx(5.8e9 * math.sqrt(500 / 498), rel=1e-12)
    assert predicted[40] == pytest.approx(5.8e9 * math.sqrt(500 / 502), rel=1e-12)
    assert predicted[32] == pytest.approx(5.8e9 * math.sqrt(500 / 486), rel=1e-12)
    assert tuning.nearest_code(predicted) == 39


def test_prediction_takes_the_nearer_side():
    # 0.8 fF off keeps coarse 39 nearest, 1.2 fF off moves it to the neighbour on that side
    for offset, code in ((-0.8e-15, 39), (-1.2e-15, 40), (0.8e-15, 39), (1.2e-15, 38)):
        frequency = tuning.resonance(483e-15 + offset, INDUCTANCE)
        predicted = tuning.predict(frequency, INDUCTANCE, blocks(unit=3e-15 / 64))
        print(f"tuning: {offset * 1e15:+.1f} fF picks coarse {tuning.nearest_code(predicted)}")
        assert tuning.nearest_code(predicted) == code


def test_prediction_fails_at_the_end_of_the_coarse_range():
    # 5.8 GHz beyond coarse 63
    predicted = tuning.predict(6.5e9, INDUCTANCE, blocks())
    with pytest.raises(ValueError, match="one neighbour"):
        tuning.nearest_code(predicted)


def test_run_b_accepts_the_nearest_code():
    tuning.check_nearest(39, 5.8e9, INDUCTANCE, blocks())
    tuning.check_nearest(39, 5.8045e9, INDUCTANCE, blocks())
    below, above = tuning.neighbours(39, 5.8e9, INDUCTANCE, blocks())
    print(f"tuning: neighbours {below / 1e9:.5f} and {above / 1e9:.5f} GHz")
    assert below == pytest.approx(5.8e9 * math.sqrt(500 / 498), rel=1e-12)
    assert above == pytest.approx(5.8e9 * math.sqrt(500 / 502), rel=1e-12)


@pytest.mark.parametrize("frequency", [5.8125e9, 5.7875e9])
def test_run_b_fails_on_a_wrongly_predicted_code(frequency):
    # One coarse step is about 11.6 MHz, so a neighbour is nearer on either side
    with pytest.raises(ValueError, match="nearer"):
        tuning.check_nearest(39, frequency, INDUCTANCE, blocks())


@pytest.mark.parametrize("frequency, code", [(5.8125e9, 40), (5.7875e9, 38), (5.8045e9, 39), (5.7955e9, 39)])
def test_run_b_moves_to_the_neighbour_placed_nearer(frequency, code):
    # Above the target a higher code, with more capacitance, comes nearer
    assert tuning.nearer_code(39, frequency, INDUCTANCE, blocks()) == code


# Block results

def test_block_results_build_every_code_from_seven_copies():
    # Every bit off at 70 fF, bit b on alone adds 2^b * 2 fF
    copies = [70e-15] + [70e-15 + 2 ** bit * 2e-15 for bit in range(6)]
    result = tuning.block_results(copies, [1.0e-12, 1.0032e-12, 1.00635e-12])
    assert result.bank == pytest.approx(bank(), rel=1e-12)
    assert result.fine == {0: 1.0e-12, 64: 1.0032e-12, 127: 1.00635e-12}


@pytest.mark.parametrize("copies, array_values", [
    ([70e-15] * 6, [1e-12, 1e-12, 1e-12]),
    ([70e-15] * 7, [1e-12, 1e-12]),
    ([70e-15] * 6 + [math.nan], [1e-12, 1e-12, 1e-12]),
    ([70e-15] * 7, [1e-12, "x", 1e-12]),
])
def test_block_results_refuse_garbled_values(copies, array_values):
    with pytest.raises(ValueError):
        tuning.block_results(copies, array_values)


# Figures

@pytest.mark.parametrize("below, above", [(2.0e-15, 2.5e-15), (2.5e-15, 2.0e-15)])
def test_figures_of_a_hand_worked_case(below, above):
    # 50 aF units at 5.8 GHz with 500 fF of tank: 5.8e9 * 50e-18 / 1e-12 = 290 kHz.
    # 6.35 fF of fine range over 2.5 fF and over a 2.0 fF MSB step.
    result = tuning.figures(39, readings(hand_run_a()), readings(hand_run_b()),
                            blocks(msb_step=2.0e-15), blocks(below=below, above=above), INDUCTANCE)
    print(f"tuning: {result}")
    assert result["code"] == 39
    assert result["freq_ghz"] == pytest.approx(5.8, rel=1e-12)
    assert result["tank_ff"] == pytest.approx(500.0, rel=1e-12)
    assert result["step_af"] == pytest.approx(50.0, rel=1e-9)
    assert result["step_khz"] == pytest.approx(290.0, rel=1e-9)
    assert result["osc_step_khz"] == pytest.approx(40e3 / 127, rel=1e-9)
    assert result["overlap_mid"] == pytest.approx(2.54, rel=1e-9)
    assert result["overlap_msb"] == pytest.approx(3.175, rel=1e-9)
    assert result["osc_overlap_msb"] == pytest.approx(40 / 12, rel=1e-9)


def test_msb_overlap_takes_run_a_blocks_and_mid_overlap_run_b():
    result = tuning.figures(39, readings(hand_run_a()), readings(hand_run_b()),
                            blocks(unit=40e-18, msb_step=2.0e-15), blocks(unit=50e-18), INDUCTANCE)
    assert result["overlap_msb"] == pytest.approx(127 * 40e-18 / 2.0e-15, rel=1e-9)
    assert result["overlap_mid"] == pytest.approx(127 * 50e-18 / 2.0e-15, rel=1e-9)


def test_a_reversed_coarse_step_gives_no_overlap():
    assert tuning.overlap_mid(39, blocks(below=2.0e-15, above=-0.5e-15)) == 0
    assert tuning.overlap_mid(39, blocks(below=-0.5e-15, above=2.0e-15)) == 0
    assert tuning.overlap_msb(blocks(msb_step=-2.0e-15)) == 0
    frequencies = hand_run_a()
    frequencies[(32, 0)] = 5.850e9
    assert tuning.osc_overlap_msb(readings(frequencies)) == 0


def test_a_fine_range_of_the_wrong_sign():
    falling = blocks(unit=-50e-18)
    assert tuning.overlap_mid(39, falling) == 0
    assert tuning.overlap_msb(falling) == 0
    result = tuning.figures(39, readings(hand_run_a()), readings(hand_run_b()), falling, falling, INDUCTANCE)
    assert result["step_khz"] == pytest.approx(-290.0, rel=1e-9)

    # An oscillator whose frequency rises with the fine code
    frequencies = hand_run_a()
    frequencies[(31, 127)] = 5.885e9
    assert tuning.osc_overlap_msb(readings(frequencies)) == 0
    rising = hand_run_b()
    rising[(39, 127)] = 5.840e9
    assert tuning.osc_step_hz(39, readings(rising)) == pytest.approx(-20e6 / 127, rel=1e-9)


@pytest.mark.parametrize("garble", ["short", "nan", "text", "no fine 64", "nan fine"])
def test_garbled_blocks_fail(garble):
    good = blocks()
    broken = {
        "short": tuning.Blocks(good.bank[:63], good.fine),
        "nan": tuning.Blocks(np.where(np.arange(64) == 5, math.nan, good.bank), good.fine),
        "text": tuning.Blocks(["x"] * 64, good.fine),
        "no fine 64": tuning.Blocks(good.bank, {0: 1e-12, 127: 1.006e-12}),
        "nan fine": tuning.Blocks(good.bank, {**good.fine, 127: math.nan}),
    }[garble]
    for check in (lambda: tuning.predict(5.9e9, INDUCTANCE, broken),
                  lambda: tuning.overlap_mid(39, broken),
                  lambda: tuning.overlap_msb(broken),
                  lambda: tuning.check_nearest(39, 5.8e9, INDUCTANCE, broken)):
        with pytest.raises(ValueError):
            check()


def test_missing_or_stopped_visits_fail_the_figures():
    run_b = readings(hand_run_b())
    del run_b[(39, 127)]
    with pytest.raises(ValueError, match="not read"):
        tuning.osc_step_hz(39, run_b)
    run_a = readings(hand_run_a())
    run_a[(31, 127)] = stopped()
    with pytest.raises(ValueError, match="no frequency"):
        tuning.osc_overlap_msb(run_a)
    with pytest.raises(ValueError):
        tuning.predict(math.nan, INDUCTANCE, blocks())


# Wrong steps

def test_wrong_steps_of_good_runs():
    runs = [(tuning.RUN_A, readings(hand_run_a())), (tuning.run_b_visits(39), readings(hand_run_b()))]
    assert tuning.wrong_steps(runs) == 0


@pytest.mark.parametrize("code, frequency", [((32, 0), 5.850e9), ((31, 127), 5.846e9)])
def test_wrong_steps_counts_a_run_a_step_that_does_not_fall(code, frequency):
    frequencies = hand_run_a()
    frequencies[code] = frequency
    assert tuning.wrong_steps([(tuning.RUN_A, readings(frequencies))]) == 1


@pytest.mark.parametrize("code, frequency, count", [((39, 64), 5.825e9, 1), ((39, 64), 5.775e9, 1),
                                                    ((39, 127), 5.805e9, 1), ((39, 0), 5.770e9, 1)])
def test_wrong_steps_counts_each_run_b_step(code, frequency, count):
    frequencies = hand_run_b()
    frequencies[code] = frequency
    assert tuning.wrong_steps([(tuning.run_b_visits(39), readings(frequencies))]) == count


def test_wrong_steps_counts_a_reversed_fine_range_twice():
    frequencies = {(39, 0): 5.780e9, (39, 64): 5.800e9, (39, 127): 5.820e9}
    assert tuning.wrong_steps([(tuning.run_b_visits(39), readings(frequencies))]) == 2


def test_wrong_steps_counts_a_stopped_tank_once_per_run():
    run_a = readings(hand_run_a())
    run_a[(31, 127)] = stopped()
    run_b = readings(hand_run_b())
    run_b[(39, 0)] = stopped()
    run_b[(39, 127)] = stopped()
    assert tuning.wrong_steps([(tuning.RUN_A, run_a)]) == 1
    assert tuning.wrong_steps([(tuning.RUN_A, run_a), (tuning.run_b_visits(39), run_b)]) == 2


def test_wrong_steps_refuses_visits_that_move_both_words():
    with pytest.raises(ValueError, match="exactly one word"):
        tuning.wrong_steps([([(32, 0), (31, 127)], readings({(32, 0): 5.83e9, (31, 127): 5.80e9}))])


# Schedule

@pytest.mark.parametrize("visits", [tuning.RUN_A, tuning.run_b_visits(39), tuning.run_b_visits(31)])
def test_schedule_keeps_changes_and_clock_out_of_the_windows(visits):
    coarse_changes, fine_changes, edges, windows = tuning.schedule(visits)
    print(f"tuning: windows {[(round(a * 1e9, 2), round(b * 1e9, 2)) for a, b in windows]} ns, "
          f"edges {[round(edge * 1e9, 2) for edge in edges]} ns")
    assert len(windows) == len(visits)
    changes = [time for time, _ in coarse_changes[1:] + fine_changes[1:]]

    # The decoder is clocked no faster than 250 MHz and each fine word is set up before its edge
    assert edges[:oscillator.LOAD_EDGES] == oscillator.start_edges()
    assert np.all(np.diff(edges) >= oscillator.CLOCK - 1e-15)
    for time, _ in fine_changes[1:]:
        load = min(edge for edge in edges if edge > time)
        assert load - time >= tuning.SETUP - 1e-15

    # No source change and no clock pulse inside a window
    pulse = 0.5e-9 + 2 * 50e-12
    for start, stop in windows:
        assert stop - start == pytest.approx(tuning.WINDOW)
        assert not any(start + 1e-15 < change < stop - 1e-15 for change in changes)
        assert not any(start < edge + pulse and edge < stop for edge in edges)

    # Every window follows its hold
    assert windows[0][0] == pytest.approx(tuning.START)
    for index in range(1, len(visits)):
        coarse_moved = visits[index][0] != visits[index - 1][0]
        hold = tuning.HOLD_COARSE if coarse_moved else tuning.HOLD_FINE
        latest = max([change for change in changes if change < windows[index][0]]
                     + [edge for edge in edges if edge < windows[index][0]])
        assert windows[index][0] - latest == pytest.approx(hold)


def test_schedule_lengths():
    # 46.5 ns for run A and 39 ns for run B from a first window at 28 ns
    stop_a = tuning.schedule(tuning.RUN_A)[3][-1][1]
    stop_b = tuning.schedule(tuning.run_b_visits(39))[3][-1][1]
    print(f"tuning: run A {stop_a * 1e9:.1f} ns, run B {stop_b * 1e9:.1f} ns")
    assert stop_a == pytest.approx(tuning.START + 18.5e-9)
    assert stop_b == pytest.approx(tuning.START + 11e-9)
    assert stop_a < 47e-9 and stop_b < 40e-9


def test_schedule_refuses_a_repeated_visit():
    with pytest.raises(ValueError, match="repeats"):
        tuning.schedule([(32, 0), (32, 0)])


# Reading a run

def synthetic_run(visits, frequencies, stop_from=None, drift=None):
    """A tank record that holds each visit's frequency from its change on, with lines that follow the fine word.

    The tank dies from stop_from on, and drift (Hz per s) bends the frequency of the last window.
    """
    coarse_changes, fine_changes, edges, windows = tuning.schedule(visits)
    time = np.arange(0, windows[-1][1] + 0.1e-9, GRID)
    frequency = np.full(time.size, frequencies[0])
    for index in range(1, len(visits)):
        frequency[time >= windows[index - 1][1]] = frequencies[index]
    if drift is not None:
        last = time >= windows[-1][0]
        frequency[last] += drift * (time[last] - windows[-1][0])
    phase = 2 * np.pi * np.cumsum(frequency) * GRID
    amplitude = np.full(time.size, 0.75)
    if stop_from is not None:
        amplitude[time >= stop_from] = 0.005
    record = {"time": time, "vtank": amplitude * np.sin(phase), "vcm": np.full(time.size, 0.6)}

    # Load each fine word 0.1 ns after the first edge that follows it
    code = np.zeros(time.size, dtype=int)
    for change, word in fine_changes:
        load = min(edge for edge in edges if edge > change - 1e-15) if change > 0 else oscillator.load_time()
        code[time >= load + 0.1e-9] = word
    for line in oscillator.LINES:
        record[f"th{line}"] = np.where(code > line, VDD, 0.0)
    return record, windows


def test_run_reads_every_window():
    frequencies = [5.833e9, 5.845e9, 5.805e9]
    record, windows = synthetic_run(tuning.RUN_A, frequencies)
    result = tuning.read_run("run A", record, tuning.RUN_A, windows, VDD)
    for code, frequency in zip(tuning.RUN_A, frequencies):
        assert result[code].frequency == pytest.approx(frequency, abs=20e3)
        assert result[code].swing == pytest.approx(1.5, rel=0.01)
        assert not result[code].stopped
    assert tuning.wrong_steps([(tuning.RUN_A, result)]) == 0


def test_run_counts_a_stopped_tank():
    visits = tuning.run_b_visits(39)
    record, windows = synthetic_run(visits, [5.82e9, 5.80e9, 5.78e9], stop_from=windows_stop(visits))
    result = tuning.read_run("run B", record, visits, windows, VDD)
    print(f"tuning: {result}")
    assert result[(39, 127)].stopped
    assert not result[(39, 64)].stopped
    assert tuning.wrong_steps([(visits, result)]) == 1


def windows_stop(visits):
    return tuning.schedule(visits)[3][1][1]


def test_run_refuses_a_window_that_still_moves():
    # 0.4 MHz per ns moves the halves of a 2 ns window apart by 0.4 MHz
    record, windows = synthetic_run(tuning.RUN_A, [5.833e9, 5.845e9, 5.805e9], drift=0.4e15)
    with pytest.raises(ValueError, match="1 of 3 windows refused"):
        tuning.read_run("run A", record, tuning.RUN_A, windows, VDD)


def test_run_refuses_lines_of_another_code():
    record, windows = synthetic_run(tuning.RUN_A, [5.833e9, 5.845e9, 5.805e9])
    record["th126"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError, match="th126"):
        tuning.read_run("run A", record, tuning.RUN_A, windows, VDD)


def test_run_refuses_a_record_that_ends_early():
    record, windows = synthetic_run(tuning.RUN_A, [5.833e9, 5.845e9, 5.805e9])
    short = {name: value[: value.size // 2] for name, value in record.items()}
    with pytest.raises(ValueError):
        tuning.read_run("run A", short, tuning.RUN_A, windows, VDD)


def test_run_refuses_a_record_without_a_line():
    record, windows = synthetic_run(tuning.RUN_A, [5.833e9, 5.845e9, 5.805e9])
    del record["th64"]
    with pytest.raises(ValueError, match="th64"):
        tuning.read_run("run A", record, tuning.RUN_A, windows, VDD)


# Settling checks of run A

def settling_record(profile, stop, load=None):
    """A record whose frequency follows profile(time) and whose lines load fine 127 after load."""
    time = np.arange(0, stop, GRID)
    frequency = profile(time)
    phase = 2 * np.pi * np.cumsum(frequency) * GRID
    record = {"time": time, "vtank": 0.75 * np.sin(phase), "vcm": np.full(time.size, 0.6)}
    code = np.where(time >= load, 127, 0) if load is not None else np.zeros(time.size, dtype=int)
    for line in oscillator.LINES:
        record[f"th{line}"] = np.where(code > line, VDD, 0.0)
    return record


def exponential(final, offset, start, tau):
    """A frequency that is final + offset at start and decays with tau."""
    return lambda time: final + offset * np.exp(-(time - start) / tau)


def windows_kick_first(start):
    return tuning.schedule(tuning.KICK_RUN, start)[3][0]


def test_settling_windows_of_run_a():
    _, _, edges, windows = tuning.schedule(tuning.KICK_RUN, tuning.KICK_START)
    kick = tuning.settling_windows("kick", tuning.KICK_RUN, windows, edges)
    _, _, edges, windows = tuning.schedule(tuning.RANGE_RUN)
    fine = tuning.settling_windows("fine", tuning.RANGE_RUN, windows, edges)
    print(f"tuning: kick windows {kick}, fine windows {fine}")
    spacing = (tuning.KICK_START - 20e-9) / 2
    assert np.ravel(kick) == pytest.approx(20e-9 + np.array([0, 2e-9, spacing, spacing + 2e-9, 2 * spacing,
                                                             2 * spacing + 2e-9]))
    assert kick[-1] == windows_kick_first(tuning.KICK_START)
    load = max(edge for edge in edges if edge < windows[-1][0])
    assert np.ravel(fine) == pytest.approx(load + np.array([5e-9, 7e-9, 8.5e-9, 10.5e-9, 12e-9, 14e-9]))


def test_settling_windows_need_a_change_of_127_codes():
    visits = tuning.run_b_visits(39)
    _, _, edges, windows = tuning.schedule(visits)
    with pytest.raises(ValueError, match="127"):
        tuning.settling_windows("fine", visits, windows, edges)
    with pytest.raises(ValueError):
        tuning.settling_windows("drift", visits, windows, edges)


@pytest.mark.parametrize("offset, tau", [(0.5e6, 8e-9), (-0.5e6, 8e-9), (0.2e6, 2e-9), (-0.35e6, 3e-9)])
def test_settled_offset_of_an_exponential(offset, tau):
    # Windows at 20, 24 and 28 ns: the offset at 20 ns, not its part that decays by 28 ns
    values = [offset * math.exp(-(time - 20e-9) / tau) for time in (20e-9, 24e-9, 28e-9)]
    result = tuning.settled_offset(*(5.8e9 + value for value in values))
    print(f"tuning: offset {offset / 1e3:+.0f} kHz with {tau * 1e9:.0f} ns reads {result / 1e3:.1f} kHz")
    assert result == pytest.approx(abs(offset), rel=0.12)


def test_settled_offset_of_tau_8_ns_fails_the_row():
    # 0.5 MHz at 20 ns with 8 ns: the last window still holds 0.18 MHz of it
    values = [5.8e9 + 0.5e6 * math.exp(-(time - 20e-9) / 8e-9) for time in (20e-9, 24e-9, 28e-9)]
    assert abs(values[0] - values[2]) < 0.35e6
    assert tuning.settled_offset(*values) > 0.45e6


@pytest.mark.parametrize("values", [(5.8e9 + 12e3, 5.8e9 - 10e3, 5.8e9 + 5e3), (5.8e9 - 12e3, 5.8e9 + 10e3, 5.8e9)])
def test_settled_offset_within_the_scatter(values):
    result = tuning.settled_offset(*values)
    assert result == pytest.approx(max(abs(values[0] - values[1]), abs(values[0] - values[2]))
                                   + abs(values[1] - values[2]))
    assert result < 50e3


@pytest.mark.parametrize("values", [(5.8e9, 5.8e9 + 200e3, 5.8e9), (5.8e9, 5.8e9 + 100e3, 5.8e9 + 300e3),
                                    (5.8e9, math.nan, 5.8e9), ("x", 5.8e9, 5.8e9)])
def test_settled_offset_refuses_no_settling_or_a_garbled_input(values):
    with pytest.raises(ValueError):
        tuning.settled_offset(*values)


@pytest.mark.parametrize("kick, tau", [(0.4e6, 2e-9), (-0.6e6, 8e-9)])
def test_settling_offset_of_a_known_kick(kick, tau):
    _, _, edges, windows = tuning.schedule(tuning.KICK_RUN, tuning.KICK_START)
    checks = tuning.settling_windows("kick", tuning.KICK_RUN, windows, edges)
    record = settling_record(exponential(5.83e9, kick, 21e-9, tau), 31e-9)
    offset = tuning.settling_offset(record, 0, checks, VDD)
    # The window from 20 to 22 ns reads about the offset at its middle
    print(f"tuning: kick {kick / 1e3:+.0f} kHz with {tau * 1e9:.0f} ns reads {offset / 1e3:.1f} kHz")
    assert offset == pytest.approx(abs(kick), rel=0.15)


def test_settling_offset_of_a_known_fine_change():
    _, _, edges, windows = tuning.schedule(tuning.RANGE_RUN)
    checks = tuning.settling_windows("fine", tuning.RANGE_RUN, windows, edges)
    load = max(edge for edge in edges if edge < windows[-1][0])
    middle = checks[0][0] + 1e-9
    record = settling_record(exponential(5.80e9, -0.25e6, middle, 3e-9), checks[-1][1] + 0.5e-9, load + 0.1e-9)
    offset = tuning.settling_offset(record, 127, checks, VDD)
    assert offset == pytest.approx(0.25e6, rel=0.15)


def test_settling_offset_fails_on_a_short_record_or_wrong_lines():
    _, _, edges, windows = tuning.schedule(tuning.KICK_RUN, tuning.KICK_START)
    checks = tuning.settling_windows("kick", tuning.KICK_RUN, windows, edges)
    with pytest.raises(ValueError):
        short = settling_record(lambda time: np.full(time.size, 5.8e9), checks[-1][0] + 1e-9)
        tuning.settling_offset(short, 0, checks, VDD)
    record = settling_record(lambda time: np.full(time.size, 5.8e9), 31e-9)
    with pytest.raises(ValueError, match="th"):
        tuning.settling_offset(record, 127, checks, VDD)


# Whole bench with the simulations replaced by a hand-worked tank


def hand_tank(monkeypatch, tmp_path, core_per_code):
    """Run tuning.main on a tank whose fixed part grows by core_per_code a coarse code from 32.

    The blocks are those of blocks(): 2 fF a coarse code and 50 aF a fine
    code. The prediction from coarse 32 leaves out the growing part.
    """
    bank_values = bank()
    fine_values = blocks().fine
    visited = []

    def tank(coarse, fine):
        return (348.8e-15 + bank_values[coarse] + fine_values[fine] - fine_values[0]
                + core_per_code * (coarse - tuning.MSB))

    def visit(name, header, netlist, folder, vdd, visits, settle=None, start=None):
        visited.append(visits[0][0])
        readings = {code: reading(tuning.resonance(tank(*code), INDUCTANCE)) for code in visits}
        return (readings, {"kick": 0.12e6, "fine": 0.05e6}[settle]) if settle else readings

    monkeypatch.setattr(tuning.ngspice, "environment", lambda: (None, None, tmp_path, VDD))
    monkeypatch.setattr(tuning.stimulus, "tank_inductance", lambda: INDUCTANCE)
    monkeypatch.setattr(tuning, "visit", visit)
    def block_runs(name, *arguments):
        visited.append(name)
        return blocks()

    monkeypatch.setattr(tuning, "block_runs", block_runs)
    return visited


def test_main_makes_run_b_again_at_a_nearer_neighbour(monkeypatch, tmp_path, capsys):
    # Predicted coarse 39, but 0.2 fF a code of core puts 500 fF nearest coarse 38
    visited = hand_tank(monkeypatch, tmp_path, 0.2e-15)
    tuning.main()
    printed = capsys.readouterr().out
    print(printed)
    assert visited == [31, 32, "run A", 39, 38, "run B2"]
    assert "code = 38" in printed
    assert "prediction_miss = 1" in printed
    assert "wrong_steps = 0" in printed


def test_main_fails_when_the_second_run_b_is_not_the_nearest(monkeypatch, tmp_path):
    # 0.6 fF a code puts 500 fF nearest coarse 37, two codes from the prediction
    visited = hand_tank(monkeypatch, tmp_path, 0.6e-15)
    with pytest.raises(ValueError, match="nearer"):
        tuning.main()
    assert visited == [31, 32, "run A", 39, 38, "run B2"]


def test_main_keeps_a_right_prediction(monkeypatch, tmp_path, capsys):
    visited = hand_tank(monkeypatch, tmp_path, 0.0)
    tuning.main()
    assert visited == [31, 32, "run A", 39, "run B"]
    printed = capsys.readouterr().out
    assert "prediction_miss = 0" in printed
    assert "kick_offset_mhz = 0.12" in printed and "fine_offset_mhz = 0.05" in printed
