# Bench figure tests on signals and arrays with known answers

import shutil

import numpy as np
import pytest

from whittlestep import array, finedac, measure, ngspice, startup, tuning, waves

F0 = 5.8e9
STEP = 2e-12
VDD = 1.2


def startup_record(tank_tau=10e-9, out_tau=3e-9, enable=5e-9, stop=130e-9, line_delay=25e-9, gain=5.0):
    """A tank and a divider signal growing after enable, with known 90% times.

    A large gain makes the divider signal limit, as a buffer does.
    """
    time = np.arange(0, stop, STEP)
    after = np.clip(time - enable, 0, None)
    tank = 0.8 * (1 - np.exp(-after / tank_tau)) * np.sin(2 * np.pi * F0 * time)
    out = 1.2 * np.tanh(gain * (1 - np.exp(-after / out_tau)) * np.sin(2 * np.pi * F0 * time)) / np.tanh(gain)
    return {
        "time": time,
        "vtank": tank,
        "vout": out,
        "idd": np.where(time > enable, 1.5e-3, 1e-6),
        "ven": np.clip((time - enable) / 50e-12, 0, 1) * VDD,
        "vth0": np.clip((time - enable - line_delay) / 50e-12, 0, 1) * VDD,
    }


def test_startup_takes_the_slower_of_tank_and_divider():
    print("startup: tank tau 10 ns behind a limiting buffer")
    figures = startup.figures(startup_record(), VDD)
    print(figures)

    # The tank reaches 90% at tau * ln(10) = 23 ns; the limiting buffer much earlier
    assert figures["settle_tank_ns"] == pytest.approx(23.0, abs=0.5)
    assert figures["settle_out_ns"] < 15
    assert figures["settle_ns"] == figures["settle_tank_ns"]
    assert figures["idd_ma"] == pytest.approx(1.5, rel=1e-6)
    assert figures["freq_ghz"] == pytest.approx(5.8, rel=1e-4)
    assert figures["tank_vpp"] == pytest.approx(1.6, rel=0.01)
    assert figures["first_line_ns"] == pytest.approx(25.0, abs=0.1)


def test_startup_takes_the_divider_when_it_is_later():
    figures = startup.figures(startup_record(tank_tau=2e-9, out_tau=12e-9, gain=0.01), VDD)
    print(figures)
    assert figures["settle_ns"] == figures["settle_out_ns"]
    assert figures["settle_ns"] == pytest.approx(12 * np.log(10), abs=0.5)
    assert figures["settle_ns"] > figures["settle_tank_ns"]


def test_startup_rejects_a_record_with_no_line_or_no_enable():
    record = startup_record()
    record["vth0"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError):
        startup.figures(record, VDD)
    record = startup_record()
    record["ven"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError):
        startup.figures(record, VDD)


def test_startup_refuses_an_envelope_still_growing():
    # A 50 ns tank reaches 90% at 115 ns, after the record ends
    with pytest.raises(ValueError):
        startup.figures(startup_record(tank_tau=50e-9), VDD)


def test_envelope_drift_has_a_sign():
    time = np.arange(0, 20e-9, STEP)
    rising = (1 + time / 20e-9) * np.sin(2 * np.pi * F0 * time)
    falling = (2 - time / 20e-9) * np.sin(2 * np.pi * F0 * time)
    print("drift", measure.envelope_drift(time, rising, 0, time[-1]), measure.envelope_drift(time, falling, 0, time[-1]))
    assert measure.envelope_drift(time, rising, 0, time[-1]) == pytest.approx(0.4, abs=0.02)
    assert measure.envelope_drift(time, falling, 0, time[-1]) == pytest.approx(-0.286, abs=0.02)
    with pytest.raises(ValueError):
        measure.envelope_drift(time, rising, 10e-9, 5e-9)


def test_nearest_code_interpolates_capacitance():
    # f = 1 / sqrt(a + b * code) with 5.8 GHz exactly at code 37
    b = 1e-22
    a = 1 / F0 ** 2 - 37 * b
    frequencies = [1 / np.sqrt(a + b * code) for code in tuning.SEARCH_CODES]
    print("search frequencies", frequencies)
    assert tuning.nearest_code(frequencies) == 37
    with pytest.raises(ValueError):
        tuning.nearest_code(frequencies[::-1])

    # A target beyond the coarse range fails rather than clamps
    far = [1 / np.sqrt(1 / F0 ** 2 + (code - 80) * b) for code in tuning.SEARCH_CODES]
    with pytest.raises(ValueError):
        tuning.nearest_code(far)


