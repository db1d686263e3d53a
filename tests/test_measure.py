# Measurement known-answer tests

import math

import numpy as np
import pytest

from whittlestep import measure

F0 = 5.8e9
STEP = 2e-12


def sine(frequency=F0, amplitude=0.6, stop=20e-9, step=STEP, phase=0.3):
    time = np.arange(0, stop + step / 2, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


def jittered_time(stop, step, seed=1):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(stop / step))
    return np.concatenate(([0.0], np.cumsum(steps)))


def growing(tau=10e-9, enable=5e-9, amplitude=0.5, frequency=1e9, stop=150e-9):
    time = np.arange(0, stop, 5e-12)
    envelope = amplitude * (1 - np.exp(-np.clip(time - enable, 0, None) / tau))
    return time, envelope * np.sin(2 * np.pi * frequency * time)


# crossings


def test_crossings_rise_and_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([-1.0, 3.0, 3.0, -1.0, -1.0])
    rise = measure.crossings(time, value)
    fall = measure.crossings(time, value, edge="fall")
    print("rise", rise, "fall", fall)
    assert rise == pytest.approx([0.25], rel=1e-9, abs=0)
    assert fall == pytest.approx([2.75], rel=1e-9, abs=0)
    assert measure.crossings(time, value, level=1.0) == pytest.approx([0.5], rel=1e-9, abs=0)


def test_crossings_rejects_bad_input():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        measure.crossings(time, [1.0, -1.0, 1.0], edge="up")
    with pytest.raises(ValueError):
        measure.crossings([0.0, 2.0, 1.0], [1.0, -1.0, 1.0])
    with pytest.raises(ValueError):
        measure.crossings(time, [1.0, math.nan, 1.0])
    with pytest.raises(ValueError):
        measure.crossings(time, [1.0, -1.0])
    with pytest.raises(ValueError):
        measure.crossings([], [])


# frequency


def test_frequency_of_sine():
    time, value = sine()
    measured = measure.frequency(time, value, 2e-9, 20e-9)
    print(f"frequency {measured / 1e9:.7f} GHz")
    assert abs(measured / F0 - 1) < 10e-6


def test_frequency_needs_three_crossings():
    time, value = sine()
    with pytest.raises(ValueError):
        measure.frequency(time, value, 1e-9, 1.3e-9)
    with pytest.raises(ValueError):
        measure.frequency(time, value, 5e-9, 4e-9)
    with pytest.raises(ValueError):
        measure.frequency(time, value, 1e-9, 30e-9)


# peak-to-peak


def test_cycle_peak_to_peak_of_offset_sine():
    time, value = sine(amplitude=0.4)
    swings, centres = measure.cycle_peak_to_peak(time, value + 0.2, 1e-9, 19e-9)
    print(f"{swings.size} cycles, swing {swings.min():.5f} to {swings.max():.5f} V")
    assert swings == pytest.approx(0.8, rel=1e-3, abs=0)
    assert np.all(np.diff(centres) == pytest.approx(1 / F0, rel=1e-4, abs=0))
    assert centres[0] > 1e-9 and centres[-1] < 19e-9


def test_swing_pp_of_sine():
    time, value = sine(amplitude=0.45)
    measured = measure.swing_pp(time, value, 2e-9, 18e-9)
    print(f"swing {measured:.5f} Vpp")
    assert measured == pytest.approx(0.9, rel=1e-3, abs=0)


def test_peak_to_peak_rejects_flat_signal():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        measure.cycle_peak_to_peak(time, np.ones_like(time))
    with pytest.raises(ValueError):
        measure.swing_pp(time, np.ones_like(time), 0, 1e-9)


# settling


def test_settle_time_of_exponential_envelope():
    tau, enable = 10e-9, 5e-9
    time, value = growing(tau=tau, enable=enable)
    measured = measure.settle_time(time, value, enable)
    expected = tau * math.log(10)
    print(f"settle {measured * 1e9:.4f} ns, expected {expected * 1e9:.4f} ns")
    assert measured == pytest.approx(expected, abs=0.1e-9)

    half = measure.settle_time(time, value, enable, fraction=0.5)
    assert half == pytest.approx(tau * math.log(2), abs=0.1e-9)


def test_settle_time_counts_a_later_dip():
    tau, enable = 10e-9, 5e-9
    time, value = growing(tau=tau, enable=enable)
    dip = (time > 60e-9) & (time < 70e-9)
    value[dip] *= 0.5
    measured = measure.settle_time(time, value, enable)
    print(f"settle after dip {measured * 1e9:.3f} ns")
    assert 70e-9 - enable - 1e-9 < measured < 70e-9 - enable + 1e-9


