# Settling bench figures on chirps with known answers

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from whittlestep import oscillator, settling, stimulus

CASES = Path(__file__).parent / "cases"
F0 = 5.8e9
STEP = 2e-12
STOP = 60e-9
VDD = 1.2


def chirp(tau=5e-9, drift=10e6, stop=STOP, bump=None):
    """A tank whose frequency settles as F0 + drift * exp(-t / tau).

    bump is (time, height, width) of a gaussian frequency excursion added
    on top, in s, Hz and s.
    """
    time = np.arange(0, stop, STEP)
    phase = F0 * time + drift * tau * (1 - np.exp(-time / tau))
    if bump is not None:
        centre, height, width = bump
        phase = phase + height * width * math.sqrt(math.pi) / 2 * (1 + np.vectorize(math.erf)((time - centre) / width))
    record = {"time": time, "vtank": 0.8 * np.sin(2 * np.pi * phase), "vcm": np.full_like(time, 0.6)}
    for index in oscillator.LINES:
        record[f"th{index}"] = np.full_like(time, VDD if index < settling.CODE[1] else 0.0)
    return record


def expected(tau, drift, bound):
    return tau * math.log(abs(drift) / bound) * 1e9


@pytest.mark.parametrize("tau", [5e-9, 8e-9])
@pytest.mark.parametrize("drift", [10e6, -10e6])
def test_exponential_chirp_settles_at_tau_ln_drift_over_bound(tau, drift):
    print(f"settling: chirp tau {tau * 1e9:g} ns, drift {drift / 1e6:+g} MHz")
    figures = settling.figures(chirp(tau, drift), VDD)
    print(figures)
    for name, bound in settling.BOUNDS:
        assert abs(figures[name] - expected(tau, drift, bound)) <= settling.WINDOW * 1e9

    # The final value is the mean over the last 10 ns, where the chirp still holds some drift
    start = STOP - settling.FINAL
    final = F0 + drift * tau / settling.FINAL * (math.exp(-start / tau) - math.exp(-STOP / tau))
    assert figures["freq_ghz"] * 1e9 == pytest.approx(final, abs=1e3)
    assert figures["swing_vpp"] == pytest.approx(1.6, rel=0.01)


def test_times_grow_with_tighter_bounds_and_longer_tau():
    fast = settling.figures(chirp(4e-9), VDD)
    slow = settling.figures(chirp(8e-9), VDD)
    print(fast, slow)
    assert fast["settle_1mhz_ns"] < fast["settle_03mhz_ns"] < fast["settle_01mhz_ns"]
    assert slow["settle_03mhz_ns"] == pytest.approx(2 * fast["settle_03mhz_ns"], abs=2 * settling.WINDOW * 1e9)


def test_a_late_excursion_sets_the_time_not_the_first_entry():
    # The 0.3 MHz bound is met near 17.5 ns, left again at 35 ns and met after the bump
    record = chirp(5e-9, 10e6, bump=(35e-9, 0.6e6, 1e-9))
    figures = settling.figures(record, VDD)
    print(figures)
    assert 36 <= figures["settle_03mhz_ns"] <= 40
    assert abs(figures["settle_1mhz_ns"] - expected(5e-9, 10e6, 1e6)) <= settling.WINDOW * 1e9


def test_a_record_that_drifts_to_its_end_fails():
    print("settling: tau 20 ns does not settle to 0.1 MHz in 60 ns")
    with pytest.raises(ValueError):
        settling.figures(chirp(20e-9, 10e6), VDD)


def test_a_time_inside_the_final_window_fails():
    starts = np.arange(0, 60e-9, 2e-9)
    deviations = np.where(starts < 52e-9, 0.5e6, 0.0)
    with pytest.raises(ValueError, match="final window"):
        settling.settle_time(starts, F0 + deviations, F0, 0.3e6, 50e-9)

    # The last reading out of the bound also fails
    deviations[-1] = 0.5e6
    with pytest.raises(ValueError):
        settling.settle_time(starts, F0 + deviations, F0, 0.3e6, 50e-9)


def test_a_record_settled_from_the_first_window_fails():
    with pytest.raises(ValueError, match="not seen"):
        settling.figures(chirp(5e-9, 0.05e6), VDD)


def test_a_tank_that_stops_fails():
    record = chirp()
    record["vtank"] = np.where(record["time"] < 30e-9, record["vtank"], 0.0)
    with pytest.raises(ValueError):
        settling.figures(record, VDD)


def test_a_non_finite_sample_fails():
    record = chirp()
    record["vtank"][20000] = np.nan
    with pytest.raises(ValueError):
        settling.figures(record, VDD)


def test_lines_of_another_code_fail():
    record = chirp()
    record["th64"] = record["th63"]
    with pytest.raises(ValueError):
        settling.figures(record, VDD)


