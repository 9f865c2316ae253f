"""Eye of a single-ended NRZ waveform, conditioned on the prior bit.

A one-tap DFE slices a bit against Vref+h1 when the bit before it was 1 and against Vref-h1 when it was 0,
so the eye that counts is the worse of the two conditioned eyes, each with its own fixed threshold.
"""

import dataclasses

import numpy as np


class EyeError(Exception):
    pass


@dataclasses.dataclass
class Eye:
    height: float         # volts, worst of the two conditioned eyes at the centre
    width_ui: float       # contiguous open span around the centre at fixed thresholds
    centre: float         # seconds: bit k is best sampled at start + k*ui + centre
    threshold_after_one: float
    threshold_after_zero: float

    @property
    def vref(self):
        return (self.threshold_after_one + self.threshold_after_zero) / 2

    @property
    def h1(self):
        return (self.threshold_after_one - self.threshold_after_zero) / 2


def _samples(time, volts, bits, start, ui, offsets, first, last):
    """volts at start + k*ui + offset, one row per offset, one column per bit k in [first, last)."""
    index = np.arange(first, last)
    moments = start + index[None, :] * ui + offsets[:, None]
    if moments.min() < time[0] or moments.max() > time[-1]:
        raise EyeError("the bits to be folded run outside the waveform")
    return np.interp(moments, time, volts), np.asarray(bits)[index], np.asarray(bits)[index - 1]


def _plateau_middle(values, tolerance=1e-6):
    """The middle of the run of near-equal maxima that holds the first maximum."""
    top = int(np.argmax(values))
    end = top
    while end + 1 < len(values) and values[end + 1] >= values[top] - tolerance:
        end += 1
    return (top + end) // 2


def conditioned(time, volts, bits, start, ui, first, last, earliest, latest, steps_per_ui=64):
    """Fold bits first..last-1 (sent at start + k*ui) at every sampling offset from earliest to latest.

    The offset covers the unknown delay from where the bits were sent to where `volts` was probed.
    """
    if first < 1 or last > len(bits) or last - first < 8:
        raise EyeError("need at least 8 bits, each with a bit before it")
    if len(time) < 2 or len(time) != len(volts):
        raise EyeError("the waveform is empty or its columns differ in length")
    step = ui / steps_per_ui
    offsets = np.arange(earliest, latest + step / 2, step)
    values, current, prior = _samples(np.asarray(time), np.asarray(volts), bits, start, ui, offsets, first, last)

    openings, thresholds = [], []
    for before in (1, 0):
        ones = values[:, (prior == before) & (current == 1)]
        zeros = values[:, (prior == before) & (current == 0)]
        if ones.shape[1] == 0 or zeros.shape[1] == 0:
            raise EyeError(f"no 1 or no 0 follows a {before} in the bits folded")
        low_one, high_zero = ones.min(axis=1), zeros.max(axis=1)
        openings.append(low_one - high_zero)
        thresholds.append((low_one + high_zero) / 2)
    worst = np.minimum(*openings)
    best = _plateau_middle(worst)
    height = float(worst[best])
    if height <= 0:
        return Eye(height, 0.0, float(offsets[best]), float(thresholds[0][best]), float(thresholds[1][best]))

    # width at the thresholds fixed at the centre, since a sampler's threshold does not follow the phase
    open_at = np.ones(len(offsets), dtype=bool)
    for before, fixed in ((1, thresholds[0][best]), (0, thresholds[1][best])):
        ones = values[:, (prior == before) & (current == 1)]
        zeros = values[:, (prior == before) & (current == 0)]
        open_at &= (ones.min(axis=1) > fixed) & (zeros.max(axis=1) < fixed)
    low = high = best
    while low > 0 and open_at[low - 1]:
        low -= 1
    while high < len(offsets) - 1 and open_at[high + 1]:
        high += 1
    if low == 0 or high == len(offsets) - 1:
        raise EyeError("the open eye reaches the end of the offsets searched; widen them")
    return Eye(height, (high - low + 1) * step / ui, float(offsets[best]), float(thresholds[0][best]), float(thresholds[1][best]))
