# Bench figure tests on signals and arrays with known answers

import re
from pathlib import Path

import numpy as np
import pytest

from ideal_blocks import empty_corner, ideal_array
from whittlestep import array, coarse, finedac, measure, ngspice, noise, startup, stimulus, waves

CASES = Path(__file__).parent / "cases"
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
    line = np.clip((time - enable - line_delay) / 50e-12, 0, 1) * VDD
    record = {
        "time": time,
        "vtank": tank,
        "vout": out,
        "idd": np.where(time > enable, 1.5e-3, 1e-6),
        "ven": np.clip((time - enable) / 50e-12, 0, 1) * VDD,
        "vth0": line,
    }
    for index in startup.LINES[1:]:
        record[f"th{index}"] = line if index < startup.FINE else np.zeros_like(time)
    return record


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
    assert figures["idle_ua"] == pytest.approx(1.0, rel=1e-6)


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


def test_startup_refuses_lines_of_another_code():
    record = startup_record()
    record["th64"] = record["th63"]
    with pytest.raises(ValueError):
        startup.figures(record, VDD)


def test_startup_current_is_a_time_weighted_mean():
    # 1 mA in the first half of the final window on a grid ten times denser, 3 mA after: 2 mA
    record = startup_record()
    time = record["time"]
    final_start = time[-1] - startup.FINAL_NS * 1e-9
    middle = final_start + 0.5 * (time[-1] - final_start)
    dense = time[(time >= final_start) & (time < middle)]
    extra = (dense[:, None] + np.arange(1, 10) * STEP / 10).ravel()
    grid = np.sort(np.concatenate((time, extra)))
    record = {name: np.interp(grid, time, value) for name, value in record.items() if name != "time"}
    record["time"] = grid
    record["idd"] = np.where(grid < middle, 1e-3, 3e-3)
    figures = startup.figures(record, VDD)
    print(f"supply current {figures['idd_ma']:.4f} mA, sample mean over the window "
          f"{record['idd'][grid >= final_start].mean() * 1e3:.4f} mA")
    assert figures["idd_ma"] == pytest.approx(2.0, rel=0.01)


def test_startup_idle_current_is_read_before_enable():
    # 0.4 uA for the first 2 ns with en low, then 1.6 uA: 0.88 uA over 1 to 4.9 ns
    print("startup: idle current stepping from 0.4 to 1.6 uA at 3 ns, en at 5 ns")
    record = startup_record()
    time = record["time"]
    record["idd"] = np.where(time < 3e-9, 0.4e-6, np.where(time < 5e-9, 1.6e-6, 1.5e-3))
    figures = startup.figures(record, VDD)
    print(f"idle current {figures['idle_ua']:.4f} uA")
    assert figures["idle_ua"] == pytest.approx((2.0 * 0.4 + 1.9 * 1.6) / 3.9, rel=0.01)


def test_startup_refuses_an_idle_window_too_short():
    # en at 2.5 ns leaves 1.4 ns with en low after the first nanosecond
    with pytest.raises(ValueError, match="en low"):
        startup.figures(startup_record(enable=2.5e-9), VDD)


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


def run_known_array(tmp_path, wide_code=None):
    header, netlist = empty_corner(tmp_path)
    fixture = ideal_array(tmp_path / "known_array.spice", 50e-18, wide_code)
    capacitance = finedac.code_capacitance(header, netlist, tmp_path, F0, 0.8, 0.6, VDD, fixture)
    assert capacitance.size == 128
    return finedac.array_figures(capacitance)


def test_array_drive_is_the_tank_swing(tmp_path):
    header, netlist, fixture = known_array_files(tmp_path)
    deck, period, slot = array.deck("Known array", header, netlist, F0, 0.8, 0.6, [0, 1, 2], VDD,
                                    slot_periods=finedac.SLOT_PERIODS, array=fixture)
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


@pytest.mark.parametrize("code", [40, 127])
def test_array_bench_finds_one_wide_unit_at_its_code(tmp_path, code):
    # Code 127 is read in the last window of the run
    print(f"array: unit of code {code} at 1.5 steps")
    figures = run_known_array(tmp_path, wide_code=code)
    print(figures)

    # The mean step grows by 0.5/127, so the wide code reads 1.5 * 127 / 127.5 - 1
    assert figures["worst_code"] == code
    assert figures["dnl_lsb"] == pytest.approx(0.4941, abs=0.01)


