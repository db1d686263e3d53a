# Supply pushing figures

import math

import numpy as np
import pytest

from whittlestep import pushing

VDD = 1.2
STEP = 1e-12
STOP = 13.5e-9
CODE_EDGE = 9.1e-9


def oscillator(time, frequency):
    """Return a tank wave whose instantaneous frequency follows the given array."""
    phase = 2 * math.pi * np.cumsum(frequency) * STEP
    return 0.8 * np.sin(phase)


def record(low=5.8e9, push_hz=-8e6, fine_range_hz=34e6, drift_hz_per_s=0.5e15, other_drift=0.0):
    """Return a pushing record: A at fine 0 then 127, B on the higher supply at fine 0, both drifting alike."""
    time = np.arange(round(STOP / STEP) + 1) * STEP
    drift = drift_hz_per_s * (time - 6.5e-9)
    stepped = np.where(time > CODE_EDGE, -fine_range_hz, 0.0)
    line = np.where(time > CODE_EDGE, VDD, 0.0)
    return {
        "time": time,
        "vtank": oscillator(time, low + drift + stepped),
        "vtankb": oscillator(time, low + push_hz + drift * (1 + other_drift)),
        "th0": line, "th63": line, "th126": line,
    }


def test_known_pushing_and_fine_step():
    print("pushing: -400 MHz/V and 34 MHz over 127 codes under a common drift")
    results = pushing.figures(record(), VDD)
    assert results["pushing_mhz_per_v"] == pytest.approx(-400, abs=2)
    assert results["fine_lsb_khz"] == pytest.approx(34e3 / 127, rel=0.01)
    assert results["pushing_lsb_per_mv"] == pytest.approx(-400 / (34e3 / 127), rel=0.01)
    assert results["push_f_ghz"] == pytest.approx(5.8, abs=2e-3)


def test_rising_frequency_reads_positive_pushing():
    print("pushing: B above A reads +300 MHz/V")
    results = pushing.figures(record(push_hz=6e6), VDD)
    assert results["pushing_mhz_per_v"] == pytest.approx(300, abs=2)
    assert results["pushing_lsb_per_mv"] > 0


def test_difference_that_still_moves_is_refused():
    print("pushing: B drifts 2.5 times as fast as A")
    with pytest.raises(ValueError, match="difference of A and B"):
        pushing.figures(record(drift_hz_per_s=0.3e15, other_drift=1.5), VDD)


def test_fine_range_with_the_wrong_sign_fails():
    print("pushing: fine 127 above fine 0")
    with pytest.raises(ValueError, match="raises the frequency"):
        pushing.figures(record(fine_range_hz=-34e6), VDD)


def test_lines_that_miss_the_code_fail():
    print("pushing: thermometer lines stuck low")
    data = record()
    data["th0"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="th0"):
        pushing.figures(data, VDD)


def test_missing_record_fails(tmp_path):
    print("pushing: no pushing.txt")
    with pytest.raises(ValueError, match="not found"):
        pushing.main(["pushing", str(tmp_path)])