def test_slots_keep_every_window_inside_its_own_code():
    codes, windows = tuning.slots((31, 0), [(31, 127), (32, 0), (30, 0)])
    print(codes, windows)
    changes = [time for time, _, _ in codes[1:]]
    edges = [time + tuning.CLOCK / 2 for time in changes]
    assert windows[0][1] <= changes[0]
    for index, (start, stop) in enumerate(windows[1:]):
        # Each window starts after its own code reached the lines and ends before the next change
        assert start >= edges[index] + 1e-9
        if index + 1 < len(changes):
            assert stop <= changes[index + 1] + tuning.CLOCK / 2 + 1e-15


def test_wrong_steps_counts_rises_and_stops():
    visits = [(31, 0), (31, 127), (32, 0), (30, 0)]
    good = [(6.00e9, 1.0, 0.6), (5.96e9, 1.0, 0.6), (5.98e9, 1.0, 0.6), (6.02e9, 1.0, 0.6)]
    assert tuning.wrong_steps(visits, good) == 0

    # A fine code that raises frequency, then a coarse one, then a stopped tank
    rising_fine = [good[0], (6.01e9, 1.0, 0.6), good[2], good[3]]
    assert tuning.wrong_steps(visits, rising_fine) == 1
    rising_coarse = [good[0], good[1], good[2], (5.99e9, 1.0, 0.6)]
    assert tuning.wrong_steps(visits, rising_coarse) == 1
    stopped = [good[0], good[1], (float("nan"), 0.0, 0.6), good[3]]
    assert tuning.wrong_steps(visits, stopped) == 2


def test_steps_never_compare_codes_that_differ_in_both_words():
    pairs = tuning.steps_to_check([(31, 0), (31, 127), (32, 0), (30, 0), (31, 15)])
    print(pairs)
    assert ((31, 127), (32, 0)) not in pairs
    assert ((31, 0), (32, 0)) in pairs
    assert ((31, 15), (31, 127)) in pairs


def known_array(path, unit, wide_code=None):
    """Write a fine_array of ideal switched capacitors, one per code, with one unit wider."""
    lines = [".subckt fine_array supply vss tankp tankn " + " ".join(f"th{k}" for k in range(127)),
             "cbase tankp tankn 30f"]
    for k in range(127):
        size = unit * (1.5 if wide_code is not None and k + 1 == wide_code else 1.0)
        lines.append(f"b{k} tankp tankn i = {size:g} * v(th{k}) / {VDD:g} * ddt(v(tankp) - v(tankn))")
    lines.append(".ends fine_array")
    path.write_text("\n".join(lines) + "\n")


def run_known_array(tmp_path, wide_code=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={VDD}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    fixture = tmp_path / "known_array.spice"
    known_array(fixture, 50e-18, wide_code)
    capacitance = finedac.code_capacitance(header, netlist, tmp_path, F0, 0.8, 0.6, VDD, fixture)
    assert capacitance.size == 128
    return finedac.array_figures(capacitance)


def test_array_drive_is_the_tank_swing(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={VDD}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    fixture = tmp_path / "known_array.spice"
    known_array(fixture, 50e-18)
    deck, period, slot = array.deck("Known array", header, netlist, F0, 0.8, 0.6, [0, 1, 2], VDD,
                                    slot_periods=finedac.SLOT_PERIODS, step=finedac.ARRAY_STEP, array=fixture)
    ngspice.run(deck, tmp_path, "array")
    record = waves.read_wrdata(tmp_path / "array.txt", ("vd", "id"))

    # The drive must be the tank swing, not twice or half of it
    assert array.check_swing(record, 0.8) == pytest.approx(0.8, rel=0.01)
    for wrong in (0.4, 1.6):
        with pytest.raises(ValueError):
            array.check_swing(record, wrong)


def test_array_bench_reads_an_ideal_array_flat(tmp_path):
    print("array: 127 ideal 50 aF units")
    figures = run_known_array(tmp_path)
    print(figures)
    assert figures["dnl_lsb"] < 0.02
    assert figures["reversals"] == 0
    assert figures["step_af"] == pytest.approx(50.0, rel=0.01)


@pytest.mark.parametrize("code", [40, 64])
def test_array_bench_finds_one_wide_unit_at_its_code(tmp_path, code):
    # Code 64 is the first of the second half, whose step spans both runs
    print(f"array: unit of code {code} at 1.5 steps")
    figures = run_known_array(tmp_path, wide_code=code)
    print(figures)

    # The mean step grows by 0.5/127, so the wide code reads 1.5 * 127 / 127.5 - 1
    assert figures["worst_code"] == code
    assert figures["dnl_lsb"] == pytest.approx(0.4941, abs=0.01)