def known_array_files(tmp_path):
    header, netlist = empty_corner(tmp_path)
    return header, netlist, ideal_array(tmp_path / "known_array.spice", 50e-18)


def test_array_windows_follow_a_run_in_of_one_period():
    # Slot k holds 10 + k fF; each window is the last period of its slot
    period, slot = array.timing(F0, 2)
    assert period == pytest.approx(172e-12) and slot == pytest.approx(344e-12)
    time = np.arange(0, array.slot_start(4, period, slot) + array.STEP / 2, array.STEP)
    index = np.clip(np.floor((time - period) / slot), 0, 3)
    voltage = 0.2 * np.sin(2 * np.pi * time / period)
    current = (10 + index) * 1e-15 * 0.2 * 2 * np.pi / period * np.cos(2 * np.pi * time / period)
    values = array.capacitance({"time": time, "vd": voltage, "id": current}, period, slot, 4, measured_periods=1)
    print(f"array: windows read {values * 1e15} fF")
    assert values * 1e15 == pytest.approx([10, 11, 12, 13], abs=1e-6)
    with pytest.raises(ValueError):
        array.capacitance({"time": time, "vd": voltage, "id": current}, period, slot, 4, measured_periods=3)


def test_array_point_counts_come_from_the_log():
    log = (CASES / "rusage.log").read_text()
    assert array.point_counts(log) == (498, 0)
    assert array.point_counts(log.replace("Rejected timepoints = 0", "Rejected timepoints = 7")) == (498, 7)


@pytest.mark.parametrize("change", [
    ("Accepted timepoints = 498\n", ""),
    ("Rejected timepoints = 0\n", ""),
    ("= 498", "= 4.9e2"),
    ("= 0\n", "= nan\n"),
    ("Rejected timepoints = 0\n", "Rejected timepoints = 0\nRejected timepoints = 0\n"),
], ids=["no accepted", "no rejected", "accepted garbled", "rejected garbled", "rejected twice"])
def test_array_point_counts_refuse_a_missing_or_garbled_count(change):
    log = (CASES / "rusage.log").read_text().replace(*change)
    print(f"array: log with {change[0].strip()!r} replaced by {change[1].strip()!r}")
    with pytest.raises(ValueError):
        array.point_counts(log)


def test_array_run_keeps_its_fixed_grid(tmp_path):
    header, netlist, fixture = known_array_files(tmp_path)
    codes = [0, 1, 2, 3, 4, 5]
    deck, period, slot = array.deck("Known array", header, netlist, F0, 0.8, 0.6, codes, VDD, array=fixture)
    log = ngspice.run(deck, tmp_path, "array")
    record = array.read(tmp_path)
    accepted, rejected = array.point_counts(log)
    points = array.check_grid(log, record, period, slot, len(codes), 1)
    print(f"array: {accepted} points accepted, {rejected} rejected, {points} in every slot")

    # The period is 43 steps of 4 ps, and a slot holds two periods plus 12
    # points that its four breakpoints add
    assert period == pytest.approx(43 * array.STEP)
    assert rejected == 0 and accepted == record["time"].size
    assert points == 2 * 43 + 12
    # The run ends one step past the last slot, on the grid offset by half a step
    run_in = np.count_nonzero(record["time"] < period - 1e-15)
    tail = np.count_nonzero(record["time"] > array.slot_start(len(codes), period, slot) - 1e-15)
    assert tail == 2
    assert accepted == run_in + len(codes) * points + tail

    # Away from the breakpoints every step is one grid step
    steps = np.diff(record["time"])
    assert np.count_nonzero(np.abs(steps - array.STEP) < 1e-15) >= 0.75 * steps.size
    assert steps.max() <= array.STEP * (1 + 1e-9)


def test_array_grid_check_finds_a_cut_slot(tmp_path):
    # A breakpoint in one window adds points in that slot alone
    header, netlist, fixture = known_array_files(tmp_path)
    codes = [0, 1, 2, 3]
    deck, period, slot = array.deck("Known array", header, netlist, F0, 0.8, 0.6, codes, VDD, array=fixture)
    cut = array.slot_start(2, period, slot) + 1.5 * period + 1e-12
    deck = deck.replace("rtick tick 0 1k\n", f"rtick tick 0 1k\nvcut cut 0 pwl(0 0 {cut:.6e} 0 {cut + 2e-12:.6e} 1)\n"
                                               "rcut cut 0 1k\n")
    log = ngspice.run(deck, tmp_path, "array")
    record = array.read(tmp_path)
    with pytest.raises(ValueError, match="slot 2"):
        array.check_grid(log, record, period, slot, len(codes), 1)

    # The same record with a rejected point, or a count that is not its own, fails too
    clean = array.read(tmp_path)
    for wrong in (log.replace("Rejected timepoints = 0", "Rejected timepoints = 1"),
                  log.replace(f"Accepted timepoints = {clean['time'].size}", "Accepted timepoints = 12")):
        with pytest.raises(ValueError):
            array.check_grid(wrong, record, period, slot, len(codes), 1)