def test_settle_time_fails_without_settling():
    time, value = growing()
    with pytest.raises(ValueError):
        measure.settle_time(time, value * np.exp(-time / 20e-9), 5e-9)
    with pytest.raises(ValueError):
        measure.settle_time(time, value, 5e-9, final_start=150e-9, final_stop=160e-9)
    with pytest.raises(ValueError):
        measure.settle_time(time, value, 5e-9, fraction=1.5)
    with pytest.raises(ValueError):
        measure.settle_time(time, np.zeros_like(time), 5e-9)


def test_later_settle_time_in_both_orders():
    assert measure.later_settle_time(20e-9, 35e-9) == 35e-9
    assert measure.later_settle_time(35e-9, 20e-9) == 35e-9
    with pytest.raises(ValueError):
        measure.later_settle_time()
    with pytest.raises(ValueError):
        measure.later_settle_time(20e-9, math.nan)


# fundamental and capacitance


def test_fundamental_of_cosine_on_jittered_grid():
    time = jittered_time(5e-9, STEP)
    omega = 2 * np.pi * F0
    value = 0.7 * np.cos(omega * time + 0.4) + 0.2 * np.cos(3 * omega * time) + 0.1
    coefficient = measure.fundamental(time, value, F0, 0.5e-9, 4.5e-9)
    print(f"fundamental |{abs(coefficient):.5f}| at {np.angle(coefficient):.5f} rad")
    assert abs(coefficient) == pytest.approx(0.7, rel=1e-3, abs=0)
    assert np.angle(coefficient) == pytest.approx(0.4, abs=1e-3)


def test_fundamental_on_a_fixed_grid_takes_whole_points_per_period():
    # A period of exactly 43 steps of 4 ps, whose ratio to the median step
    # carries rounding noise from window to window. Rounding that noise up
    # resamples some windows at 44 points and spreads the amplitude by about 2e-3.
    step = 4e-12
    period = 43 * step
    time = np.arange(0, 40e-9, step)
    value = 0.4 * np.sin(2 * np.pi * time / period + 0.3)
    amplitudes = []
    for index in range(60):
        start = time[100 + 37 * index]
        amplitudes.append(abs(measure.fundamental(time, value, 1 / period, start, start + 2 * period)))
    spread = np.ptp(amplitudes) / np.mean(amplitudes)
    print(f"fixed grid: amplitude {np.mean(amplitudes):.9f}, spread {spread:.2e} over 60 windows")
    assert np.mean(amplitudes) == pytest.approx(0.4, rel=1e-9)
    assert spread < 1e-9


def test_fundamental_rejects_short_or_coarse_window():
    time, value = sine()
    with pytest.raises(ValueError):
        measure.fundamental(time, value, F0, 1e-9, 1.1e-9)
    with pytest.raises(ValueError):
        measure.fundamental(time[::30], value[::30], F0, 1e-9, 10e-9)
    with pytest.raises(ValueError):
        measure.fundamental(time, value, -F0, 1e-9, 10e-9)


@pytest.mark.parametrize("capacitance", [12e-15, -12e-15])
def test_capacitance_from_current(capacitance):
    time = jittered_time(5e-9, STEP, seed=2)
    omega = 2 * np.pi * F0
    voltage = 0.3 * np.cos(omega * time) + 0.6
    current = capacitance * -0.3 * omega * np.sin(omega * time)
    measured = measure.large_signal_capacitance(time, voltage, current, F0, 0.5e-9, 4.5e-9)
    print(f"capacitance {measured * 1e15:.5f} fF, expected {capacitance * 1e15:.1f} fF")
    assert measured == pytest.approx(capacitance, rel=2e-3, abs=0)


def test_capacitance_of_resistor_and_parallel_pair():
    time, voltage = sine(stop=5e-9)
    derivative = np.gradient(voltage, time)
    resistor = measure.large_signal_capacitance(time, voltage, voltage / 500, F0, 0.5e-9, 4.5e-9)
    pair = measure.large_signal_capacitance(
        time, voltage, voltage / 500 + 8e-15 * derivative, F0, 0.5e-9, 4.5e-9
    )
    print(f"resistor {resistor * 1e15:.5f} fF, pair {pair * 1e15:.5f} fF")
    assert abs(resistor) < 0.01e-15
    assert pair == pytest.approx(8e-15, rel=2e-3, abs=0)


