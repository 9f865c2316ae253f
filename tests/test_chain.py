import re
import subprocess
import sys

import numpy as np
import pytest

import chain

ROOT = chain.PATTERN.parent.parent
VDD = 0.7


def levels(text):
    return re.findall(r"\{(src_\w+)\}", text.split("vdata", 1)[1].split("vmark_overdrive")[0])


def test_pattern_picks_the_threshold_of_the_bit_before():
    text = chain.pattern_text([1, 0, 0, 1, 1], [20, 20, 20, 10, 10])
    steps = levels(text)[3:]
    # calibration, then 1 after 0, 0 after 1, 0 after 0, 1 after 0 at the second step, 1 after 1
    assert steps == ["src_low", "src_0_01", "src_0_01", "src_0_10", "src_0_10", "src_0_00", "src_0_00", "src_1_01",
                     "src_1_01", "src_1_11"]
    assert ".param src_1_10={(thr_hi-overdrive_1*1m-pad_offset)/pad_gain}" in text
    assert ".param src_0_01={(thr_lo+overdrive_0*1m-pad_offset)/pad_gain}" in text


def test_pattern_refuses_bad_bits_and_overdrives():
    with pytest.raises(chain.ChainError):
        chain.pattern_text([1, 2], [20, 20])
    with pytest.raises(chain.ChainError):
        chain.pattern_text([1, 0], [20])
    with pytest.raises(chain.ChainError):
        chain.pattern_text([1, 0], [20, -5])


def test_committed_pattern_is_the_generated_one():
    assert chain.PATTERN.read_text() == chain.pattern_text()


def test_overdrive_is_measured_from_the_selected_threshold():
    sent = [1, 0, 0, 1, 1]
    hi, lo = np.full(5, 0.53), np.full(5, 0.45)
    pad = np.array([0.47, 0.51, 0.44, 0.455, 0.55])
    got = chain.overdrive_mv(pad, hi, lo, sent)
    assert got == pytest.approx([20, 20, 10, 5, 20])


def test_overdrive_is_negative_on_the_wrong_side():
    got = chain.overdrive_mv(np.array([0.44, 0.54]), np.full(2, 0.53), np.full(2, 0.45), [1, 0])
    assert got == pytest.approx([-10, -10])


def clock(period, count=40, step=1e-12, delay=0.0):
    time = np.arange(0, count * period, step)
    return time, np.where(((time - delay) % period) < period / 2, VDD, 0.0)


def test_data_rate_is_two_bits_a_clock_period():
    assert chain.data_rate_gbps(*clock(125e-12), VDD / 2) == pytest.approx(16.0, rel=1e-3)
    assert chain.data_rate_gbps(*clock(250e-12), VDD / 2) == pytest.approx(8.0, rel=1e-3)


def test_a_stopped_clock_fails():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(chain.ChainError):
        chain.data_rate_gbps(time, np.zeros_like(time), VDD / 2)


def test_bits_take_the_nearest_sampling_edge():
    time, ck0 = clock(125e-12, delay=10e-12)
    ck180 = VDD - ck0
    got = chain.bit_instants(time, ck0, ck180, VDD / 2, 260e-12, 6)
    assert got == pytest.approx(260e-12 + np.arange(6) * 62.5e-12, abs=1e-12)
    with pytest.raises(chain.ChainError):
        chain.bit_instants(time, ck0, ck180, VDD / 2, 290e-12, 6)


def steps_wave(changes, time):
    level = np.zeros_like(time)
    for index, moment in enumerate(changes):
        level[time >= moment] = VDD * ((index + 1) % 2)
    return level


def test_setup_and_hold_take_the_worst_of_each_side():
    time = np.arange(0, 1e-9, 0.1e-12)
    captures = [300e-12, 600e-12]
    clock_wave = steps_wave([299.9e-12, 320e-12, 599.9e-12, 620e-12], time)
    # first capture: 20 ps setup, 50 ps hold; second: 45 ps setup, 15 ps hold
    data = steps_wave([280e-12, 350e-12, 555e-12, 615e-12], time)
    setup, hold = chain.setup_hold(time, data, clock_wave, VDD / 2, 100e-12, 900e-12)
    assert setup == pytest.approx(20.1e-12, abs=0.2e-12)
    assert hold == pytest.approx(15.1e-12, abs=0.2e-12)
    # the same sides swapped between the captures
    data = steps_wave([255e-12, 315e-12, 580e-12, 650e-12], time)
    setup, hold = chain.setup_hold(time, data, clock_wave, VDD / 2, 100e-12, 900e-12)
    assert setup == pytest.approx(20.1e-12, abs=0.2e-12)
    assert hold == pytest.approx(15.1e-12, abs=0.2e-12)


def test_setup_hold_needs_changes_around_the_captures():
    time = np.arange(0, 1e-9, 0.1e-12)
    clock_wave = steps_wave([300e-12, 320e-12], time)
    with pytest.raises(chain.ChainError):
        chain.setup_hold(time, np.zeros_like(time), clock_wave, VDD / 2, 0, 1e-9)


def test_scan_stops_at_the_first_step_with_an_error():
    set_mv = np.array([20] * 4 + [10] * 3 + [7] * 3 + [5] * 3)
    measured = set_mv - np.array([0.1, 0.3, 0, 0, 0.2, 0, 0, 0, 0.4, 0, 0, 0, 0])
    errors = np.zeros(13, bool)
    errors[8] = True
    steps = chain.scan(set_mv, measured, errors)
    assert [(step.overdrive_set, step.bits, step.errors) for step in steps] == [(20, 4, 0), (10, 3, 0), (7, 3, 1), (5, 3, 0)]
    assert chain.smallest_clean(steps) == pytest.approx(9.8)
    errors[:] = False
    assert chain.smallest_clean(chain.scan(set_mv, measured, errors)) == pytest.approx(5.0)
    errors[1] = True
    assert chain.smallest_clean(chain.scan(set_mv, measured, errors)) is None


def test_scan_must_run_downwards():
    set_mv = np.array([20, 20, 5, 5, 10, 10])
    with pytest.raises(chain.ChainError):
        chain.scan(set_mv, set_mv.astype(float), np.zeros(6, bool))


def test_bit_errors_at_the_best_alignment():
    sent = np.random.default_rng(3).integers(0, 2, 60)
    received = np.concatenate([[1, 0, 1], sent, [0]])
    received[3 + 40] ^= 1
    flags = chain.bit_errors(received, sent, 4, 30)
    assert flags.sum() == 1 and flags[40 - 4]
    with pytest.raises(chain.ChainError):
        chain.bit_errors(received[:50], sent, 4, 30)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    script = ROOT / "scripts" / "chain.py"
    result = subprocess.run([sys.executable, script, "measure", tmp_path, "--vdd", "0.7"], capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr
    (tmp_path / "chain_wave.txt").write_text((ROOT / "tests" / "cases" / "chain_garbled_wave.txt").read_text())
    result = subprocess.run([sys.executable, script, "measure", tmp_path, "--vdd", "0.7"], capture_output=True, text=True)
    assert result.returncode != 0 and "not numeric" in result.stderr
    result = subprocess.run([sys.executable, script, "measure", tmp_path, "--vdd", "7"], capture_output=True, text=True)
    assert result.returncode != 0 and "supply" in result.stderr