def coarse_end(frequency, tank, divider, fine, stop=17.5e-9, tau=0.2e-9, load=8.6e-9):
    """One end's kicked oscillator: it settles from 20 MHz above its frequency with tau, and loads fine at load."""
    time = np.arange(0, stop, STEP)
    phase = 2 * np.pi * np.cumsum(frequency + 20e6 * np.exp(-time / tau)) * STEP
    record = {"time": time, "vtank": tank / 2 * np.sin(phase), "vout": divider / 2 * np.sin(phase)}
    line = np.clip((time - load) / 50e-12, 0, 1) * VDD
    for index in coarse.oscillator.LINES:
        record[f"th{index}"] = line if index < fine else np.zeros(time.size)
    return record


def coarse_records(top=(6.1e9, 1.8, 1.0), bottom=(5.4e9, 1.5, 0.8), tau=0.2e-9):
    return {"top": coarse_end(*top, 0), "bottom": coarse_end(*bottom, 127, tau=tau)}


def test_coarse_figures_take_each_end_from_its_own_record():
    figures = coarse.figures(coarse_records(), VDD)
    print(figures)
    assert figures["fmax_ghz"] == pytest.approx(6.1, rel=1e-5)
    assert figures["fmin_ghz"] == pytest.approx(5.4, rel=1e-5)

    # The swing is the divider's, not the tank's
    assert figures["swing_top_vpp"] == pytest.approx(1.0, rel=2e-3)
    assert figures["swing_bottom_vpp"] == pytest.approx(0.8, rel=2e-3)


def test_coarse_refuses_a_top_below_the_bottom_or_lines_that_never_load():
    with pytest.raises(ValueError):
        coarse.figures(coarse_records(top=(5.4e9, 1.8, 1.0), bottom=(6.1e9, 1.5, 0.8)), VDD)
    records = coarse_records()
    records["bottom"]["th126"] = np.zeros_like(records["bottom"]["time"])
    with pytest.raises(ValueError):
        coarse.figures(records, VDD)
    with pytest.raises(ValueError):
        coarse.figures({"top": coarse_records()["top"]}, VDD)


def test_coarse_refuses_a_bottom_window_still_settling():
    # An 8 ns settling still moves about 0.6 MHz between the halves of the window
    with pytest.raises(ValueError, match="frequency"):
        coarse.figures(coarse_records(tau=8e-9), VDD)


def test_noise_figures_of_a_hand_worked_case():
    # 10 pA/rtHz, 0.5 pF, 1.6 Vpp so 0.8 V of amplitude, 1 MHz:
    # 1e-22 / (4 * 0.25e-24 * (2 pi 1e6)^2 * 0.64) = 3.958e-12, -114.03 dBc/Hz
    inductance = 1 / ((2 * np.pi * 5.8e9) ** 2 * 0.5e-12)
    figures = noise.figures(5.8e9, 1.6, 10e-12, inductance)
    print(figures)
    assert figures["tank_ff"] == pytest.approx(500.0, rel=1e-9)
    assert figures["amplitude_v"] == pytest.approx(0.8, rel=1e-12)
    assert figures["pn_dbc_hz"] == pytest.approx(-114.03, abs=0.01)
    with pytest.raises(ValueError):
        noise.figures(5.8e9, 1.6, 0.0, inductance)


def test_shipped_inductor_defaults_to_the_benches_inductance():
    # Check the model that ships with the IP against the value every bench passes
    text = (stimulus.ROOT / "spice" / "inductor.spice").read_text()
    match = re.search(r"^\.subckt\s+inductor\s.*\bl=([\d.]+)n\b", text, re.M)
    assert match, "no 'l=...n' default on the inductor subcircuit"
    assert float(match[1]) * 1e-9 == pytest.approx(stimulus.tank_inductance(), rel=1e-9)