def test_capacitance_needs_a_voltage():
    time, voltage = sine(stop=5e-9)
    with pytest.raises(ValueError):
        measure.large_signal_capacitance(time, np.zeros_like(time), voltage, F0, 0.5e-9, 4.5e-9)
    with pytest.raises(ValueError):
        measure.large_signal_capacitance(time, voltage, voltage[:-1], F0, 0.5e-9, 4.5e-9)


# DNL


def ramp(bad_code=None, bad_step=1.5, codes=128, unit=2e-15, start=300e-15):
    steps = np.full(codes - 1, unit)
    if bad_code is not None:
        steps[bad_code - 1] = bad_step * unit
    return start + np.concatenate(([0.0], np.cumsum(steps)))


def test_dnl_of_ideal_array():
    result = measure.dnl(ramp(), measure.RISING)
    print(f"ideal array max |DNL| {result.max_abs_dnl:.2e} LSB")
    assert result.max_abs_dnl < 0.02
    assert result.lsb == pytest.approx(2e-15, rel=1e-9, abs=0)
    assert result.reversals == 0


@pytest.mark.parametrize("code", [1, 40, 127])
def test_dnl_of_wide_unit_rising_and_falling(code):
    expected = 1.5 * 127 / 127.5 - 1
    rising = measure.dnl(ramp(code), measure.RISING)
    falling = measure.dnl(6.2e9 - 1e3 * ramp(code) / 1e-15, measure.FALLING)
    print(f"code {code}: rising {rising.worst_dnl:+.4f}, falling {falling.worst_dnl:+.4f} LSB")
    for result in (rising, falling):
        assert result.worst_code == code
        assert result.worst_dnl == pytest.approx(expected, abs=1e-9)
        assert result.worst_dnl == pytest.approx(0.5, abs=0.01)
        assert result.reversals == 0
    assert falling.lsb < 0 < rising.lsb


def test_dnl_of_an_array_in_the_wrong_direction():
    # A capacitance that falls with every code reads every step reversed
    falling = measure.dnl(ramp()[::-1], measure.RISING)
    print(f"falling array: {falling.reversals} reversals, worst {falling.worst_dnl:+.3f} LSB")
    assert falling.reversals == 127
    assert falling.worst_dnl == pytest.approx(-2.0, abs=1e-9)

    # A frequency that rises with every code, likewise
    rising = measure.dnl(5.8e9 + 1e3 * np.arange(128.0), measure.FALLING)
    assert rising.reversals == 127


def test_dnl_needs_a_direction():
    for direction in (None, 0, 2, "rising"):
        with pytest.raises(ValueError):
            measure.dnl(ramp(), direction)


def test_dnl_picks_largest_magnitude_in_both_orders():
    values = np.array([0.0, 1.5, 2.5, 2.7, 3.7, 4.7, 5.7, 6.7, 7.7])
    forward = measure.dnl(values, measure.RISING)
    backward = measure.dnl(values[::-1], measure.FALLING)
    print(f"worst {forward.worst_dnl:+.3f} at {forward.worst_code}, "
          f"reversed {backward.worst_dnl:+.3f} at {backward.worst_code}")
    assert forward.worst_code == 3 and forward.worst_dnl < 0
    assert backward.worst_code == 6 and backward.worst_dnl < 0
    assert forward.max_abs_dnl == pytest.approx(1 - 0.2 / forward.lsb, rel=1e-9, abs=0)


def test_dnl_counts_reversals():
    values = np.array([0.0, 1.0, 0.9, 2.0, 2.0, 4.0])
    assert measure.dnl(values, measure.RISING).reversals == 2
    assert measure.dnl(-values, measure.FALLING).reversals == 2
    assert measure.dnl(-values, measure.RISING).reversals == 4


def test_dnl_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.dnl([1.0, 2.0], measure.RISING)
    with pytest.raises(ValueError):
        measure.dnl([1.0, 2.0, 1.0], measure.RISING)
    with pytest.raises(ValueError):
        measure.dnl([1.0, math.inf, 3.0], measure.RISING)
    with pytest.raises(ValueError):
        measure.dnl([], measure.RISING)


# overlap


def test_overlap_uses_largest_step():
    assert measure.overlap(30e6, [9e6, 10e6, 8e6], measure.RISING) == pytest.approx(3.0, rel=1e-9, abs=0)
    assert measure.overlap(-30e6, [-8e6, -10e6, -9e6], measure.FALLING) == pytest.approx(3.0, rel=1e-9, abs=0)
    assert measure.overlap(-30e6, [-10e6, -9e6], measure.FALLING) == pytest.approx(3.0, rel=1e-9, abs=0)


