import numpy as np
import pytest

import eye
import lane


def test_dac_code_ends_and_middle():
    assert lane.dac_code(0.45 * 0.7, 0.7) == 0
    assert lane.dac_code(0.95 * 0.7, 0.7) == 127
    assert lane.dac_code(0.6 * 0.7, 0.7) == 38
    assert lane.dac_code(0.1, 0.7) == 0
    assert lane.dac_code(0.8, 0.7) == 127


def test_code_bits_are_little_endian():
    assert lane.code_bits(83, 7) == [1, 1, 0, 0, 1, 0, 1]
    assert lane.thermometer(3)[:4] == [1, 1, 1, 0]
    assert sum(lane.thermometer(63)) == 63


def pad_eye(centre):
    return eye.Eye(0.2, 0.9, centre, 0.545, 0.455)


def test_strobe_lands_on_the_eye_centre_with_the_lowest_code():
    # 2 ps a code from 120 ps: the edge meets the centre at two codes a UI apart, and the lower one is taken
    strobe = 120e-12 + 2e-12 * np.arange(64)
    centre = lane.CLOCK_REFERENCE + 150e-12 - lane.READ_START
    codes = lane.choose_codes(pad_eye(centre), strobe, 0.7)
    assert codes["delay"] == 15
    assert abs(codes["strobe_error"]) < 1e-15
    later = lane.choose_codes(pad_eye(centre + 20e-12), strobe, 0.7)
    assert later["delay"] == 25


def test_thresholds_become_codes():
    codes = lane.choose_codes(pad_eye(0.0), 120e-12 + 2e-12 * np.arange(64), 0.7)
    assert (codes["hi"], codes["lo"]) == (lane.dac_code(0.545, 0.7), lane.dac_code(0.455, 0.7))
    assert codes["hi"] > codes["lo"]


def test_step_is_monotonic_in_time():
    text = lane.step([(0, 0), (1e-9, 1), (2e-9, 0)], 0.7)
    numbers = [float(word) for word in text[4:-1].split()]
    times = numbers[0::2]
    assert times == sorted(times)
    assert numbers[1::2] == [0, 0, 0.7, 0.7, 0]


def test_transistors_counted_through_the_hierarchy():
    cells = """.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=3
Cw y vss {wire*cfac}
.ends
.subckt buffer a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends
"""
    top = ".subckt top a y vdd vss\nxb a m vdd vss buffer\nxi m\n+ y vdd vss inv\n.ends\n"
    assert lane.transistors([cells, top], "top") == 6
    with pytest.raises(lane.LaneError):
        lane.transistors([cells], "top")
