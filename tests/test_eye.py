import numpy as np
import pytest

import eye

UI = 62.5e-12


def nrz(bits, levels, edge, delay=0.0, skew=0.0, points=64):
    """Piecewise-linear NRZ: bit k holds levels[k] and moves to the next level over `edge`, centred on
    the boundary, which is shifted by +skew on even boundaries and -skew on odd ones."""
    time, volts = [0.0], [levels[0]]
    for k in range(1, len(bits)):
        boundary = delay + k * UI + (skew if k % 2 == 0 else -skew)
        time += [boundary - edge / 2, boundary + edge / 2]
        volts += [levels[k - 1], levels[k]]
    time.append(delay + (len(bits) + 1) * UI)
    volts.append(levels[-1])
    fine = np.linspace(0, time[-1], len(bits) * points)
    return fine, np.interp(fine, time, volts)


def pattern(count=200, seed=3):
    return list(np.random.default_rng(seed).integers(0, 2, count))


def levels_with_h1(bits, swing, h1, common=0.5):
    return [common + swing * (2 * b - 1) + h1 * (2 * p - 1) for p, b in zip([0] + bits[:-1], bits)]


def test_height_and_thresholds_follow_the_prior_bit():
    bits = pattern()
    time, volts = nrz(bits, levels_with_h1(bits, 0.1, 0.03), edge=10e-12, delay=137e-12)
    result = eye.conditioned(time, volts, bits, 0.0, UI, 2, len(bits) - 4, 0.0, 4 * UI)
    assert result.height == pytest.approx(0.2, abs=2e-3)
    assert result.h1 == pytest.approx(0.03, abs=1e-3)
    assert result.vref == pytest.approx(0.5, abs=1e-3)
    assert result.threshold_after_one > result.threshold_after_zero
    assert (result.centre - 137e-12) % UI == pytest.approx(UI / 2, abs=UI / 16)


def test_width_from_edge_skew():
    bits = pattern()
    time, volts = nrz(bits, [0.3 + 0.4 * b for b in bits], edge=2e-12, skew=10e-12)
    result = eye.conditioned(time, volts, bits, 0.0, UI, 2, len(bits) - 4, -UI, 3 * UI)
    assert result.width_ui == pytest.approx((UI - 20e-12 - 2e-12) / UI, abs=2 / 64)


@pytest.mark.parametrize("smaller_after", [0, 1])
def test_worst_condition_is_taken_in_both_orders(smaller_after):
    bits = pattern()
    levels = []
    for prior, bit in zip([0] + bits[:-1], bits):
        level = 0.5 + 0.1 * (2 * bit - 1)
        if prior == smaller_after:
            level -= 0.04 * (2 * bit - 1)
        levels.append(level)
    time, volts = nrz(bits, levels, edge=10e-12)
    result = eye.conditioned(time, volts, bits, 0.0, UI, 2, len(bits) - 4, -UI, 3 * UI)
    assert result.height == pytest.approx(0.12, abs=2e-3)


def test_closed_eye_has_no_width():
    bits = pattern()
    volts_levels = [0.5 + 0.1 * (2 * b - 1) * (1 if k % 3 else -1) for k, b in enumerate(bits)]
    time, volts = nrz(bits, volts_levels, edge=10e-12)
    result = eye.conditioned(time, volts, bits, 0.0, UI, 2, len(bits) - 4, -UI, 3 * UI)
    assert result.height < 0
    assert result.width_ui == 0


def test_bits_outside_the_waveform_fail():
    bits = pattern(50)
    time, volts = nrz(bits, [0.3 + 0.4 * b for b in bits], edge=10e-12)
    with pytest.raises(eye.EyeError):
        eye.conditioned(time, volts, bits, 0.0, UI, 2, len(bits), 0.0, 4 * UI)


def test_too_few_bits_fail():
    bits = pattern(50)
    time, volts = nrz(bits, [0.3 + 0.4 * b for b in bits], edge=10e-12)
    with pytest.raises(eye.EyeError):
        eye.conditioned(time, volts, bits, 0.0, UI, 2, 6, 0.0, UI)


def test_one_sided_pattern_fails():
    bits = [1] * 60
    time, volts = nrz(bits, [0.7] * 60, edge=10e-12)
    with pytest.raises(eye.EyeError):
        eye.conditioned(time, volts, bits, 0.0, UI, 2, 50, 0.0, UI)