def test_overlap_reads_no_overlap_for_a_reversal():
    # The two cases of the first circuit: a reversed coarse step and a fine range of the wrong sign
    assert measure.overlap(-35e6, [71e6], measure.FALLING) == 0
    assert measure.overlap(35e6, [-11.4e6], measure.FALLING) == 0
    assert measure.overlap(-35e6, [-11.4e6, 2e6], measure.FALLING) == 0
    assert measure.overlap(-35e6, [2e6, -11.4e6], measure.FALLING) == 0
    assert measure.overlap(-35e6, [-11.4e6, 0.0], measure.FALLING) == 0
    assert measure.overlap(0.0, [-11.4e6], measure.FALLING) == 0


def test_overlap_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.overlap(-30e6, [], measure.FALLING)
    with pytest.raises(ValueError):
        measure.overlap(-30e6, [math.nan], measure.FALLING)
    with pytest.raises(ValueError):
        measure.overlap(math.inf, [-9e6], measure.FALLING)
    with pytest.raises(ValueError):
        measure.overlap(-30e6, [-9e6], 0)


# settled windows


def moving(stop=4e-9, envelope_slope=0.0, chirp=0.0, amplitude=0.8, frequency=F0, step=STEP):
    """A tank whose envelope grows by envelope_slope per second and frequency by chirp in Hz/s."""
    time = np.arange(0, stop + step / 2, step)
    phase = 2 * np.pi * (frequency * time + 0.5 * chirp * time ** 2)
    return time, amplitude * (1 + envelope_slope * time) * np.sin(phase + 0.3)


