# Array splice tests with known answers

import numpy as np
import pytest

from whittlestep import array, finedac

# Steps in aF of codes 0 to 7, uneven on purpose
STEPS = [50.0, 48.0, 53.0, 51.0, 47.0, 52.0, 49.0]


def continuous():
    return 30000.0 + np.concatenate(([0.0], np.cumsum(STEPS)))


def test_splice_takes_every_step_from_its_own_part():
    values = continuous()
    parts = [(range(0, 4), values[0:4]),
             (range(3, 8), values[3:8] + 1.5)]
    print("splice: two parts 1.5 aF apart at code 3")
    joined = array.splice(parts)
    print(joined)

    # Integer values keep the sums exact
    assert np.array_equal(joined, values)
    assert np.array_equal(np.diff(joined), STEPS)


def test_splice_of_four_parts_matches_one_sweep():
    values = continuous()
    offsets = [0.0, -3.0, 7.0, 2.0]
    codes = [range(0, 2), range(1, 4), range(3, 6), range(5, 8)]
    parts = [(part, values[part.start:part.stop] + offset) for part, offset in zip(codes, offsets)]
    print(f"splice: four parts with offsets {offsets} aF")
    assert np.array_equal(np.diff(array.splice(parts)), STEPS)


def test_bench_parts_overlap_on_one_code():
    parts = finedac.part_codes()
    print(f"splice: bench parts {[(part[0], part[-1]) for part in parts]}")
    assert len(parts) == finedac.PARTS
    assert parts[0][0] == 0 and parts[-1][-1] == 127
    for before, after in zip(parts, parts[1:]):
        assert after[0] == before[-1]
    assert sum(len(part) for part in parts) == len(finedac.CODES) + finedac.PARTS - 1


@pytest.mark.parametrize("parts", [
    [(range(0, 4), [0.0, 1.0, 2.0, 3.0]), (range(4, 8), [4.0, 5.0, 6.0, 7.0])],
    [(range(0, 4), [0.0, 1.0, 2.0, 3.0]), (range(2, 8), [2.0, 3.0, 4.0, 5.0, 6.0, 7.0])],
    [(range(0, 4), [0.0, 1.0, 2.0, 3.0]), (range(3, 8), [4.0, 5.0, 6.0, 7.0])],
    [(range(0, 4), [0.0, 1.0, 2.0, 3.0]), (range(3, 8), [3.0, 3.0, 4.0, 5.0, 6.0, 7.0])],
], ids=["no overlap", "two codes", "value missing", "value extra"])
def test_splice_refuses_an_overlap_that_does_not_match(parts):
    print(f"splice: parts of codes {[(codes[0], codes[-1]) for codes, _ in parts]}")
    with pytest.raises(ValueError):
        array.splice(parts)


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf, "x", None])
def test_splice_refuses_garbled_values(value):
    print(f"splice: {value!r} at code 5")
    parts = [(range(0, 4), [0.0, 1.0, 2.0, 3.0]), (range(3, 8), [3.0, 4.0, value, 6.0, 7.0])]
    with pytest.raises(ValueError):
        array.splice(parts)


def test_splice_refuses_no_parts():
    with pytest.raises(ValueError):
        array.splice([])
