# Oscillator waveform measurements

import math
from dataclasses import dataclass

import numpy as np
from scipy import constants

EDGES = ("rise", "fall")

# Bounds of a settled oscillator window, halves compared
# The envelope bound keeps the swing rows and the tank swing that drives the
# array within 1%. A settled window of 3 to 4 ns reads frequency with 8 to
# 10 kHz of scatter on the simulator's time grid (tails to 60 kHz), so the
# whole oscillator is held to 0.3 MHz and judges only fine ranges and coarse
# steps, never one fine step.
ENVELOPE_DRIFT = 0.01
FREQUENCY_DRIFT_HZ = 0.3e6

# Thermometer line levels, as fractions of vdd
LINE_HIGH = 0.9
LINE_LOW = 0.1

RISING = 1
FALLING = -1


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _positive(value, name):
    number = _finite(value, name)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _wave(time, value, name="value"):
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"time and {name} must be numeric arrays") from None
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError(f"time and {name} must be one-dimensional")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples but {name} has {value.size}")
    if time.size < 2:
        raise ValueError(f"{time.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError(f"time or {name} holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def _window(time, start, stop):
    start = time[0] if start is None else _finite(start, "start")
    stop = time[-1] if stop is None else _finite(stop, "stop")
    if stop <= start:
        raise ValueError(f"window stop {stop} is not after start {start}")

    # Allow for the rounding of the last time point
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(
            f"window [{start}, {stop}] is outside the record [{time[0]}, {time[-1]}]"
        )
    return start, stop


def _mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 samples in [{start}, {stop}]")
    segment_time = time[inside]
    segment = value[inside]
    area = np.sum(0.5 * (segment[1:] + segment[:-1]) * np.diff(segment_time))
    return area / (segment_time[-1] - segment_time[0])


def crossings(time, value, level=0.0, edge="rise"):
    """Return the linearly interpolated times at which value crosses level on the given edge."""
    time, value = _wave(time, value)
    level = _finite(level, "level")
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # Count a sample exactly at the level as above it
    above = value - level >= 0
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    before = value[index] - level
    after = value[index + 1] - level
    share = -before / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, start, stop):
    """Return the mean frequency from the rising zero crossings inside [start, stop]."""
    time, value = _wave(time, value)
    start, stop = _window(time, start, stop)
    edges = crossings(time, value)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings in [{start}, {stop}], at least 3 are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_peak_to_peak(time, value, start=None, stop=None):
    """Return the peak-to-peak value of every whole cycle in the window and the cycle centre times."""
    time, value = _wave(time, value)
    start, stop = _window(time, start, stop)
    centred = value - _mean(time, value, start, stop)

    edges = crossings(time, centred)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings in [{start}, {stop}], no whole cycle")

    # Take the extremes of the samples between successive crossings
    bounds = np.searchsorted(time, edges)
    swings = np.empty(edges.size - 1)
    for cycle, (first, last) in enumerate(zip(bounds[:-1], bounds[1:])):
        samples = centred[first:last]
        if samples.size == 0:
            raise ValueError(f"cycle at {edges[cycle]} holds no sample")
        swings[cycle] = samples.max() - samples.min()
    centres = 0.5 * (edges[:-1] + edges[1:])
    return swings, centres


def swing_pp(time, value, start, stop):
    """Return the peak-to-peak value of the smallest whole cycle inside [start, stop]."""
    swings, _ = cycle_peak_to_peak(time, value, start, stop)
    return float(swings.min())


def time_mean(time, value, start, stop):
    """Return the time-weighted mean of value over [start, stop], by the trapezoid rule."""
    time, value = _wave(time, value)
    start, stop = _window(time, start, stop)
    return float(_mean(time, value, start, stop))


def settle_time(time, value, enable_time, fraction=0.9, final_start=None, final_stop=None):
    """Return the delay after enable_time at which the envelope last rises through
    fraction of its final value and then stays above it to the end of the record.
    """
    time, value = _wave(time, value)
    enable_time = _finite(enable_time, "enable_time")
    fraction = _finite(fraction, "fraction")
    if not 0 < fraction <= 1:
        raise ValueError(f"fraction must be in (0, 1], got {fraction}")
    if not time[0] <= enable_time < time[-1]:
        raise ValueError(f"enable_time {enable_time} is outside the record")
    swings, centres = cycle_peak_to_peak(time, value, enable_time, time[-1])

    # Average the envelope over the final window
    if final_start is None:
        final_start = time[-1] - 0.2 * (time[-1] - time[0])
    if final_stop is None:
        final_stop = time[-1]
    final_start, final_stop = _window(time, final_start, final_stop)
    final = (centres >= final_start) & (centres <= final_stop)
    if not np.any(final):
        raise ValueError(f"no whole cycle in the final window [{final_start}, {final_stop}]")
    level = fraction * swings[final].mean()
    if level <= 0:
        raise ValueError("final envelope is not positive")

    # Find the last cycle below the level
    below = np.flatnonzero(swings < level)
    if below.size == 0:
        raise ValueError("envelope is above the level from the first cycle, so its crossing is not seen")
    last = below[-1]
    if last == swings.size - 1:
        raise ValueError("envelope does not stay above the level to the end of the record")

    # Interpolate between the cycle centres around the crossing
    share = (level - swings[last]) / (swings[last + 1] - swings[last])
    crossing = centres[last] + share * (centres[last + 1] - centres[last])
    return crossing - enable_time