def test_settled_window_reads_a_steady_tank():
    time, value = moving()
    frequency, swing = measure.settled_window(time, value, 0, 4e-9)
    print(f"steady: {frequency / 1e9:.6f} GHz, {swing:.4f} Vpp")
    assert frequency == pytest.approx(F0, rel=1e-6, abs=0)
    assert swing == pytest.approx(1.6, rel=1e-3, abs=0)
    assert abs(measure.frequency_drift(time, value, 0, 4e-9)) < 1e3


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_window_refuses_a_moving_envelope(sign):
    # Halves 2 ns apart: a slope of 0.4% per ns passes, 0.6% per ns is refused
    time, value = moving(envelope_slope=sign * 0.4e-2 / 1e-9)
    measure.settled_window(time, value, 0, 4e-9)
    time, value = moving(envelope_slope=sign * 0.6e-2 / 1e-9)
    print("envelope drift", measure.envelope_drift(time, value, 0, 4e-9))
    with pytest.raises(ValueError, match="envelope"):
        measure.settled_window(time, value, 0, 4e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_window_refuses_a_moving_frequency(sign):
    # The halves' frequencies differ by chirp * 2 ns: 200 kHz passes, 400 kHz is refused
    time, value = moving(chirp=sign * 200e3 / 2e-9)
    drift = measure.frequency_drift(time, value, 0, 4e-9)
    print(f"frequency drift {drift / 1e3:+.2f} kHz")
    assert drift == pytest.approx(sign * 200e3, rel=0.1)
    measure.settled_window(time, value, 0, 4e-9)
    time, value = moving(chirp=sign * 400e3 / 2e-9)
    with pytest.raises(ValueError, match="frequency"):
        measure.settled_window(time, value, 0, 4e-9)


def test_settled_window_bounds():
    # 1% of envelope, and 0.3 MHz of frequency
    assert measure.ENVELOPE_DRIFT == 0.01
    assert measure.FREQUENCY_DRIFT_HZ == pytest.approx(0.3e6, rel=1e-9)


def test_settled_window_needs_whole_cycles():
    time, value = moving()
    with pytest.raises(ValueError):
        measure.settled_window(time, value, 0, 0.3e-9)
    with pytest.raises(ValueError):
        measure.settled_window(time, np.zeros_like(value), 0, 4e-9)


# thermometer lines


def lines(code, glitch=None, vdd=1.2, indices=(0, 15, 16, 63, 64, 126)):
    time = np.linspace(0, 4e-9, 401)
    record = {index: np.full_like(time, vdd if index < code else 0.0) for index in indices}
    if glitch is not None:
        record[glitch] = record[glitch].copy()
        record[glitch][200] = 0.5 * vdd
    return time, record


@pytest.mark.parametrize("code, high", [(0, 0), (1, 1), (16, 2), (17, 3), (64, 4), (65, 5), (127, 6)])
def test_check_lines_counts_the_lines_of_a_code(code, high):
    time, record = lines(code)
    assert measure.check_lines(time, record, code, 1.2, 0, 4e-9) == high


@pytest.mark.parametrize("asked, held", [(64, 0), (0, 64), (64, 63), (63, 64), (16, 15), (127, 126)])
def test_check_lines_refuses_another_code(asked, held):
    time, record = lines(held)
    with pytest.raises(ValueError):
        measure.check_lines(time, record, asked, 1.2, 0, 4e-9)


def test_check_lines_refuses_a_line_between_levels():
    time, record = lines(64, glitch=63)
    with pytest.raises(ValueError):
        measure.check_lines(time, record, 64, 1.2, 0, 4e-9)
    time, record = lines(64, glitch=64)
    with pytest.raises(ValueError):
        measure.check_lines(time, record, 64, 1.2, 0, 4e-9)
    with pytest.raises(ValueError):
        measure.check_lines(time, {}, 64, 1.2, 0, 4e-9)


# figures


def test_fine_step_of_the_design():
    # 50 aF at 5.8 GHz with 443 fF: 5.8e9 * 50e-18 / (2 * 443e-15) = 327.3 kHz
    step = measure.step_hz(5.8e9, 50e-18, 443e-15)
    print(f"fine step {step / 1e3:.2f} kHz")
    assert step == pytest.approx(327.31e3, rel=1e-4)


def test_tank_capacitance_of_the_design():
    # 1.8 nH at 5.8 GHz: 1 / ((2 pi 5.8e9)^2 1.8e-9) = 418.3 fF
    assert measure.tank_capacitance(5.8e9, 1.8e-9) == pytest.approx(418.34e-15, rel=1e-4)
    with pytest.raises(ValueError):
        measure.tank_capacitance(0.0, 1.8e-9)


def test_time_mean_weights_by_time():
    # 1 mA for 1 ns on 1,001 samples, then 3 mA for 3 ns on 4 samples: 2.5 mA
    time = np.concatenate((np.linspace(0, 1e-9, 1001), [1.001e-9, 2e-9, 3e-9, 4e-9]))
    current = np.where(time <= 1e-9, 1e-3, 3e-3)
    mean = measure.time_mean(time, current, 0, 4e-9)
    print(f"time-weighted mean {mean * 1e3:.4f} mA, sample mean {current.mean() * 1e3:.4f} mA")
    assert mean == pytest.approx(2.5e-3, rel=1e-3)


def test_swing_is_the_smallest_cycle():
    # Cycles alternate 1.6 and 1.2 Vpp, so the swing is 1.2 Vpp, not the 1.4 Vpp mean
    time = np.arange(0, 4e-9, STEP)
    cycle = np.floor(time * F0).astype(int)
    value = np.where(cycle % 2, 0.6, 0.8) * np.sin(2 * np.pi * F0 * time)
    assert measure.swing_pp(time, value, 0.05e-9, 3.9e-9) == pytest.approx(1.2, rel=2e-3)


# noise


def test_leeson_matches_textbook_form():
    resistance, capacitance, amplitude, factor, offset = 550.0, 1.2e-12, 0.5, 2.0, 1e6
    temperature = 300.0
    boltzmann = 1.380649e-23
    density = 4 * boltzmann * temperature * factor / resistance
    measured = measure.leeson_dbc_hz(density, capacitance, amplitude, offset)
    textbook = 10 * math.log10(
        factor * boltzmann * temperature
        / (resistance * amplitude**2 * capacitance**2 * (2 * math.pi * offset) ** 2)
    )
    print(f"phase noise {measured:.3f} dBc/Hz, textbook {textbook:.3f} dBc/Hz")
    assert measured == pytest.approx(textbook, abs=1e-9)
    assert measure.leeson_dbc_hz(density, capacitance, amplitude, 2 * offset) == pytest.approx(
        measured - 20 * math.log10(2), abs=1e-9
    )


def test_tank_noise_density():
    density = measure.tank_thermal_noise_density(550.0, 300.0)
    print(f"tank noise {density * 1e12:.3f} pA/rtHz")
    assert density == pytest.approx(5.488e-12, rel=1e-3, abs=0)
    assert measure.leeson_dbc_hz(density**2, 1e-12, 0.5, 1e6) < measure.leeson_dbc_hz(
        2 * density**2, 1e-12, 0.5, 1e6
    )


def test_noise_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.tank_thermal_noise_density(0.0, 300.0)
    with pytest.raises(ValueError):
        measure.tank_thermal_noise_density(550.0, math.nan)
    with pytest.raises(ValueError):
        measure.leeson_dbc_hz(1e-22, 1e-12, 0.0, 1e6)
    with pytest.raises(ValueError):
        measure.leeson_dbc_hz(1e-22, -1e-12, 0.5, 1e6)
