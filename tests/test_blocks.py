# Block run tests with ideal bank and array fixtures

import numpy as np
import pytest

from ideal_blocks import empty_corner, ideal_array, switched_capacitor
from whittlestep import blocks

F0 = 5.8e9
VDD = 1.2
SWING = 1.43
COMMON = 0.6
UNIT = 2e-15
BASE = 70e-15
ARRAY_UNIT = 50e-18
ARRAY_BASE = 30e-15


def ideal_bank(path, settle):
    """Write a coarse_bank whose bit b is 2^b units, following its coarse line through an RC of settle.

    Each bit is a linear capacitor whose far plate follows the tank scaled by
    the filtered line, with its current mirrored into tankn.
    """
    lines = [".subckt coarse_bank tankp tankn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 vdd vss",
             f"cbase tankp tankn {BASE:g}"]
    for bit in range(6):
        lines += [f"rsel{bit} coarse{bit} sel{bit} 100k",
                  f"csel{bit} sel{bit} vss {settle / 100e3:g}"]
        lines += switched_capacitor(bit, f"sel{bit}", UNIT * 2 ** bit)
    lines.append(".ends coarse_bank")
    path.write_text("\n".join(lines) + "\n")


def run_fixtures(folder, settle=10e-12, array_codes=(0, 64, 127)):
    header, netlist = empty_corner(folder)
    ideal_bank(folder / "bank.spice", settle)
    ideal_array(folder / "array.spice", ARRAY_UNIT, base=ARRAY_BASE)
    return blocks.run(header, netlist, folder, F0, SWING, COMMON, VDD, array_codes,
                      bank=folder / "bank.spice", array=folder / "array.spice")


def test_bank_codes_of_a_hand_worked_case():
    # Off at 10, bits of 1, 2.5, 4, 8.5, 16 and 33: code 5 is 10 + 1 + 4, code 63 is 75
    copies = [10.0, 11.0, 12.5, 14.0, 18.5, 26.0, 43.0]
    codes = blocks.bank_codes(copies)
    print(f"blocks: codes 0 to 7 {codes[:8]}, code 63 {codes[63]}")
    assert codes.shape == (64,)
    assert codes[0] == 10.0 and codes[1] == 11.0 and codes[2] == 12.5
    assert codes[5] == 15.0 and codes[6] == 16.5
    assert codes[32] == 43.0 and codes[31] == 10.0 + 1 + 2.5 + 4 + 8.5 + 16
    assert codes[63] == 75.0


@pytest.mark.parametrize("copies", [
    [10.0] * 6, [10.0] * 8, [10.0, 11.0, np.nan, 14.0, 18.0, 26.0, 42.0], [10.0, "x", 12.0, 14.0, 18.0, 26.0, 42.0],
    [[10.0] * 7], None, [10.0, 11.0, np.inf, 14.0, 18.0, 26.0, 42.0],
], ids=["six", "eight", "nan", "text", "two-dimensional", "none", "infinite"])
def test_bank_codes_refuse_a_garbled_input(copies):
    print(f"blocks: copies {copies!r}")
    with pytest.raises(ValueError):
        blocks.bank_codes(copies)


def test_bank_levels_put_each_bit_on_alone():
    levels = [blocks.bank_levels(copy) for copy in range(blocks.BANK_COPIES)]
    assert levels[0] == [0] * 6
    for bit in range(6):
        assert levels[bit + 1] == [int(index == bit) for index in range(6)]


@pytest.mark.parametrize("codes", [(0, 128), (-1, 64), (0, 0), (), (0.5, 64), ("x",)])
def test_block_run_refuses_codes_out_of_range(tmp_path, codes):
    with pytest.raises(ValueError):
        blocks.run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, F0, SWING, COMMON, VDD, codes)


def test_block_copies_read_an_ideal_bank_and_array(tmp_path):
    # The array codes are out of order, so a swapped copy would show
    codes = (127, 0, 64)
    print(f"blocks: ideal bank of 2 fF units and ideal array at codes {codes}")
    bank, capacitance = run_fixtures(tmp_path, array_codes=codes)
    print(f"blocks: bank {bank * 1e15} fF, array {capacitance * 1e15} fF")
    assert bank.shape == (7,) and capacitance.shape == (3,)
    assert bank[0] == pytest.approx(BASE, rel=0.005)
    for bit in range(6):
        assert bank[bit + 1] - bank[0] == pytest.approx(UNIT * 2 ** bit, rel=0.005)
    assert capacitance == pytest.approx([ARRAY_BASE + code * ARRAY_UNIT for code in codes], rel=0.005)

    # One grid cancels its own error in a difference of codes
    range_step = (capacitance[0] - capacitance[1]) / 127
    print(f"blocks: array step {range_step * 1e18:.3f} aF, bank LSB {(bank[1] - bank[0]) * 1e15:.4f} fF")
    assert range_step == pytest.approx(ARRAY_UNIT, rel=0.005)
    codes_64 = blocks.bank_codes(bank)
    assert np.diff(codes_64) == pytest.approx(np.full(63, UNIT), rel=0.005)


def test_slow_bank_reads_the_same_copies_as_a_fast_one(tmp_path):
    # Lines held from the operating point leave nothing for a 10 ns RC to settle
    print("blocks: ideal bank with its lines filtered by 10 ns, then by 10 ps")
    slow, _ = run_fixtures(tmp_path / "slow", settle=10e-9, array_codes=(0,))
    fast, _ = run_fixtures(tmp_path / "fast", settle=10e-12, array_codes=(0,))
    print(f"blocks: slow {slow * 1e15} fF, fast {fast * 1e15} fF")
    assert slow == pytest.approx(fast, rel=1e-3)
    assert slow[6] - slow[0] == pytest.approx(32 * UNIT, rel=0.005)