def later_settle_time(*settle_times):
    """Return the latest of several settling times."""
    if not settle_times:
        raise ValueError("no settling time given")
    values = [_finite(value, "settling time") for value in settle_times]
    if min(values) < 0:
        raise ValueError(f"negative settling time in {values}")
    return max(values)


def fundamental(time, value, frequency, start, stop):
    """Return the complex Fourier coefficient at frequency over whole periods in the window,
    scaled so that a cosine of amplitude A gives A.
    """
    time, value = _wave(time, value)
    frequency = _positive(frequency, "frequency")
    start, stop = _window(time, start, stop)
    period = 1.0 / frequency
    periods = math.floor((stop - start) / period * (1 + 1e-12))
    if periods < 1:
        raise ValueError(f"window [{start}, {stop}] is shorter than one period")

    # Check the sampling density inside the window
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 samples in [{start}, {stop}]")
    step = float(np.max(np.diff(time[inside])))
    if step > period / 4:
        raise ValueError(f"time step {step} is too coarse for {frequency} Hz")

    # Resample on a uniform grid of whole periods no coarser than the data.
    # Interpolation leaves the samples unchanged where the grids coincide. The
    # median step is used because breakpoints leave a few very short steps.
    # On a fixed grid the ratio is a whole number plus rounding noise, which
    # must not round up to one more point, so it is rounded down within 1e-9.
    median = float(np.median(np.diff(time[inside])))
    per_period = min(4096, max(8, math.ceil(period / median - 1e-9)))
    count = periods * per_period
    grid = start + np.arange(count) * (period / per_period)
    samples = np.interp(grid, time, value)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


def large_signal_capacitance(time, voltage, current, frequency, start, stop):
    """Return Im(I1 / V1) / (2 pi f), with the current taken as flowing into the device."""
    time, voltage = _wave(time, voltage, "voltage")
    time, current = _wave(time, current, "current")
    voltage_1 = fundamental(time, voltage, frequency, start, stop)
    current_1 = fundamental(time, current, frequency, start, stop)
    if abs(voltage_1) <= 1e-12 * max(1.0, float(np.max(np.abs(voltage)))):
        raise ValueError("voltage has no component at the drive frequency")
    return float((current_1 / voltage_1).imag / (2 * np.pi * float(frequency)))


@dataclass
class DnlResult:
    steps: np.ndarray
    lsb: float
    dnl: np.ndarray
    worst_dnl: float
    worst_code: int
    max_abs_dnl: float
    reversals: int


def _direction(direction):
    if direction not in (RISING, FALLING):
        raise ValueError(f"direction must be RISING (+1) or FALLING (-1), got {direction!r}")
    return direction


def dnl(values, direction):
    """Return the per-code steps and their DNL for values that must move in direction.

    The LSB is the mean step taken as a magnitude, so every step of the wrong
    sign is a reversal and reads a DNL below -1.
    """
    direction = _direction(direction)
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("codes must be numeric") from None
    if values.ndim != 1 or values.size < 3:
        raise ValueError(f"at least 3 codes are needed, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite value among the codes")

    steps = np.diff(values)
    lsb = (values[-1] - values[0]) / (values.size - 1)
    if lsb == 0:
        raise ValueError("first and last codes are equal, so no LSB")
    errors = direction * steps / abs(lsb) - 1

    # Report the step into the worst code
    worst = int(np.argmax(np.abs(errors)))
    return DnlResult(
        steps=steps,
        lsb=float(lsb),
        dnl=errors,
        worst_dnl=float(errors[worst]),
        worst_code=worst + 1,
        max_abs_dnl=float(abs(errors[worst])),
        reversals=int(np.count_nonzero(steps * direction <= 0)),
    )


def overlap(fine_range, coarse_steps, direction):
    """Return the fine range over the largest adjacent coarse step, both signed changes.

    fine_range is the change from the lowest to the highest fine code and each
    coarse step the change from one coarse code to the next. A change against
    direction, or of zero, reads 0, so a reversal never counts as overlap.
    """
    direction = _direction(direction)
    fine_range = _finite(fine_range, "fine range")
    try:
        steps = np.atleast_1d(np.asarray(coarse_steps, dtype=float))
    except (TypeError, ValueError):
        raise ValueError("coarse steps must be numeric") from None
    if steps.ndim != 1 or steps.size == 0:
        raise ValueError("no coarse step given")
    if not np.all(np.isfinite(steps)):
        raise ValueError("non-finite coarse step")
    if fine_range * direction <= 0 or np.any(steps * direction <= 0):
        return 0.0
    return fine_range * direction / float(np.max(steps * direction))


