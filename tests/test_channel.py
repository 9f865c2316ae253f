import math
import pathlib
import subprocess

import numpy as np
import pytest

import channel
import prbs

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# hand-made wrdata

def test_s21_of_matched_6db_pad():
    # 16.67 ohm series and 66.67 ohm shunt halve the voltage, 2 V behind 50 ohm
    freq, (near, far) = channel.ac_vectors(channel.read_wrdata(CASES / "pad_6db_ac.txt"))
    assert freq.tolist() == [1e9, 4e9, 8e9, 12e9]
    assert near == pytest.approx(np.ones(4))
    assert channel.db(channel.s21(far)) == pytest.approx(np.full(4, -20 * math.log10(2)), abs=1e-6)
    assert channel.at(freq, channel.s21(far), 8e9) == pytest.approx(0.5, abs=1e-9)


def test_delay_sign_and_size():
    freq, (far,) = channel.ac_vectors(channel.read_wrdata(CASES / "pad_6db_delay_ac.txt"))
    assert channel.bulk_delay(freq, channel.s21(far)) == pytest.approx(100e-12, rel=1e-6)
    assert np.abs(channel.s21(far)) == pytest.approx(np.full(len(freq), 0.5), abs=1e-7)


def test_pulse_through_pad_and_delay():
    # half the source reaches a matched load, and the pad halves it again
    freq = np.arange(1, 10001) * 5e6
    far = 0.5 * np.exp(-2j * np.pi * freq * 100e-12)
    time, volts = channel.pulse_from_s21(freq, channel.s21(far), ui=62.5e-12, edge=15e-12, amplitude=1.0, start=50e-12)
    centre = 50e-12 + 100e-12 + 62.5e-12 / 2
    assert np.interp(centre, time, volts) == pytest.approx(0.25, abs=0.005)
    assert np.interp(centre - 62.5e-12, time, volts) == pytest.approx(0.0, abs=0.005)
    assert np.interp(centre + 62.5e-12, time, volts) == pytest.approx(0.0, abs=0.005)

    high = volts > 0.125
    rise, fall = time[np.argmax(high)], time[len(high) - np.argmax(high[::-1])]
    assert rise == pytest.approx(150e-12, abs=1e-12)
    assert fall == pytest.approx(212.5e-12, abs=1e-12)


@pytest.mark.parametrize("name", ["bench_n1_stronger_ac.txt", "bench_n2_stronger_ac.txt"])
def test_bench_figures_add_both_neighbours(name):
    # one neighbour at 0.03 and the other at 0.01, in both orders
    loss, crosstalk = channel.bench_figures(CASES / name)
    assert loss == pytest.approx(-20 * math.log10(0.35), abs=1e-6)
    assert crosstalk == pytest.approx(20 * math.log10(0.04), abs=1e-6)


def test_fext_adds_magnitudes_in_both_orders():
    strong, weak = 0.03j, -0.006 + 0.008j
    assert channel.fext(strong, weak) == pytest.approx(0.04)
    assert channel.fext(weak, strong) == pytest.approx(0.04)


def test_transient_resampled_less_its_start():
    time = np.array([0.0, 1e-12, 3e-12, 4e-12])
    volts = np.array([0.3, 0.5, 0.9, 0.3])
    assert channel.pulse_response(time, volts, np.array([0.0, 2e-12, 4e-12])) == pytest.approx([0.0, 0.4, 0.0])
    with pytest.raises(ValueError):
        channel.pulse_response(time, volts, np.array([0.0, 5e-12]))


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["garbled_ac.txt", "truncated_ac.txt"])
def test_garbled_file_raises(name):
    with pytest.raises(ValueError):
        channel.read_wrdata(CASES / name)


def test_empty_file_raises(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(ValueError):
        channel.read_wrdata(tmp_path / "empty.txt")


def test_wrong_vector_count_raises():
    with pytest.raises(ValueError):
        channel.bench_figures(CASES / "pad_6db_ac.txt")


def test_frequency_outside_sweep_raises():
    freq, (_, far) = channel.ac_vectors(channel.read_wrdata(CASES / "pad_6db_ac.txt"))
    with pytest.raises(ValueError):
        channel.at(freq, far, 16e9)


def test_uneven_sweep_raises():
    freq = np.array([1e9, 2e9, 4e9])
    with pytest.raises(ValueError):
        channel.pulse_from_s21(freq, np.full(3, 0.5 + 0j), 62.5e-12, 15e-12)


# the channel itself

UI, EDGE, START = 62.5e-12, 15e-12, 100e-12


def run_channel(folder):
    source = prbs.pwl([0, 1, 0], UI, START - UI, 0.0, 1.0, EDGE)
    deck = f"""channel pulse and S21
.include {ROOT / "testbench" / "channel.sp"}
.include {ROOT / "testbench" / "dram_pad.sp"}
vsource source 0 dc 0 ac 2 {source}
rsource source d_dq 50
x1 d_dq d_n1 d_n2 c_dq c_n1 c_n2 channel
x2 d_dq dram_pad
x3 c_dq dram_pad
r1 d_n1 0 50
r2 d_n2 0 50
r3 c_dq 0 50
r4 c_n1 0 50
r5 c_n2 0 50
.control
ac lin 1000 50meg 50g
wrdata ac.txt v(c_dq)
tran 0.5p 1.4n
wrdata tran.txt v(c_dq)
.endc
.end
"""
    (folder / "pulse.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder / "ac.txt", folder / "tran.txt"


def test_channel_pulse_matches_inverse_fft_of_s21(tmp_path):
    ac, tran = run_channel(tmp_path)
    freq, (far,) = channel.ac_vectors(channel.read_wrdata(ac))
    time, predicted = channel.pulse_from_s21(freq, channel.s21(far), UI, EDGE, amplitude=1.0, start=START)
    window = (time >= 0) & (time <= 1.4e-9)
    sim_time, (sim_far,) = channel.tran_vectors(channel.read_wrdata(tran))
    simulated = channel.pulse_response(sim_time, sim_far, time[window])

    # within 1% of the peak everywhere, so a wrong delay, factor or edge can't pass
    peak = simulated.max()
    assert 0.25 < peak < 0.4
    assert np.abs(simulated - predicted[window]).max() < 0.01 * peak
    assert 8.5 < -channel.db(channel.at(freq, channel.s21(far), 8e9)) < 10
