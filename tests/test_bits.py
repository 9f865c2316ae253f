import numpy as np
import pytest

import bits
import waves

UI = 62.5e-12


def prbs_like(count, seed=7):
    return np.random.default_rng(seed).integers(0, 2, count)


def test_compare_counts_errors_at_the_right_offset():
    sent = prbs_like(300)
    received = sent[40:250].copy()
    received[[10, 11, 100]] ^= 1
    result = bits.compare(received, sent, 50, 150)
    assert (result.errors, result.compared, result.offset) == (3, 150, 40)


def test_compare_reports_a_short_capture():
    sent = prbs_like(300)
    result = bits.compare(sent[40:120], sent, 50, 150)
    assert result.compared == 70
    assert result.errors == 0


def test_compare_counts_an_inverted_stream_as_errors():
    sent = prbs_like(300)
    result = bits.compare(1 - sent, sent, 50, 150)
    assert result.errors > 0.25 * result.compared


def test_compare_rejects_bits_outside_what_was_sent():
    with pytest.raises(bits.BitError):
        bits.compare([1, 0, 1], prbs_like(20), 10, 20)
    with pytest.raises(bits.BitError):
        bits.compare([], prbs_like(20), 0, 10)


def test_decide_marks_the_middle_undecided():
    assert list(bits.decide([0.0, 0.30, 0.35, 0.40, 0.7], 0.7)) == [0, bits.UNDECIDED, bits.UNDECIDED, bits.UNDECIDED, 1]
    assert list(bits.decide([0.1, 0.6], 0.7)) == [0, 1]


def fake_waves(word_list, period=500e-12, vdd=0.7, points=20):
    time = np.arange(0, (len(word_list) + 2) * period, period / points)
    clock = np.where((time % period) < period / 2, vdd, 0.0)
    columns = {"v(rx_clk2g)": clock}
    for bit in range(8):
        level = np.zeros_like(time)
        for index, word in enumerate(word_list):
            # each word is launched just after its rising edge and held for one period
            inside = (time >= (index + 1) * period + 20e-12) & (time < (index + 2) * period + 20e-12)
            level[inside] = vdd * word[bit]
        columns[f"v(rx_data_{bit})"] = level
    return waves.Waves(time, columns)


def test_words_serialise_bit_zero_first():
    word_list = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 1, 1]]
    result = bits.words(fake_waves(word_list), [f"v(rx_data_{i})" for i in range(8)], "v(rx_clk2g)", 0.7, 0.4e-9, 1.6e-9)
    assert list(result) == word_list[0] + word_list[1]


def test_words_need_a_running_clock():
    flat = waves.Waves(np.linspace(0, 1e-9, 50), {"v(rx_clk2g)": np.zeros(50), "v(rx_data_0)": np.zeros(50)})
    with pytest.raises(bits.BitError):
        bits.words(flat, ["v(rx_data_0)"], "v(rx_clk2g)", 0.7, 0, 1e-9)


def nrz(sent, delay, low=0.28, high=0.7, edge=12e-12):
    time, volts = [0.0], [high]
    for k, bit in enumerate(sent):
        start = delay + k * UI
        level = high if bit else low
        time += [start + edge / 2, start + UI - edge / 2]
        volts += [level, level]
    time.append(delay + (len(sent) + 40) * UI)
    volts.append(high)
    return np.array(time), np.array(volts)


def test_sampled_reads_at_the_eye_centre():
    sent = prbs_like(40)
    time, volts = nrz(sent, delay=1.3e-9)
    result, centre, span = bits.sampled(time, volts, sent, 0.0, UI, 0.5e-9, 2.0e-9, 0.49)
    assert result.errors == 0
    assert centre == pytest.approx(1.3e-9 + UI / 2, abs=UI / 16)
    assert span == pytest.approx(1.0, abs=0.25)


def test_sampled_counts_a_flipped_bit():
    sent = prbs_like(40)
    wrong = sent.copy()
    wrong[17] ^= 1
    time, volts = nrz(wrong, delay=1.3e-9)
    result, _, _ = bits.sampled(time, volts, sent, 0.0, UI, 1.2e-9, 1.4e-9, 0.49)
    assert result.errors == 1


def test_sampled_fails_outside_the_waveform():
    sent = prbs_like(40)
    time, volts = nrz(sent, delay=0.0)
    with pytest.raises(bits.BitError):
        bits.sampled(time, volts, sent, 0.0, UI, 0.0, 10e-9, 0.49)