def leeson_dbc_hz(noise_current_density, tank_capacitance, amplitude, offset):
    """Return the phase noise in dBc/Hz at offset for a tank noise current density in A^2/Hz,
    the differential tank capacitance and the differential peak amplitude.
    """
    density = _positive(noise_current_density, "noise current density")
    capacitance = _positive(tank_capacitance, "tank capacitance")
    amplitude = _positive(amplitude, "amplitude")
    offset = _positive(offset, "offset")
    omega = 2 * np.pi * offset
    return float(10 * np.log10(density / (4 * capacitance**2 * omega**2 * amplitude**2)))


def tank_thermal_noise_density(resistance, temperature_kelvin):
    """Return sqrt(4kT/R) in A/sqrt(Hz)."""
    resistance = _positive(resistance, "resistance")
    temperature = _positive(temperature_kelvin, "temperature")
    return math.sqrt(4 * constants.k * temperature / resistance)


def envelope_drift(time, value, start, stop):
    """Return the relative change of the mean per-cycle swing from the first to the second half of a window."""
    time, value = _wave(time, value)
    start, stop = _window(time, start, stop)
    middle = 0.5 * (start + stop)
    first = cycle_peak_to_peak(time, value, start, middle)[0].mean()
    second = cycle_peak_to_peak(time, value, middle, stop)[0].mean()
    return float((second - first) / first)


def frequency_drift(time, value, start, stop):
    """Return the change of frequency in Hz from the first to the second half of a window."""
    time, value = _wave(time, value)
    start, stop = _window(time, start, stop)
    middle = 0.5 * (start + stop)
    return frequency(time, value, middle, stop) - frequency(time, value, start, middle)


def settled_swing(time, value, start, stop, name="divider"):
    """Return the smallest whole-cycle swing of a window, refusing one whose envelope still moves."""
    envelope = envelope_drift(time, value, start, stop)
    if not abs(envelope) <= ENVELOPE_DRIFT:
        raise ValueError(f"{name} envelope changes by {envelope:+.2%} across [{start:.4g}, {stop:.4g}], "
                         f"more than {ENVELOPE_DRIFT:.0%}")
    return swing_pp(time, value, start, stop)


def settled_window(time, value, start, stop, name="tank", frequency_bound=FREQUENCY_DRIFT_HZ):
    """Return frequency and smallest whole-cycle swing of a window, refusing one that still moves.

    The window's halves are compared: the mean per-cycle swing may change by
    ENVELOPE_DRIFT of its value and the frequency by frequency_bound.
    """
    bound = _positive(frequency_bound, "frequency bound")
    swing = settled_swing(time, value, start, stop, name)
    drift = frequency_drift(time, value, start, stop)
    if not abs(drift) <= bound:
        raise ValueError(f"{name} frequency changes by {drift / 1e3:+.1f} kHz across [{start:.4g}, {stop:.4g}], "
                         f"more than {bound / 1e3:g} kHz")
    return frequency(time, value, start, stop), swing


def check_lines(time, lines, code, vdd, start, stop):
    """Fail unless every saved thermometer line holds the level of the fine code in [start, stop].

    lines maps a line index k to its voltage. Line k is high exactly when
    k < code. Returns the number of saved lines that are high.
    """
    if not lines:
        raise ValueError("no thermometer line saved")
    code = int(code)
    if not 0 <= code <= 127:
        raise ValueError(f"fine code {code} is outside 0 to 127")
    vdd = _positive(vdd, "vdd")
    high = 0
    for index, voltage in sorted(lines.items()):
        line_time, voltage = _wave(time, voltage, f"th{index}")
        start, stop = _window(line_time, start, stop)
        inside = voltage[(line_time >= start) & (line_time <= stop)]
        if inside.size == 0:
            raise ValueError(f"no sample of th{index} in [{start}, {stop}]")
        if index < code:
            if inside.min() < LINE_HIGH * vdd:
                raise ValueError(f"th{index} falls to {inside.min():.3f} V in [{start:.4g}, {stop:.4g}], "
                                 f"but fine {code} holds it high")
            high += 1
        elif inside.max() > LINE_LOW * vdd:
            raise ValueError(f"th{index} rises to {inside.max():.3f} V in [{start:.4g}, {stop:.4g}], "
                             f"but fine {code} holds it low")
    expected = sum(1 for index in lines if index < code)
    if high != expected:
        raise ValueError(f"{high} saved lines high, fine {code} asks for {expected}")
    return high


def tank_capacitance(frequency, inductance):
    """Return the differential tank capacitance that resonates with inductance at frequency."""
    frequency = _positive(frequency, "frequency")
    inductance = _positive(inductance, "inductance")
    return 1 / ((2 * math.pi * frequency) ** 2 * inductance)


def step_hz(frequency, capacitance_step, tank_capacitance):
    """Return the frequency step of a small capacitance step: f * dC / (2 C), positive for a fall."""
    frequency = _positive(frequency, "frequency")
    capacitance_step = _finite(capacitance_step, "capacitance step")
    tank_capacitance = _positive(tank_capacitance, "tank capacitance")
    return frequency * capacitance_step / (2 * tank_capacitance)