def test_a_missing_or_garbled_record_fails(tmp_path):
    print("settling: reading a missing, a garbled and a reordered record")
    with pytest.raises(ValueError):
        oscillator.read(tmp_path)
    for case in ("settling_tank_garbled.txt", "settling_tank_other_vectors.txt"):
        shutil.copy(CASES / case, tmp_path / "tank.txt")
        with pytest.raises(ValueError):
            oscillator.read(tmp_path)


@pytest.mark.parametrize("sign", [1, -1])
def test_time_constant_of_a_decaying_node(sign):
    starts = np.arange(0, 50e-9, 2e-9)
    deviations = np.where(starts < 4e-9, 0.0, sign * 5e-3 * np.exp(-(starts + 1e-9) / 7e-9))
    tau = settling.time_constant(starts, deviations)
    print(f"settling: node tau {tau * 1e9:.2f} ns")
    assert tau == pytest.approx(7e-9, rel=0.01)


def test_time_constant_of_a_node_that_does_not_decay_fails():
    starts = np.arange(0, 50e-9, 2e-9)
    with pytest.raises(ValueError):
        settling.time_constant(starts, 1e-3 * np.exp(starts / 20e-9))
    with pytest.raises(ValueError):
        settling.time_constant(starts, np.full_like(starts, 0.05e-3))


def test_node_report_reads_each_node():
    record = chirp()
    time = record["time"]
    nodes = {
        "time": time,
        "nbias": 0.6 + 4e-3 * np.exp(-time / 6e-9),
        "divider": 0.93 - 10e-3 * np.exp(-time / 3e-9),
    }
    report, starts, frequencies = settling.node_report(record, {name: nodes[name] for name in nodes})
    print(report)
    assert report["nbias"][3] == pytest.approx(6e-9, rel=0.05)
    assert report["divider"][3] == pytest.approx(3e-9, rel=0.05)
    assert report["nbias"][1] > 0 > report["divider"][1]
    assert report["nbias"][0] == pytest.approx(0.6, abs=1e-5)


def test_deck_saves_and_writes_the_nodes():
    deck = oscillator.deck("Settling", Path("header.spice"), Path("netlist.spice"), VDD,
                           [(0.0, 32)], [(0.0, 64)], settling.STOP, settling.STEP)
    extended = settling.with_nodes(deck)
    assert "v(xdco.nbias)" in extended.split("run\n")[0]
    assert "v(xdco.xfine.pbias)" in extended.split("run\n")[0]
    assert "wrdata nodes.txt nbias" in extended
    assert extended.index("wrdata nodes.txt") < extended.index(".endc")
    assert stimulus.tank_kick() in extended
    with pytest.raises(ValueError):
        settling.with_nodes(deck.replace(".endc\n", ""))


def test_cycle_means_leave_out_the_swing():
    record = chirp(drift=0.0)
    time = record["time"]
    node = 0.6 + 0.4 * np.cos(2 * np.pi * F0 * time)
    starts = np.arange(10e-9, 50e-9, settling.WINDOW)
    means = settling.cycle_means(time, node, record["vtank"], starts)
    print(f"settling: cycle means within {np.max(np.abs(means - 0.6)) * 1e3:.4f} mV of 0.6 V")
    assert np.max(np.abs(means - 0.6)) < 0.05e-3

    # A plain window mean keeps a residue of the swing
    plain = [settling.measure.time_mean(time, node, start, start + settling.WINDOW) for start in starts]
    assert np.max(np.abs(np.array(plain) - 0.6)) > 1e-3


def test_node_report_needs_the_tank_time_axis():
    record = chirp()
    nodes = {"time": record["time"][::2], "nbias": np.full(record["time"][::2].size, 0.6)}
    with pytest.raises(ValueError):
        settling.node_report(record, nodes)


def test_a_record_without_its_tank_fails():
    record = chirp()
    del record["vtank"]
    with pytest.raises(ValueError, match="vtank"):
        settling.figures(record, VDD)


@pytest.mark.parametrize("order", [(2.5e-9, 8e-9), (8e-9, 2.5e-9)])
def test_shares_of_two_recoveries(order):
    centres = np.arange(11e-9, 50e-9, settling.WINDOW)
    amplitude = {2.5e-9: -20e6, 8e-9: 6e6}
    deviations = sum(amplitude[tau] * np.exp(-centres / tau) for tau in order)
    fitted = settling.shares(centres, deviations, order)
    print(f"settling: amplitudes {fitted / 1e6} MHz for tau {np.array(order) * 1e9} ns")
    assert fitted == pytest.approx([amplitude[tau] for tau in order], rel=1e-6)


def test_shares_of_equal_time_constants_fail():
    centres = np.arange(11e-9, 50e-9, settling.WINDOW)
    with pytest.raises(ValueError):
        settling.shares(centres, np.exp(-centres / 8e-9), (8e-9, 8.5e-9))
    with pytest.raises(ValueError):
        settling.shares(centres, np.exp(-centres / 8e-9), (8e-9, float("nan")))
