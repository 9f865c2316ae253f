import pytest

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


def test_trim_bits_are_sign_and_magnitude():
    assert lane.trim_bits(0) == [0, 0, 0, 0, 0, 1]
    assert lane.trim_bits(5) == [1, 0, 1, 0, 0, 1]
    assert lane.trim_bits(-5) == [1, 0, 1, 0, 0, 0]
    assert lane.trim_bits(31) == [1, 1, 1, 1, 1, 1]
    with pytest.raises(lane.LaneError):
        lane.trim_bits(32)
    with pytest.raises(lane.LaneError):
        lane.trim_bits(-32)


def test_model_error_is_relative_to_the_lane():
    assert lane.error_pct(0.18, 0.2) == pytest.approx(10.0)
    assert lane.error_pct(0.22, 0.2) == pytest.approx(10.0)
    assert lane.error_pct(0.1, 0.2) == pytest.approx(50.0)
    with pytest.raises(lane.LaneError):
        lane.error_pct(0.1, 0.0)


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


def test_data_rate_from_fitted_edges():
    import numpy as np
    edges = 1e-9 + 500e-12 * np.arange(20)
    wobble = np.where(np.arange(20) % 2, 0.15e-12, -0.15e-12)
    assert lane.data_rate(edges + wobble, 8) == 16.0
    assert lane.data_rate(edges[::-1][::-1] - wobble, 8) == 16.0
    assert lane.data_rate(1e-9 + 1e-9 * np.arange(10), 8) == 8.0
    assert lane.data_rate(1e-9 + 501e-12 * np.arange(20), 8) == pytest.approx(15.968, abs=1e-3)
    with pytest.raises(lane.LaneError):
        lane.data_rate(edges[:3], 8)
    with pytest.raises(lane.LaneError):
        lane.data_rate(edges[::-1], 8)


def test_write_words_launch_within_half_a_nanosecond_before_the_turnaround():
    import numpy as np
    edges = 0.7e-9 + 500e-12 * np.arange(6)
    launch, words, captured, stop = lane.write_plan(edges)
    assert launch[0] == pytest.approx(1.95e-9)
    assert np.diff(launch) == pytest.approx(np.full(lane.WRITE_WORDS + 1, 500e-12))
    assert words[0] == [1] * 8 and words[-1] == [1] * 8 and len(words) == lane.WRITE_WORDS + 2
    assert captured == pytest.approx(2.2e-9)
    assert stop == pytest.approx(2.2e-9 + 49 * lane.UI + lane.WRITE_SEARCH)
    later, _, _, _ = lane.write_plan(edges + 100e-12)
    assert later[0] == pytest.approx(2.05e-9)
    assert lane.WRITE_TURNAROUND - 0.5e-9 < later[0] <= lane.WRITE_TURNAROUND
    with pytest.raises(lane.LaneError):
        lane.write_plan(edges[:3])


def test_read_and_write_slices_hold_the_blocks_of_their_direction():
    import pathlib
    root = pathlib.Path(lane.__file__).resolve().parent.parent
    cells = [path.read_text() for path in sorted((root / "circuits").glob("*.sp"))]
    texts = cells + [(root / "testbench" / name).read_text() for name in ("lane_read_slice.sp", "lane_write_slice.sp")]
    count = {name: lane.transistors(texts, name) for name in ("dq_slice", "dq_slice_read", "dq_slice_write", "ser_8to2",
                                                               "tx_mux", "clk_div", "clk_buf", "clk_rx", "cs_sampler",
                                                               "pad_esd", "rx_term", "pod_driver")}
    write_only = count["ser_8to2"] + count["clk_div"] + count["clk_buf"]
    assert count["dq_slice_read"] + write_only == count["dq_slice"]
    pad = count["pad_esd"] + count["rx_term"] + count["pod_driver"] + 4 * count["cs_sampler"]
    assert count["dq_slice_write"] == pad + count["clk_rx"] + write_only + count["tx_mux"] + count["clk_buf"]


def test_transmit_streams_switch_through_the_read_half_a_period_apart():
    lines = lane.transmit_streams(2e-9, 0.7)
    assert [line.split()[0] for line in lines] == ["vstream_a", "rstream_a", "vstream_b", "rstream_b"]
    edges = {}
    for line in (lines[0], lines[2]):
        numbers = [float(word) for word in line[line.index("PWL(") + 4:-1].split()]
        times, volts = numbers[0::2], numbers[1::2]
        assert set(volts) == {0.0, 0.7}
        centres = [(times[k] + times[k + 1]) / 2 for k in range(1, len(times) - 1, 2)]
        edges[line.split()[0]] = centres
        assert len(centres) > 4 and centres[-1] < 2e-9 + 2 * lane.PERIOD
    phase_a = (edges["vstream_a"][0] - lane.CLOCK_REFERENCE) % lane.PERIOD
    phase_b = (edges["vstream_b"][0] - lane.CLOCK_REFERENCE) % lane.PERIOD
    assert phase_a - phase_b == pytest.approx(lane.PERIOD / 2)


def test_write_deck_sampler_clocks_are_opposite_phases_of_the_half_rate_clock():
    lines = lane.sampler_clocks(0.7)
    assert [line.split()[0] for line in lines] == ["vck0", "rck0", "vck180", "rck180"]
    ck0, ck180 = (line[line.index("pulse(") + 6:-1].split() for line in (lines[0], lines[2]))
    assert float(ck0[1]) == pytest.approx(0.7) and float(ck0[6]) == pytest.approx(lane.PERIOD)
    assert float(ck180[2]) - float(ck0[2]) == pytest.approx(lane.PERIOD / 2)
    assert float(ck0[5]) + float(ck0[3]) == pytest.approx(lane.PERIOD / 2)
