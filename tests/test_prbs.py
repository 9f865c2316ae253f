import pathlib
import re
import subprocess
import sys

import pytest

import prbs

ROOT = pathlib.Path(__file__).resolve().parents[1]


def points(text):
    match = re.fullmatch(r"PWL\((.*)\)", text)
    assert match, text
    return [float(word) for word in match[1].split()]


def test_period_is_127_with_64_ones():
    bits = prbs.prbs7(2 * 127)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert len(set(bits)) == 2


def test_first_bits_from_all_ones():
    # x[n] = x[n-6] ^ x[n-7] with seven ones before x[0]
    assert prbs.prbs7(16) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def test_seed_bit_order():
    # bit 0 of the seed is the newest bit, bit 6 the oldest
    assert prbs.prbs7(8, seed=0x01) == [0, 0, 0, 0, 0, 1, 1, 0]
    assert prbs.prbs7(8, seed=0x40) == [1, 0, 0, 0, 0, 0, 1, 1]


def test_every_seed_is_a_rotation():
    reference = "".join(map(str, prbs.prbs7(254)))
    for seed in (0x01, 0x2a, 0x55, 0x7e):
        assert "".join(map(str, prbs.prbs7(127, seed))) in reference


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed)


def test_pwl_times_and_levels():
    text = prbs.pwl([0, 1, 1, 0], ui=100e-12, start=50e-12, low=0.1, high=0.9, edge=20e-12)
    expected = [0.0, 0.1, 140e-12, 0.1, 160e-12, 0.9, 340e-12, 0.9, 360e-12, 0.1]
    assert points(text) == pytest.approx(expected, abs=1e-18)


def test_pwl_single_bit():
    text = prbs.pwl([0, 1, 0], ui=62.5e-12, start=37.5e-12, low=0.0, high=1.0, edge=15e-12)
    expected = [0.0, 0.0, 92.5e-12, 0.0, 107.5e-12, 1.0, 155e-12, 1.0, 170e-12, 0.0]
    assert points(text) == pytest.approx(expected, abs=1e-18)


def test_pwl_first_level_holds_from_zero():
    text = prbs.pwl([1, 1, 0], ui=62.5e-12, start=0.0, low=0.28, high=0.7, edge=15e-12)
    expected = [0.0, 0.7, 117.5e-12, 0.7, 132.5e-12, 0.28]
    assert points(text) == pytest.approx(expected, abs=1e-18)


@pytest.mark.parametrize("ui, start, edge", [(62.5e-12, 100e-12, 62.5e-12), (62.5e-12, 100e-12, 0.0), (62.5e-12, -1e-12, 15e-12)])
def test_pwl_bad_timing_raises(ui, start, edge):
    with pytest.raises(ValueError):
        prbs.pwl([0, 1], ui, start, 0.0, 0.7, edge)


def test_command_line_bits():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "prbs.py"), "--bits", "--count", "16"],
                            capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "0000001000001100"
